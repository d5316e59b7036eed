* Ring drift at a fixed band and control voltage

* supplies, receivers on their own source so the ring power reads apart
vdd vdd 0 {vdd}
vrx vrx 0 {vdd}
vss vss 0 0

* bias and ring enabled throughout, band code
.param bit0=0 bit1=0 bit2=0
vbe bias_en 0 {vdd}
ven en 0 {vdd}
vb0 band0 0 {bit0*vdd}
vb1 band1 0 {bit1*vdd}
vb2 band2 0 {bit2*vdd}

* control voltage through the filter resistor and its shunt capacitor; half = 1 gives mid-supply, the preset level
.param vcon=0.5 half=0
vcs vcs 0 {vcon + half*vdd/2}
rctl vcs vctrl 3.5k
cctl vctrl 0 4p

* blocks under test, gm pump input diode on ibias
xbias vdd vss bias_en vctrl vbn vbp ibias bias
xring vdd vss vbn vbp en band0 band1 band2 ph0 ph45 ph90 ph135 ph180 ph225 ph270 ph315 ring
xgmd ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1

* three tap receivers on every tap, as every tap drives in the core
.subckt drift_rx vrx vss in
xp out in vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
cout out vss 3f
.ends drift_rx
xr0a vrx vss ph0 drift_rx
xr0b vrx vss ph0 drift_rx
xr0c vrx vss ph0 drift_rx
xr1a vrx vss ph45 drift_rx
xr1b vrx vss ph45 drift_rx
xr1c vrx vss ph45 drift_rx
xr2a vrx vss ph90 drift_rx
xr2b vrx vss ph90 drift_rx
xr2c vrx vss ph90 drift_rx
xr3a vrx vss ph135 drift_rx
xr3b vrx vss ph135 drift_rx
xr3c vrx vss ph135 drift_rx
xr4a vrx vss ph180 drift_rx
xr4b vrx vss ph180 drift_rx
xr4c vrx vss ph180 drift_rx
xr5a vrx vss ph225 drift_rx
xr5b vrx vss ph225 drift_rx
xr5c vrx vss ph225 drift_rx
xr6a vrx vss ph270 drift_rx
xr6b vrx vss ph270 drift_rx
xr6c vrx vss ph270 drift_rx
xr7a vrx vss ph315 drift_rx
xr7b vrx vss ph315 drift_rx
xr7c vrx vss ph315 drift_rx

* Start the ring from a kicked operating point with its enable already high. After an enable edge
* the replica's vbp creeps for over 100 ns, and at 0.5 V the frequency still reads 0.6 % high at 60 ns.
.ic v(ph0)=1.2 v(ph180)=0.4

.option method=trap
.control
* Every point is a run of its own. A stair of vctrl in one transient would wait on the same slow vbp
* after each step, and temperature can't change inside a transient.
compose clist values 0 1 2 3 4 5 6 7
* window edges and mid-supply (9), the preset level at which the band search counts
compose vlist values 1.2 9 0.5
let nc = length(clist)
let nv = length(vlist)
let nbad = 0
let nrun = 0
* frequency that sets the time step, an upper bound from the point before
let fguess = 1300e6
let f_top = fguess

let ic = 0
while ic < nc
  let code = clist[ic]
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  let iv = 0
  while iv < nv
    let vc = vlist[iv]
    let hf = 0
    if vc > 5
      let vc = 0
      let hf = 1
    end
    alterparam vcon = $&vc
    alterparam half = $&hf
    reset

    * 50 steps a cycle; whole cycles from 12 to 26 ns, one or more down to 143 MHz
    let tstep = 1/(50*fguess)
    tran $&tstep 26n 0 $&tstep
    let vd = v(ph0) - v(ph180)
    set n = $&nrun

    * fresh measure names each run, preset to a failing value
    let ta_$n = -1
    let tb_$n = -1
    let tl_$n = -1
    meas tran ta_$n when vd=0 rise=1 from=12n
    meas tran tb_$n when vd=0 rise=2 from=12n
    meas tran tl_$n when vd=0 rise=last from=12n
    let ta = ta_$n
    let tb = tb_$n
    let tl = tl_$n
    let vset = v(vcs)[length(v(vcs)) - 1]
    if ta > 0 and tb > ta and tl >= tb
      let cycles = floor((tl - ta)/(tb - ta) + 0.5)
      let fk = cycles/(tl - ta)/1e6
      let steps = 1/(tstep*fk*1e6)
      echo point code $&code vctrl $&vset f_mhz $&fk cycles $&cycles steps $&steps

      * A lower vctrl or a higher code runs slower. At 0.5 V the ring runs at 0.4 (cold) to 0.8 (hot)
      * of its mid-supply frequency, so 0.9 of that still gives 50 steps a cycle.
      let fguess = fk*1e6
      if iv = nv - 2
        let fguess = 0.9*fk*1e6
      end
      if iv = nv - 1
        let fguess = f_top
      end
      if iv = 0
        let f_top = fk*1e6
      end
    else
      echo point code $&code vctrl $&vset f_mhz none
      let nbad = nbad + 1
    end
    let nrun = nrun + 1
    let iv = iv + 1
  end
  let ic = ic + 1
end

let points = nrun
print points nbad
.endc
.end
