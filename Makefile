# Clock source build and checks

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BLOCKS := ring bias pulser sampler gmpump filter divider pfd lockdet fllpump outbuf
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(BLOCKS)))

.PHONY: all netlists layout lock plots binned crossings drift gain-table flow standby power-blocks test clean

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: netlists layout

# Ring layout from its Magic script, and its extraction with each device's parallel fingers merged
# into one instance, which the clock source's benches simulate
layout: build/layout/ring.gds build/layout/ring_merged.spice

build/layout/ring_merged.spice: build/layout/ring.gds build/xschem/ring.spice layout/merge_fingers.py
	signoff extract signoff/ring.toml ring > build/layout/extract.log 2>&1 || { cat build/layout/extract.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/extracted/ring.spice --output $@

build/layout/ring.gds: layout/ring.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring.tcl < /dev/null > build/layout/ring.log 2>&1
	@test -s $@

netlists: $(NETLISTS)

# Give xschem a home of its own, because it exits without a netlist when HOME has no .xschem
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem -N $*.spice $<
	@test -s $@

clean:
	rm -rf build

# Sign-off of every configuration, the drawn ring first, then the project's own tests
test: netlists layout
	signoff run signoff/ring.toml
	signoff run signoff/pll.toml
	@echo "Open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending
	$(PYTHON) -m pytest -q tests

# Transistor lock at typical for both ratios, with the lock transient plots
LOOP_RUNS := build/signoff/pll.sim.loop/spec/loop
lock: netlists
	signoff sim signoff/pll.toml loop --corner tt_1v80_27C --at ratio=8,12
	@mkdir -p doc/plots
	cp $(LOOP_RUNS)/tt_1v80_27C_ratio_12.0/lock.png doc/plots/lock_600mhz.png
	cp $(LOOP_RUNS)/tt_1v80_27C_ratio_8.0/lock.png doc/plots/lock_400mhz.png

# Standby exit on the whole transistor core at typical and 600 MHz (long, so no row uses it), the
# detector's enable transient, and the study over restart phase from the model bench at every corner.
# The model bench misses rows at some corners, so its exit status is ignored, and the study fails on
# any missing parameter file.
STANDBY_RUN := build/signoff/standby_dev/spec/standby/tt_1v80_27C_ratio_12.0
STANDBY_MODEL := build/signoff/standby_model/spec/model
standby: netlists layout
	signoff sim signoff/pll.toml standby --corner tt_1v80_27C --at ratio=12 --out build/signoff/standby_dev
	signoff sim signoff/pll.toml standby_enable --corner tt_1v80_27C,ss_1v71_105C --at ratio=12 -j 2 \
	  --out build/standby_enable
	-signoff sim signoff/pll.toml model -j 3 --out build/signoff/standby_model
	@mkdir -p doc/plots
	$(PYTHON) benches/standby_study.py $(STANDBY_MODEL) --transistor $(STANDBY_RUN)/standby.json \
	  --plot doc/plots/standby_relock.png --output build/standby_study/study.json

# Supply power of each block in lock at 600 MHz at typical, for the datasheet
power-blocks: netlists layout
	signoff sim signoff/pll.toml power_blocks --corner tt_1v80_27C -j 1 --out build/signoff/power_blocks

# Ring tuning curves at the three corners, and the ring's layout (KLayout's Python)
plots: netlists layout
	signoff sim signoff/pll.toml ring
	@mkdir -p doc/plots
	$(PYTHON) benches/plot_ring.py build/signoff/pll.sim.ring/spec/ring/*/run.log --output doc/plots/ring_bands.png
	$(PYTHON_EXE) layout/plot_layout.py build/layout/ring.gds --output doc/plots/ring_layout.png

# Ring bench on the kit's binned library at typical, as a user's xschem set-up loads it
BINNED := build/binned
binned: netlists
	@mkdir -p $(BINNED)
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $(BINNED)/.spiceinit
	{ echo "* ring bench on the binned library"; \
	  echo ".lib $(PDK_ROOT)/sky130A/libs.tech/ngspice/sky130.lib.spice tt"; \
	  echo ".temp 27"; echo ".param vdd=1.8"; \
	  echo ".include $(CURDIR)/build/xschem/bias.spice"; \
	  echo ".include $(CURDIR)/build/xschem/ring.spice"; \
	  tail -n +2 benches/ring.sp; } > $(BINNED)/ring.sp
	cd $(BINNED) && ngspice -b ring.sp > ring.log 2>&1
	@! grep -i -E "could not find|error" $(BINNED)/ring.log
	@grep -E "^(f_low_mhz|f_high_mhz|overlap_pct)" $(BINNED)/ring.log

# Every block's shortest bench at the crossings that the sign-off corners leave out
CROSSINGS := build/signoff/crossings
CROSS_DECKS := ring divider pfd leak quadrature --samples 0
CROSS_DETECTOR := detector --at ratio=12 --samples 0
CROSS_PASSIVES := $(CROSSINGS)/passives.toml
crossings: netlists layout
	@mkdir -p $(CROSSINGS)
	# passive corners
	printf '%s\n' '# Sign-off corners with the other passive corner, for make crossings' \
	  'include = "signoff/pll.toml"' '' \
	  '[[corner]]' 'name = "ss_1v71_105C_rclow"' 'process = "ss"' 'vdd = 1.71' 'temp = 105' 'res = "low"' 'cap = "low"' '' \
	  '[[corner]]' 'name = "ff_1v89_m40C_rchigh"' 'process = "ff"' 'vdd = 1.89' 'temp = -40' 'res = "high"' 'cap = "high"' \
	  > $(CROSS_PASSIVES)
	# ss, 1.71 V, -40 C
	-signoff sim signoff/pll.toml $(CROSS_DECKS) -j 3 --corner ss_1v71_105C --at temp=-40 --out $(CROSSINGS)/ss_1v71_m40C
	-signoff sim signoff/pll.toml $(CROSS_DETECTOR) -j 3 --corner ss_1v71_105C --at temp=-40 --out $(CROSSINGS)/ss_1v71_m40C_detector
	# ss, 1.89 V, -40 C
	-signoff sim signoff/pll.toml $(CROSS_DECKS) -j 3 --corner ss_1v71_105C --at vdd=1.89 --at temp=-40 --out $(CROSSINGS)/ss_1v89_m40C
	-signoff sim signoff/pll.toml $(CROSS_DETECTOR) -j 3 --corner ss_1v71_105C --at vdd=1.89 --at temp=-40 --out $(CROSSINGS)/ss_1v89_m40C_detector
	# ff, 1.71 V, 105 C
	-signoff sim signoff/pll.toml $(CROSS_DECKS) -j 3 --corner ff_1v89_m40C --at vdd=1.71 --at temp=105 --out $(CROSSINGS)/ff_1v71_105C
	-signoff sim signoff/pll.toml $(CROSS_DETECTOR) -j 3 --corner ff_1v89_m40C --at vdd=1.71 --at temp=105 --out $(CROSSINGS)/ff_1v71_105C_detector
	# ss with low res and cap, 1.71 V, 105 C
	-signoff sim $(CROSS_PASSIVES) $(CROSS_DECKS) -j 3 --corner ss_1v71_105C_rclow --at vdd=1.71 --at temp=105 --out $(CROSSINGS)/ss_rclow_1v71_105C
	-signoff sim $(CROSS_PASSIVES) $(CROSS_DETECTOR) -j 3 --corner ss_1v71_105C_rclow --at vdd=1.71 --at temp=105 --out $(CROSSINGS)/ss_rclow_1v71_105C_detector
	# ff with high res and cap, 1.89 V, -40 C
	-signoff sim $(CROSS_PASSIVES) $(CROSS_DECKS) -j 3 --corner ff_1v89_m40C_rchigh --at vdd=1.89 --at temp=-40 --out $(CROSSINGS)/ff_rchigh_1v89_m40C
	-signoff sim $(CROSS_PASSIVES) $(CROSS_DETECTOR) -j 3 --corner ff_1v89_m40C_rchigh --at vdd=1.89 --at temp=-40 --out $(CROSSINGS)/ff_rchigh_1v89_m40C_detector

# Ring drift at a fixed band and vctrl over temperature and supply at each process corner, and the
# temperature span that a band chosen at either end of the range keeps vctrl in its window
DRIFT := build/signoff/drift
DRIFT_SWEEP := --at temp=-40,-5,30,65,105 --at vdd=1.71,1.89 -j 3
drift: netlists layout
	signoff sim signoff/pll.toml drift --corner tt_1v80_27C $(DRIFT_SWEEP) --out $(DRIFT)_tt
	signoff sim signoff/pll.toml drift --corner ss_1v71_105C $(DRIFT_SWEEP) --out $(DRIFT)_ss
	signoff sim signoff/pll.toml drift --corner ff_1v89_m40C $(DRIFT_SWEEP) --out $(DRIFT)_ff
	@mkdir -p build/drift
	$(PYTHON) benches/drift_report.py $(DRIFT)_tt $(DRIFT)_ss $(DRIFT)_ff \
	  --output build/drift/drift_report.md --rst build/drift/datasheet_drift.rst

# Control logic through the stock OpenROAD flow to a routed block, and its figures
flow:
	bash flow/run.sh
	$(PYTHON) flow/report.py

# Gain table, timeouts and the logic bench's parameters from the model bench at every corner,
# which measures every band's tuning, the dead zone and the divider delay only when asked
MODEL_RUNS := build/signoff/pll.sim.model/spec/model
gain-table: netlists
	PLL_MODEL_DESIGN_INPUTS=1 signoff sim signoff/pll.toml model
	$(PYTHON) -m pll.model.table $(MODEL_RUNS)/*/params.json
