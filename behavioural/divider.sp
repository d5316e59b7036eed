* Divider behavioural model

* Tap receiver into XSPICE digital dividers by 8 and 12, selected by ratio12.
* The clock is gated and the output held low while en is low. The bridges
* are referred to ground, so vss must be node 0. count0 is the initial
* count of the dividers, which sets where the first output edge falls.
.subckt divider_behav vdd vss en inp inn ratio12 out
+ params: tgate=20p count0=0

* receiver and control levels, 0 to 1
Breceive receive vss V = 0.5+0.5*tanh(v(inp,inn)/0.1)
Benable enable vss V = v(en,vss)/v(vdd,vss)
Bratio ratio vss V = v(ratio12,vss)/v(vdd,vss)
Abridge [receive enable ratio] [dclock denable dratio] bridge_in

* divide by 8 or 12
Agate [dclock denable] dgated gate_and
Adiv8 dgated d8 divide8
Adiv12 dgated d12 divide12
Apick8 [d8 ~dratio] p8 gate_and
Apick12 [d12 dratio] p12 gate_and
Amerge [p8 p12] dmerged gate_or
Aout [dmerged denable] dout gate_and

* output
Aback [dout] [outlevel] bridge_out
Bout out vss V = v(vdd,vss)*v(outlevel,vss)

.model bridge_in adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p)
.model gate_and d_and(rise_delay={tgate} fall_delay={tgate})
.model gate_or d_or(rise_delay={tgate} fall_delay={tgate})
.model divide8 d_fdiv(div_factor=8 high_cycles=4 i_count={count0} rise_delay={tgate} fall_delay={tgate})
.model divide12 d_fdiv(div_factor=12 high_cycles=6 i_count={count0} rise_delay={tgate} fall_delay={tgate})
.ends divider_behav
