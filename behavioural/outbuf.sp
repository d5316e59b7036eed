* Output buffer behavioural model

* Differential-to-CMOS converter with a 200 Ohm driver.
.subckt outbuf_behav vdd vss inp inn out
+ params: rout=200

Bdrive drive vss V = v(vdd,vss)*(0.5+0.5*tanh(v(inp,inn)/0.1))
Rout drive out {rout}
.ends outbuf_behav
