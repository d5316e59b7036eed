* Loop filter behavioural model

* Hold switch from vctrl to vf (open while hold is high), R to the C1 top
* plate, C2 on vf. preset ties vctrl to mid-supply through rpreset.
.subckt filter_behav vdd vss vctrl hold preset
+ params: r=3.5k c1=100p c2=4p ron=100 rpreset=10k cwire=0.2p

* control levels
Bopen open vss V = 0.5+0.5*tanh((v(hold,vss)-0.5*v(vdd,vss))/0.05)
Bpreset presetlevel vss V = 0.5+0.5*tanh((v(preset,vss)-0.5*v(vdd,vss))/0.05)

* hold switch
Bswitch vctrl vf I = (1-v(open,vss))/ron*v(vctrl,vf)

* filter
Rzero vf c1 {r}
Cintegral c1 vss {c1}
Cshunt vf vss {c2}
Cwire vctrl vss {cwire}

* junction leakage stand-ins that keep the nodes defined
Rleakf vf vss 1e14
Rleakc vctrl vss 1e14

* preset to mid-supply
Bpre vctrl vss I = v(presetlevel,vss)/rpreset*(v(vctrl,vss)-0.5*v(vdd,vss))
.ends filter_behav
