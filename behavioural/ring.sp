* Ring oscillator behavioural model

* Phase accumulator in cycles driving eight tanh-shaped taps. The frequency
* follows the bias current carried on vbn and vbp (0.6 V each at the centre),
* and band code k scales it by bandstep^-k. While en is low the phase is held
* at a rest value where every tap sits at a defined level.
.subckt ring_behav vdd vss vbn vbp en band0 band1 band2
+ ph0 ph45 ph90 ph135 ph180 ph225 ph270 ph315
+ params: fcentre=720e6 bandstep=1.15 tedge=120e-12 vbnom=0.6 phirest=0.1875

* control levels
Benable enable vss V = 0.5+0.5*tanh((v(en,vss)-0.5*v(vdd,vss))/0.05)
Bcode code vss V = (0.5+0.5*tanh((v(band0,vss)-0.5*v(vdd,vss))/0.05))
+ + 2*(0.5+0.5*tanh((v(band1,vss)-0.5*v(vdd,vss))/0.05))
+ + 4*(0.5+0.5*tanh((v(band2,vss)-0.5*v(vdd,vss))/0.05))

* band frequency in GHz and tap sharpness for tedge (10-90 %) at that frequency
Bfband fband vss V = fcentre*1e-9*pow(bandstep,-v(code,vss))
Bsharp sharp vss V = 2.197/(6.2832*v(fband,vss)*1e9*tedge) + 10*(1-v(enable,vss))

* frequency in GHz from the bias current
Bfreq freq vss V = v(fband,vss)*(v(vbn,vss)+v(vdd,vbp))/(2*vbnom)*v(enable,vss)

* phase accumulator, 1 nF so that 1 A is 1 GHz
Cphase phase vss 1n
Bphase vss phase I = v(freq,vss)*u(time-1f)
Bhold phase vss I = ((1-v(enable,vss))*10+(1-u(time-1f))*10+1e-12)*(v(phase,vss)-phirest)

* taps
B0 ph0 vss V = v(vdd,vss)*(0.5+0.5*tanh(v(sharp,vss)*sin(6.283185307*(v(phase,vss)-0.000))))
B45 ph45 vss V = v(vdd,vss)*(0.5+0.5*tanh(v(sharp,vss)*sin(6.283185307*(v(phase,vss)-0.125))))
B90 ph90 vss V = v(vdd,vss)*(0.5+0.5*tanh(v(sharp,vss)*sin(6.283185307*(v(phase,vss)-0.250))))
B135 ph135 vss V = v(vdd,vss)*(0.5+0.5*tanh(v(sharp,vss)*sin(6.283185307*(v(phase,vss)-0.375))))
B180 ph180 vss V = v(vdd,vss)*(0.5+0.5*tanh(v(sharp,vss)*sin(6.283185307*(v(phase,vss)-0.500))))
B225 ph225 vss V = v(vdd,vss)*(0.5+0.5*tanh(v(sharp,vss)*sin(6.283185307*(v(phase,vss)-0.625))))
B270 ph270 vss V = v(vdd,vss)*(0.5+0.5*tanh(v(sharp,vss)*sin(6.283185307*(v(phase,vss)-0.750))))
B315 ph315 vss V = v(vdd,vss)*(0.5+0.5*tanh(v(sharp,vss)*sin(6.283185307*(v(phase,vss)-0.875))))
.ends ring_behav
