* Bias behavioural model

* The ring current is exponential in vctrl, so Kvco/f is kvco at every point
* of the window. It is carried to the ring as vbn (and vdd minus vbn on vbp),
* 0.6 V at vcentre, through a 1 ns pole for the mirror. ibias sources 10 uA
* from vdd whenever en is high.
.subckt bias_behav vdd vss en vctrl vbn vbp ibias
+ params: kvco=0.42 vcentre=0.85 vbnom=0.6 tpole=1n iout=10u

* enable level
Benable enable vss V = 0.5+0.5*tanh((v(en,vss)-0.5*v(vdd,vss))/0.05)

* ring current
Bcurrent current vss V = v(enable,vss)*vbnom*exp(kvco*(v(vctrl,vss)-vcentre))
Rpole current mirror 1k
Cpole mirror vss {tpole/1k}

* bias outputs
Evbn vbn vss mirror vss 1
Evbp vbp vdd vss mirror 1

* gmpump reference current
Bibias vdd ibias I = v(enable,vss)*iout*(0.5+0.5*tanh((v(vdd,ibias)-0.2)/0.05))
.ends bias_behav
