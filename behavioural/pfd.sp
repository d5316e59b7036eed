* Phase-frequency detector behavioural model

* Two flip-flops with a delayed AND reset, pulse-width discriminators that pass
* only the part of an up or dn pulse beyond tdead, and a catcher that sets
* seen on any passed pulse until clear is high. The bridges are referred to
* ground, so vss must be node 0.
.subckt pfd_behav vdd vss en ref fb clear up dn seen
+ params: tdead=2n treset=0.3n tgate=20p

* input levels, 0 to 1
Bref reflevel vss V = v(ref,vss)/v(vdd,vss)
Bfb fblevel vss V = v(fb,vss)/v(vdd,vss)
Benable enable vss V = v(en,vss)/v(vdd,vss)
Bclear clearlevel vss V = v(clear,vss)/v(vdd,vss)
Abridge [reflevel fblevel enable clearlevel] [dref dfb denable dclear] bridge_in

* phase-frequency detector
Ahigh dhigh tie_high
Aup dhigh dref NULL dreset dup dupb flop
Adn dhigh dfb NULL dreset ddn ddnb flop
Aboth [dup ddn] dboth reset_and
Areset [dboth ~denable] dreset gate_or

* dead-zone discriminators
Aupdelay dup dupdelayed dead_delay
Aupdead [dup dupdelayed] dpassup gate_and
Adndelay ddn ddndelayed dead_delay
Adndead [ddn ddndelayed] dpassdn gate_and

* seen catcher
Aany [dpassup dpassdn] dany gate_or
Aset [dany ~dclear] dset gate_and
Aclearall [dclear ~denable] dclearall gate_or
Alow dlow tie_low
Acatch dlow dlow dset dclearall dseen dseenb latch

* outputs
Aback [dpassup dpassdn dseen] [uplevel dnlevel seenlevel] bridge_out
Bup up vss V = v(vdd,vss)*v(uplevel,vss)
Bdn dn vss V = v(vdd,vss)*v(dnlevel,vss)
Bseen seen vss V = v(vdd,vss)*v(seenlevel,vss)

.model bridge_in adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p)
.model tie_high d_pullup
.model tie_low d_pulldown
.model flop d_dff(clk_delay={tgate} set_delay={tgate} reset_delay={tgate} rise_delay={tgate} fall_delay={tgate})
.model latch d_dlatch(data_delay={tgate} enable_delay={tgate} set_delay={tgate} reset_delay={tgate} rise_delay={tgate} fall_delay={tgate})
.model reset_and d_and(rise_delay={treset} fall_delay={tgate})
.model gate_and d_and(rise_delay={tgate} fall_delay={tgate})
.model gate_or d_or(rise_delay={tgate} fall_delay={tgate})
.model dead_delay d_buffer(rise_delay={tdead} fall_delay={tdead})
.ends pfd_behav
