* Quadrature spacing of the clock outputs

.include $ROOT/spice/pll_core.sp

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias enabled throughout, ring enable edge, band code
.param bit0=0 bit1=0 bit2=0 vcon=0.85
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

* clock outputs and their loads
xcmd vdd vss ph0 ph180 clk_cmd outbuf
xdqs vdd vss ph90 ph270 clk_dqs outbuf
ccmd clk_cmd vss 100f
cdqs clk_dqs vss 100f

* three receivers on every tap, as in the core
xrx0a vdd vss ph0 rx0a tap_receiver
xrx0b vdd vss ph0 rx0b tap_receiver
xrx45a vdd vss ph45 rx45a tap_receiver
xrx45b vdd vss ph45 rx45b tap_receiver
xrx45c vdd vss ph45 rx45c tap_receiver
xrx90a vdd vss ph90 rx90a tap_receiver
xrx90b vdd vss ph90 rx90b tap_receiver
xrx135a vdd vss ph135 rx135a tap_receiver
xrx135b vdd vss ph135 rx135b tap_receiver
xrx135c vdd vss ph135 rx135c tap_receiver
xrx180a vdd vss ph180 rx180a tap_receiver
xrx180b vdd vss ph180 rx180b tap_receiver
xrx225a vdd vss ph225 rx225a tap_receiver
xrx225b vdd vss ph225 rx225b tap_receiver
xrx225c vdd vss ph225 rx225c tap_receiver
xrx270a vdd vss ph270 rx270a tap_receiver
xrx270b vdd vss ph270 rx270b tap_receiver
xrx315a vdd vss ph315 rx315a tap_receiver
xrx315b vdd vss ph315 rx315b tap_receiver
xrx315c vdd vss ph315 rx315c tap_receiver


.option method=trap
.control
* target, control window and run lengths
let ftarget = 600
* within 2 MHz of the target, where the quarter period moves by 1.4 ps and the spacing error, taken
* against the measured period, hardly at all
let ftolerance = 2
let vlow = 0.5
let vmid = 0.85
let vhigh = 1.2
let tskip = 16n
let tcoarse = 33p
let tfine = 8p
let ncycle = 8
* four periods down to 300 MHz for frequency, eight at the target for spacing
let tstop_coarse = tskip + 5/300e6
let tstop_fine = tskip + (ncycle + 2.5)/(ftarget*1e6)
save clk_cmd clk_dqs vdd

* search state, made before the first run, since a vector made later belongs to one run's plot
* stage 0 band scan at mid-window, 1 window edge, 2 tuning, 3 tuned, 4 failed, 5 measured
let stage = 0
let code = 3
let direction = 0
let cfast = 0
let cslow = 0
let vc = vmid
let f = 0
let fmid = vector(8)*0
let tries = 0
let va = 0
let vb = 0
let fa = 0
let fb = 0
let vnext = 0
let vprevious = 0
let fprevious = 0
let slope = 0
let ntune = 0
let nfine = 0
let nrun = 0
let spacing = 9999
let spacing_error_ps = 9999
let f_mhz = 0
let band = -1
let vctrl_v = 0
let search_runs = 0

* coarse runs, one control voltage each
while stage < 3
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam vcon = $&vc
  reset
  tran $&tcoarse $&tstop_coarse 0 $&tcoarse
  let cmd = v(clk_cmd) - v(vdd)/2
  set n = $&nrun
  * fresh measure names each run, preset to a failing value
  let ta_$n = -1
  let tb_$n = -1
  meas tran ta_$n when cmd=0 rise=1 from=$&tskip
  meas tran tb_$n when cmd=0 rise=5 from=$&tskip
  let ta = ta_$n
  let tb = tb_$n
  let f = 0
  if ta > tskip and tb > ta
    let f = 4/(tb - ta)/1e6
  end
  echo run $&nrun code $&code vctrl $&vc f_mhz $&f
  let nrun = nrun + 1

  * band scan from the middle code towards the target, until it is passed
  if stage = 0
    let fmid[code] = f
    if direction = 0
      let direction = -1
      if f > ftarget
        let direction = 1
      end
    end
    let stage = 1
    if direction = 1 and f > ftarget and code < 7
      let stage = 0
    end
    if direction = -1 and f <= ftarget and code > 0
      let stage = 0
    end
    if stage = 0
      let code = code + direction
    else
      * the nearer of the two codes around the target
      let cfast = code
      let cslow = code
      if direction = 1 and f <= ftarget
        let cfast = code - 1
      end
      if direction = -1 and f > ftarget
        let cslow = code + 1
      end
      let code = cslow
      if fmid[cfast] - ftarget < ftarget - fmid[cslow]
        let code = cfast
      end
      let tries = 1
    end
  else
    * the tuning rises with vctrl, so one window edge brackets the target
    * a ring too slow to time at the low edge still counts as below it
    if stage = 1
      let fm = fmid[code]
      if vc = vlow and f < ftarget
        let va = vlow
        let fa = f
        let vb = vmid
        let fb = fm
        let stage = 2
      end
      if vc = vhigh and f >= ftarget
        let va = vmid
        let fa = fm
        let vb = vhigh
        let fb = f
        let stage = 2
      end
      if stage = 2
        * false position first, from the mid-window run on
        let vprevious = vmid
        let fprevious = fm
        let vc = va + (ftarget - fa)*(vb - va)/(fb - fa)
      else
        * one neighbouring code when the first misses
        let stage = 4
        if tries < 2
          if vc = vhigh and code > 0
            let code = code - 1
            let stage = 1
          end
          if vc = vlow and f >= ftarget and code < 7
            let code = code + 1
            let stage = 1
          end
        end
        let tries = tries + 1
      end
    else
      * secant on the last two runs, bisection when it leaves the bracket
      let ntune = ntune + 1
      if f <= 0
        let stage = 4
      else
        if abs(f - ftarget) < ftolerance
          let slope = (f - fprevious)/(vc - vprevious)
          let stage = 3
        else
          if f < ftarget
            let va = vc
            let fa = f
          else
            let vb = vc
            let fb = f
          end
          let vnext = (va + vb)/2
          if f <> fprevious
            let vnext = vc + (ftarget - f)*(vc - vprevious)/(f - fprevious)
          end
          if vnext <= va or vnext >= vb
            let vnext = (va + vb)/2
          end
          let vprevious = vc
          let fprevious = f
          let vc = vnext
          if ntune >= 10
            let stage = 4
          end
        end
      end
    end
  end

  * window edge on the target's side of mid-window, for a code that ran there
  if stage = 1
    let vc = vhigh
    if fmid[code] > ftarget
      let vc = vlow
    end
    if fmid[code] <= 0
      let stage = 4
    end
  end
end

* fine runs, stepped along the local slope, since the coarse step reads the frequency about 0.3 % low
while stage = 3 and nfine < 3
  alterparam vcon = $&vc
  reset
  tran $&tfine $&tstop_fine 0 $&tfine
  let cmd = v(clk_cmd) - v(vdd)/2
  let dqs = v(clk_dqs) - v(vdd)/2
  set n = $&nrun
  let nfine = nfine + 1

  * command edges, then the strobe edge after each
  let tcmd = vector(ncycle + 1)
  let tdqs = vector(ncycle)
  let nmiss = 0
  let k = 0
  while k <= ncycle
    set m = $&k
    let edge = k + 1
    let c{$n}_{$m} = -1
    meas tran c{$n}_{$m} when cmd=0 rise=$&edge from=$&tskip
    let tcmd[k] = c{$n}_{$m}
    if tcmd[k] < tskip
      let nmiss = nmiss + 1
    end
    let k = k + 1
  end
  let k = 0
  while k < ncycle
    set m = $&k
    let tk = tcmd[k]
    let d{$n}_{$m} = -1
    if tk > tskip
      meas tran d{$n}_{$m} when dqs=0 rise=1 from=$&tk
    end
    let tdqs[k] = d{$n}_{$m}
    if tdqs[k] <= tk
      let nmiss = nmiss + 1
    end
    let k = k + 1
  end

  * mean period and the worst spacing error
  let spacing = 9999
  let f = 0
  if nmiss = 0
    let period = (tcmd[ncycle] - tcmd[0])/ncycle
    let f = 1/period/1e6
    let spacing = 0
    let k = 0
    while k < ncycle
      let lag = (tdqs[k] - tcmd[k])*1e12
      let deviation = lag - period*1e12/4
      echo cycle $&k lag_ps $&lag deviation_ps $&deviation
      if abs(deviation) > spacing
        let spacing = abs(deviation)
      end
      let k = k + 1
    end
  end
  echo run $&nrun code $&code vctrl $&vc f_mhz $&f spacing_ps $&spacing
  let nrun = nrun + 1

  * done when on target, else a secant step within the window
  if f <= 0
    let stage = 4
  else
    if abs(f - ftarget) < ftolerance
      let stage = 5
    else
      if nfine > 1 and vc <> vprevious
        let slope = (f - fprevious)/(vc - vprevious)
      end
      let vprevious = vc
      let fprevious = f
      if slope > 0
        let vc = vc + (ftarget - f)/slope
      end
      if slope <= 0 or vc < vlow or vc > vhigh
        let stage = 4
      end
    end
  end
end

* figures, failing values unless tuned and measured
if stage = 5
  let spacing_error_ps = spacing
  let f_mhz = f
  let band = code
  let vctrl_v = vc
end
let search_runs = nrun
print spacing_error_ps f_mhz band vctrl_v search_runs
.endc
.end
