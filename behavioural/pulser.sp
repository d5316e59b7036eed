* Pulser behavioural model

* samp falls at the reference rising edge and rises at its falling edge.
* pulse is high from tstart to tstart+tpulse after the hold edge, made from
* two ideal delay lines. Everything is low while en is low.
.subckt pulser_behav vdd vss en ref refo samp sampb pulse
+ params: tstart=0.4n tpulse=2n

* enable level
Benable enable vss V = 0.5+0.5*tanh((v(en,vss)-0.5*v(vdd,vss))/0.05)

* reference receiver
Breceive receive vss V = 0.5+0.5*tanh((v(ref,vss)-0.5*v(vdd,vss))/0.1)
Brefo refo vss V = v(vdd,vss)*v(enable,vss)*v(receive,vss)

* sampling clock
Bsamp samp vss V = v(vdd,vss)*v(enable,vss)*(0.5-0.5*tanh((v(ref,vss)-0.5*v(vdd,vss))/0.3))
Bsampb sampb vss V = v(vdd,vss)*v(enable,vss)*(0.5+0.5*tanh((v(ref,vss)-0.5*v(vdd,vss))/0.3))

* pump pulse from two delayed copies of the receiver output
Tstart receive vss start vss Z0=50 TD={tstart}
Rstart start vss 50
Tstop receive vss stop vss Z0=50 TD={tstart+tpulse}
Rstop stop vss 50
Bpulse pulse vss V = v(vdd,vss)*v(enable,vss)*v(start,vss)*(1-v(stop,vss))
.ends pulser_behav
