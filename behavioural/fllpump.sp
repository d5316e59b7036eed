* Frequency-loop pump behavioural model

* Sources iout into vctrl while up is high and sinks it while dn is high.
* The output stops 0.25 V from either rail and is open while en is low.
.subckt fllpump_behav vdd vss en up dn vctrl
+ params: iout=5u

* control levels
Benable enable vss V = 0.5+0.5*tanh((v(en,vss)-0.5*v(vdd,vss))/0.05)
Bup uplevel vss V = 0.5+0.5*tanh((v(up,vss)-0.5*v(vdd,vss))/0.05)
Bdn dnlevel vss V = 0.5+0.5*tanh((v(dn,vss)-0.5*v(vdd,vss))/0.05)

* pump
Bout vss vctrl I = iout*v(enable,vss)*(v(uplevel,vss)*(0.5+0.5*tanh((v(vdd,vctrl)-0.25)/0.05))
+ - v(dnlevel,vss)*(0.5+0.5*tanh((v(vctrl,vss)-0.25)/0.05)))
.ends fllpump_behav
