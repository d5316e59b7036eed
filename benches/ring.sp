* Ring oscillator bands and gain

* supplies, receivers on their own source so the ring power reads apart
vdd vdd 0 {vdd}
vrx vrx 0 {vdd}
vss vss 0 0

* bias enabled throughout, ring enable edge, band code
.param bit0=0 bit1=0 bit2=0 vcon=0.5
vbe bias_en 0 {vdd}
ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})
vb0 band0 0 {bit0*vdd}
vb1 band1 0 {bit1*vdd}
vb2 band2 0 {bit2*vdd}

* control voltage through the filter resistor and its shunt capacitor
vcs vcs 0 {vcon}
rctl vcs vctrl 3.5k
cctl vctrl 0 4p

* blocks under test, gm pump input diode on ibias
xbias vdd vss bias_en vctrl vbn vbp ibias bias
xring vdd vss vbn vbp en band0 band1 band2 ph0 ph45 ph90 ph135 ph180 ph225 ph270 ph315 ring
xgmd ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1

* two tap receivers on every tap
xrp0a rx0a ph0 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn0a rx0a ph0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp0b rx0b ph0 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn0b rx0b ph0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp1a rx1a ph45 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn1a rx1a ph45 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp1b rx1b ph45 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn1b rx1b ph45 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp2a rx2a ph90 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn2a rx2a ph90 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp2b rx2b ph90 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn2b rx2b ph90 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp3a rx3a ph135 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn3a rx3a ph135 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp3b rx3b ph135 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn3b rx3b ph135 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp4a rx4a ph180 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn4a rx4a ph180 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp4b rx4b ph180 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn4b rx4b ph180 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp5a rx5a ph225 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn5a rx5a ph225 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp5b rx5b ph225 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn5b rx5b ph225 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp6a rx6a ph270 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn6a rx6a ph270 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp6b rx6b ph270 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn6b rx6b ph270 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp7a rx7a ph315 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn7a rx7a ph315 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp7b rx7b ph315 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn7b rx7b ph315 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
crx0a rx0a 0 3f
crx0b rx0b 0 3f
crx1a rx1a 0 3f
crx1b rx1b 0 3f
crx2a rx2a 0 3f
crx2b rx2b 0 3f
crx3a rx3a 0 3f
crx3b rx3b 0 3f
crx4a rx4a 0 3f
crx4b rx4b 0 3f
crx5a rx5a 0 3f
crx5b rx5b 0 3f
crx6a rx6a 0 3f
crx6b rx6b 0 3f
crx7a rx7a 0 3f
crx7b rx7b 0 3f

.option method=trap
.control
* every code at the band edges and at five points between them
compose clist values 0 1 2 3 4 5 6 7
compose vlist values 0.5 0.65 0.75 0.85 0.95 1.05 1.2
let npt = 7
let fres = vector(56)
let ires = vector(56)
let nrun = 0
let ic = 0
let iv = 0
* loop scalars too, so that every plot sees them
let code = 0
let b0 = 0
let b1 = 0
let b2 = 0
let vc = 0
let tstep = 0
let tskip = 0
let tstop = 0
let k = 0
let ta = 0
let tb = 0
let fk = 0
let ik = 0


while ic < length(clist)
  let code = clist[ic]
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  let iv = 0
  while iv < length(vlist)
    let vc = vlist[iv]
    alterparam vcon = $&vc
    reset
    * at least 50 steps a cycle, 7.5 cycles of the slowest expected ring after the bias settles
    let tstep = 20p + code*4p
    let tskip = 15n + code*1n
    let tstop = tskip + 7.5*(1 + 0.25*code)/500e6
    tran $&tstep $&tstop 0 $&tstep
    let vd = v(ph0) - v(ph180)
    let k = nrun
    set n = $&k
    * fresh measure names each run, preset to a failing value
    let t1_$n = -1
    let t7_$n = -1
    meas tran t1_$n when vd=0 rise=1 from=$&tskip
    meas tran t7_$n when vd=0 rise=7 from=$&tskip
    let ta = t1_$n
    let tb = t7_$n

    * rerun a started ring that missed its seventh edge with twice the window
    * A slow corner's band 0 at 0.5 V runs below the 500 MHz that the window assumes.
    if ta > 0 and tb < ta
      let tstop = tskip + 15*(1 + 0.25*code)/500e6
      reset
      tran $&tstep $&tstop 0 $&tstep
      let vd = v(ph0) - v(ph180)
      let t1r_$n = -1
      let t7r_$n = -1
      meas tran t1r_$n when vd=0 rise=1 from=$&tskip
      meas tran t7r_$n when vd=0 rise=7 from=$&tskip
      let ta = t1r_$n
      let tb = t7r_$n

      * the new plot hides the run's own vectors
      let k = nrun
      let code = clist[ic]
      let vc = vlist[iv]
    end
    let fres[k] = 0
    let ires[k] = 0
    if ta > 0 and tb > ta + 1n
      let fres[k] = 6/(tb - ta)/1e6
      let ia_$n = 1
      meas tran ia_$n avg i(vdd) from=$&ta to=$&tb
      let ires[k] = -ia_$n
    end
    let fk = fres[k]
    let ik = ires[k]*1e3
    echo run $&k code $&code vctrl $&vc f_mhz $&fk ivdd_ma $&ik
    let nrun = nrun + 1
    let iv = iv + 1
  end
  let ic = ic + 1
end

* band edges, gain and relative gain of every code, a failed run prints a failing value
let nbad = 0
let span_min = 1000
let kf_max = 0
let kf_min = 1000
let loglog_slope_min = 1000
let loglog_slope_max = 0
let ic = 0
while ic < 8
  set c = $&ic
  let flo = fres[npt*ic]
  let fa = fres[npt*ic + 1]
  let fm = fres[npt*ic + 3]
  let fb = fres[npt*ic + 5]
  let fhi = fres[npt*ic + 6]
  let okc = 1
  let iv = 0
  while iv < npt
    if fres[npt*ic + iv] <= 0
      let okc = 0
    end
    let iv = iv + 1
  end
  if okc = 0
    let nbad = nbad + 1
    let flo = 1
    let fa = 1
    let fm = 1
    let fb = 1
    let fhi = 1
  end
  let f_code{$c}_lo_mhz = flo
  let f_code{$c}_hi_mhz = fhi
  let kvco_code{$c}_mhz_per_v = (fb - fa)/0.4
  * relative gain on each half of the lock region
  let kf_a = ln(fm/fa)/0.2
  let kf_b = ln(fb/fm)/0.2
  let kvco_f_code{$c}_per_v = ln(fb/fa)/0.4
  print f_code{$c}_lo_mhz f_code{$c}_hi_mhz kvco_code{$c}_mhz_per_v kvco_f_code{$c}_per_v
  if kf_a > kf_max
    let kf_max = kf_a
  end
  if kf_b > kf_max
    let kf_max = kf_b
  end
  if kf_a < kf_min
    let kf_min = kf_a
  end
  if kf_b < kf_min
    let kf_min = kf_b
  end
  if fhi/flo < span_min
    let span_min = fhi/flo
  end
  * frequency against the starve current (the ring's supply current), between adjacent points
  if okc = 1
    let iv = 0
    while iv < npt - 1
      let sl = ln(fres[npt*ic + iv + 1]/fres[npt*ic + iv])/ln(ires[npt*ic + iv + 1]/ires[npt*ic + iv])
      if sl < loglog_slope_min
        let loglog_slope_min = sl
      end
      if sl > loglog_slope_max
        let loglog_slope_max = sl
      end
      let iv = iv + 1
    end
  end
  let ic = ic + 1
end

* least overlap of adjacent bands over the narrower band, largest step between codes at mid-window
let overlap_pct = 1000
let step_max = 0
let ic = 0
while ic < 7
  let lo_a = fres[npt*ic]
  let hi_a = fres[npt*ic + npt - 1]
  let lo_b = fres[npt*ic + npt]
  let hi_b = fres[npt*ic + 2*npt - 1]
  let wa = hi_a - lo_a
  let wb = hi_b - lo_b
  let wn = wa
  if wb < wa
    let wn = wb
  end
  let ov = -100
  if wn > 0
    let ov = 100*(hi_b - lo_a)/wn
  end
  if ov < overlap_pct
    let overlap_pct = ov
  end
  let fmb = fres[npt*ic + npt + 3]
  if fmb > 0
    let st = fres[npt*ic + 3]/fmb
    if st > step_max
      let step_max = st
    end
  end
  let ic = ic + 1
end

* Kvco/f over the lock vctrl plus or minus 0.25 V, in the band that reaches each target with
* its lock vctrl nearest mid-window; Kvco/f between adjacent points, ln f linear between them
compose tlist values 400 600
let kvco_flatness = 0
let it = 0
while it < 2
  let ft = tlist[it]
  let bcode = -1
  let bvl = 0
  let bd = 1000
  let ic = 0
  while ic < 8
    let iv = 0
    while iv < npt - 1
      let fa = fres[npt*ic + iv]
      let fb = fres[npt*ic + iv + 1]
      if fa > 0 and fb > 0 and fa <= ft and fb > ft
        let vl = vlist[iv] + (vlist[iv + 1] - vlist[iv])*ln(ft/fa)/ln(fb/fa)
        if abs(vl - 0.85) < bd
          let bd = abs(vl - 0.85)
          let bcode = ic
          let bvl = vl
        end
      end
      let iv = iv + 1
    end
    let ic = ic + 1
  end
  let fl = 1000
  if bcode >= 0
    let lo = bvl - 0.25
    let hi = bvl + 0.25
    let kmax = 0
    let kmin = 1000
    let iv = 0
    while iv < npt - 1
      if vlist[iv + 1] > lo + 0.001 and vlist[iv] < hi - 0.001
        let kf = ln(fres[npt*bcode + iv + 1]/fres[npt*bcode + iv])/(vlist[iv + 1] - vlist[iv])
        if kf > kmax
          let kmax = kf
        end
        if kf < kmin
          let kmin = kf
        end
      end
      let iv = iv + 1
    end
    if kmin > 0
      let fl = kmax/kmin
    end
  end
  set t = $&ft
  let lock_code_{$t} = bcode
  let lock_vctrl_{$t} = bvl
  let kvco_flatness_{$t} = fl
  print lock_code_{$t} lock_vctrl_{$t} kvco_flatness_{$t}
  if fl > kvco_flatness
    let kvco_flatness = fl
  end
  let it = it + 1
end

* Kvco/f at mid-window in the band of the 600 MHz lock
let kvco_f_mid_per_v = 0
if lock_code_600 >= 0
  let kvco_f_mid_per_v = ln(fres[npt*lock_code_600 + 4]/fres[npt*lock_code_600 + 2])/0.2
end

* band 0 at the preset level, the fastest ring that the band search meets
* the filter presets vctrl to mid-supply
let vpre = v(vdd)[0]/2
let f_preset_max_mhz = 0
let iv = 0
while iv < npt - 1
  if vpre >= vlist[iv] and vpre < vlist[iv + 1] and fres[iv] > 0 and fres[iv + 1] > 0
    let f_preset_max_mhz = fres[iv]*exp(ln(fres[iv + 1]/fres[iv])*(vpre - vlist[iv])/(vlist[iv + 1] - vlist[iv]))
  end
  let iv = iv + 1
end

let f_low_mhz = fres[7*npt]
let f_high_mhz = fres[npt - 1]
let kvco_spread = 1000
if kf_min > 0
  let kvco_spread = kf_max/kf_min
end
let ring_bias_ma_code0_hi = ires[npt - 1]*1e3
if nbad > 0
  let f_low_mhz = 99999
  let f_high_mhz = 0
  let overlap_pct = -100
  let kvco_spread = 1000
  let span_min = 0
  let loglog_slope_min = 0
  let loglog_slope_max = 1000
  let kvco_flatness = 1000
  let f_preset_max_mhz = 99999
end
print f_low_mhz f_high_mhz overlap_pct
print kvco_spread kf_min kf_max span_min step_max
print loglog_slope_min loglog_slope_max kvco_flatness kvco_f_mid_per_v f_preset_max_mhz
print nbad ring_bias_ma_code0_hi vpre
.endc
.end
