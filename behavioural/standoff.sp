* Behavioural loop held off its lock point with the FLL pump on

.param vdd=1.8
.include pll_core_behav.sp

* case settings, changed by alterparam in the control block
.param ratio=12 band=1 fll=0 vshift=0 tadvance=80p lockoffset=-309.2p
.param count0=6
.param fref=50e6 fcentre=720e6 bandstep=1.15 kvco=0.42 vcentre=0.85 phirest=0.1875

* lock point of the chosen ratio and band
.param fvco={ratio*fref}
.param vlock={vcentre+ln(fvco*pow(bandstep,band)/fcentre)/kvco}
.param vstart={vlock+vshift}

* first reference rising crossing, tadvance ahead of the lock point
.param trise={(ratio/2+0.5-phirest)/fvco-lockoffset-tadvance}
.param tedge0={trise-50p}

* supply and controls
Vvdd vdd 0 {vdd}
Vbias_en bias_en 0 {vdd}
Vring_en ring_en 0 {vdd}
Vdiv_en div_en 0 {vdd}
Vsspd_en sspd_en 0 {vdd}
Vfll_en fll_en 0 {fll*vdd}
Vratio12 ratio12 0 {(ratio>10)*vdd}
Vband0 band0 0 {(band-2*floor(band/2))*vdd}
Vband1 band1 0 {(floor(band/2)-2*floor(band/4))*vdd}
Vband2 band2 0 {floor(band/4)*vdd}
Vpreset preset 0 0
Vc1_hold c1_hold 0 0
Vpfd_clear pfd_clear 0 0

* 50 MHz reference with 100 ps edges
Vref ref 0 PWL(0 0 {tedge0} 0 {tedge0+100p} {vdd} {tedge0+10n} {vdd}
+ {tedge0+10n+100p} 0 {tedge0+20n} 0) r={tedge0}

* core and loads
Xcore vdd 0 ref bias_en ring_en div_en sspd_en fll_en ratio12 band0 band1 band2
+ preset c1_hold pfd_clear clk_cmd clk_dqs div_clk seen pll_core_behav count0={count0}
Ccmd clk_cmd 0 100f
Cdqs clk_dqs 0 100f
Cdiv div_clk 0 5f
Cseen seen 0 5f

* start from the lock voltage on both filter capacitors
.ic v(xcore.xfilter.vf)={vstart} v(xcore.xfilter.c1)={vstart}

.option method=trap
.save v(ref) v(xcore.ph0) v(xcore.ph180) v(xcore.vctrl) v(xcore.up) v(xcore.dn) v(seen)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
alterparam ratio=12
alterparam band=1
alterparam fll=1
alterparam vshift=0
alterparam tadvance=0
alterparam lockoffset=-309.2p
alterparam count0=4
reset
tran 33.333p 2u 0 33.333p
wrdata standoff_4.txt v(ref) v(xcore.ph0) v(xcore.ph180) v(xcore.vctrl) v(xcore.up) v(xcore.dn) v(seen)
echo case standoff count0 4
rusage trantime
destroy all
alterparam ratio=12
alterparam band=1
alterparam fll=1
alterparam vshift=0
alterparam tadvance=0
alterparam lockoffset=-309.2p
alterparam count0=3
reset
tran 33.333p 2u 0 33.333p
wrdata standoff_3.txt v(ref) v(xcore.ph0) v(xcore.ph180) v(xcore.vctrl) v(xcore.up) v(xcore.dn) v(seen)
echo case standoff count0 3
rusage trantime
destroy all
.endc
.end
