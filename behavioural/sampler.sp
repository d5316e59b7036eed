* Sampler behavioural model

* Slope buffer as a current-limited ramp on each side, turned by the sign of
* inp-inn and stopped softly near vclamp about mid-supply, so the differential
* slope at its zero crossing is slope whatever the ring frequency. The ramp
* stays linear for more than +-100 ps about its zero crossing. The hold
* switches track while samp is high, with a 100 ps time constant, because a
* faster switch made the lock point depend on the time step.
.subckt sampler_behav vdd vss en inp inn samp sampb holdp holdn
+ params: slope=2.3e9 vclamp=0.25 vsoft=0.02 vturn=0.6 chold=100f ron=1k

* enable level and mid-supply
Benable enable vss V = 0.5+0.5*tanh((v(en,vss)-0.5*v(vdd,vss))/0.05)
Bmid mid vss V = 0.5*v(vdd,vss)

* slope buffer, each side at half the differential slope
Bup up vss V = 0.5+0.5*tanh(v(inp,inn)/vturn)
Cbufp bufp vss 1p
Bbufp vss bufp I = 1p*0.5*slope*v(enable,vss)*(
+ v(up,vss)*(0.5+0.5*tanh((v(mid,vss)+vclamp-v(bufp,vss)-2*vsoft)/vsoft))
+ - (1-v(up,vss))*(0.5+0.5*tanh((v(bufp,vss)-v(mid,vss)+vclamp-2*vsoft)/vsoft)))
+ + (1e-6+1e-3*(1-v(enable,vss)))*v(mid,bufp)
Cbufn bufn vss 1p
Bbufn vss bufn I = 1p*0.5*slope*v(enable,vss)*(
+ (1-v(up,vss))*(0.5+0.5*tanh((v(mid,vss)+vclamp-v(bufn,vss)-2*vsoft)/vsoft))
+ - v(up,vss)*(0.5+0.5*tanh((v(bufn,vss)-v(mid,vss)+vclamp-2*vsoft)/vsoft)))
+ + (1e-6+1e-3*(1-v(enable,vss)))*v(mid,bufn)

* track and hold, open while en is low
Bswitch switch vss V = v(enable,vss)*(0.5+0.5*tanh(v(samp,sampb)/0.2))
Choldp holdp vss {chold}
Bholdp vss holdp I = v(switch,vss)/ron*v(bufp,holdp) + (1e-15+(1-u(time-1f))*1e-3)*v(mid,holdp)
Choldn holdn vss {chold}
Bholdn vss holdn I = v(switch,vss)/ron*v(bufn,holdn) + (1e-15+(1-u(time-1f))*1e-3)*v(mid,holdn)
.ends sampler_behav
