FLL divider frequency range

* stimulus
.param fmhz=500 r12=0
.param tin={1e-6/fmhz} tedge={0.2e-6/fmhz}
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 pwl(0 0 1n 0 1.1n {vdd})
Vratio r12 0 {r12*vdd}
Vsp sp 0 pulse(0 {vdd} 2n {tedge} {tedge} {0.5*tin-tedge} {tin})
Vsn sn 0 pulse({vdd} 0 2n {tedge} {tedge} {0.5*tin-tedge} {tin})

* ring stage stand-in driving each tap
Xdpp inp sp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=2
Xdpn inp sp vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1
Xdnp inn sn vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=2
Xdnn inn sn vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1

* ring node wire and the strobe buffer receiver on the same taps
Cwp inp 0 15f
Cwn inn 0 15f
Xlpp lp inp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
Xlpn lp inp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
Xlnp ln inn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
Xlnn ln inn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1

Xdut vdd vss en inp inn r12 out divider

* pfd clock pin and logic counter on the output
Xopp o1 out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
Xopn o1 out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
Xolp o2 out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
Xoln o2 out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
Cout out 0 5f

.option method=trap
.control
setplot const
compose flist values 200 300 350 380 420 500 600 630 680 750 850 1000 1150 1300 1500
let nf = length(flist)
let ok8 = vector(nf)*0
let ok12 = vector(nf)*0
let nstart = 16
let nwin = 48
let k = 0
foreach f 200 300 350 380 420 500 600 630 680 750 850 1000 1150 1300 1500
  foreach r 0 1
    destroy all
    setplot const
    alterparam fmhz=$f
    alterparam r12=$r
    reset
    let ratio = 8 + 4*$r
    let tin = 1e-6/$f
    * 50 steps a cycle and at most 40 ps, because coarser steps resolve the TSPC hold race wrongly
    let ts = tin/50
    if ts > 40e-12
      let ts = 40e-12
    end
    let tw0 = 2e-9 + nstart*tin
    let tw1 = tw0 + nwin*tin
    let tstop = tw1 + 0.5*tin

    * sentinels fail the row when a step below does not run
    let nin = -1
    let nout = -1
    let mmax = -1
    let mmin = -2
    let fmax = -1
    let fmin = -2
    let good = 0
    tran $&ts $&tstop 0 $&ts

    * count edges in the window and check every output period
    linearize v(sp) v(out) v(vdd)
    let np = length(time)
    let tend = time[np-1]
    let hv = v(vdd)[0]/2
    let hs = v(sp) gt hv
    let ho = v(out) gt hv
    let rs = (hs[1,np-1] - hs[0,np-2]) gt 0.5
    let ro = (ho[1,np-1] - ho[0,np-2]) gt 0.5
    let tt = time[1,np-1]
    let win = (tt ge tw0) and (tt lt tw1)
    let nin = mean(rs*win)*(np-1)
    let nout = mean(ro*win)*(np-1)
    let fs = (hs[0,np-2] - hs[1,np-1]) gt 0.5
    let sel = ro*win

    * input edges counted up to each output edge, on rising and on falling input edges
    * because an output edge that lands on one kind of input edge can count either way
    let cin = floor(avg(rs)*(vector(np-1)+1) + 0.5)
    let phase = cin - ratio*floor(cin/ratio)
    let mmax = vecmax(sel*phase - (1-sel))
    let mmin = vecmin(sel*phase + (1-sel)*1e9)
    let cinf = floor(avg(fs)*(vector(np-1)+1) + 0.5)
    let phasef = cinf - ratio*floor(cinf/ratio)
    let fmax = vecmax(sel*phasef - (1-sel))
    let fmin = vecmin(sel*phasef + (1-sel)*1e9)
    let steady = (abs(mmax - mmin) lt 0.5) or (abs(fmax - fmin) lt 0.5)
    let good = (abs(nin - nwin) lt 0.5) and (abs(nout*ratio - nwin) lt 0.5) and steady and (tend ge 0.999*tstop)
    echo "row $f MHz ratio $&ratio input edges $&nin output edges $&nout phase $&mmin to $&mmax or $&fmin to $&fmax pass $&good"
    set good = $&good
    setplot const
    if $r = 0
      let ok8[k] = $good
    else
      let ok12[k] = $good
    end
  end
  let k = k + 1
end

* contiguous passing range around 500 MHz
let both = ok8 and ok12
let i0 = 5
let f_min_mhz = 1000
let f_max_mhz = 0
if both[i0] = 1
  let i = i0
  while i ge 1
    if both[i-1] = 0
      break
    end
    let i = i - 1
  end
  let f_min_mhz = flist[i]
  let i = i0
  while i le nf-2
    if both[i+1] = 0
      break
    end
    let i = i + 1
  end
  let f_max_mhz = flist[i]
end
print f_min_mhz
print f_max_mhz
.endc
.end
