# Clock source build and checks

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BLOCKS := ring bias pulser sampler gmpump filter divider pfd fllpump outbuf
SCHEMATICS := $(wildcard $(addprefix xschem/,$(addsuffix .sch,$(BLOCKS))))
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists lock test signoff clean

all: netlists

netlists: $(NETLISTS)

# Give xschem a home of its own, because it exits without a netlist when HOME has no .xschem
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem -N $*.spice $<
	@test -s $@

# Schematics redrawn by their scripts, to compare with the committed xschem/*.sch
DRAWN := ring bias pulser sampler gmpump filter divider pfd fllpump
.PHONY: schematics
schematics: $(addprefix build/draw/,$(addsuffix .sch,$(DRAWN)))

build/draw/%.sch: xschem/draw/%.py xschem/draw/schematic.py
	@mkdir -p build/draw
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON) $< $@

clean:
	rm -rf build

# Sign-off of every configuration, then the project's own tests
test: netlists schematics
	signoff run signoff/pll.toml
	@echo "Open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending
	$(PYTHON) -m pytest -q tests

# Transistor lock at typical for both ratios, with the lock transient plot
lock: netlists
	$(PYTHON) benches/loop.py --corner tt_1v80_27C --ratio 12 --plot doc/plots/lock_600mhz.png
	$(PYTHON) benches/loop.py --corner tt_1v80_27C --ratio 8 --plot doc/plots/lock_400mhz.png
