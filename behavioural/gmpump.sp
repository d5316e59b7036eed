* Transconductance pump behavioural model

* Output current into vctrl is gm*(holdp-holdn) while pulse is high, with gm
* scaled by the reference current (0.6 V across the 60 kOhm diode stand-in at
* 10 uA). The output stops 0.25 V from either rail and is open while en is low.
.subckt gmpump_behav vdd vss en ibias holdp holdn pulse vctrl
+ params: gm=20u vdiode=0.6

* reference diode stand-in
Rdiode ibias vss {vdiode/10u}

* control levels
Benable enable vss V = 0.5+0.5*tanh((v(en,vss)-0.5*v(vdd,vss))/0.05)
Bgate gate vss V = 0.5+0.5*tanh((v(pulse,vss)-0.5*v(vdd,vss))/0.1)

* steered current
Bdrive drive vss V = 1e6*v(enable,vss)*v(gate,vss)*gm*max(v(ibias,vss),0)/vdiode*v(holdp,holdn)
Bout vss vctrl I = 1e-6*v(drive,vss)*(0.5+0.5*tanh((v(vdd,vctrl)-0.25)/0.05))
+ *(0.5+0.5*tanh((v(vctrl,vss)-0.25)/0.05))
.ends gmpump_behav
