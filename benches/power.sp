* Supply power in lock at 600 MHz

.include $ROOT/spice/pll_core.sp

* supplies, the core apart from the bench's buffers and loads
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vss vss 0 0

* reference through a kit buffer
vrefsrc refsrc 0 PULSE(0 {vdd} 1n 100p 100p 9.9n 20n)
xrefbuf refsrc vss vss vbench vbench ref sky130_fd_sc_hd__buf_2

* control pins tied at the core, helper off as in lock
* Band and starting vctrl are the loop bench's lock point for 600 MHz at the typical corner.
.param band_code=3 vlock=0.810
vbias_en bias_en 0 {vdd}
vring_en ring_en 0 PWL(0 0 5n 0 5.1n {vdd})
vsspd_en sspd_en 0 PWL(0 0 5n 0 5.1n {vdd})
vdiv_en div_en 0 0
vfll_en fll_en 0 0
vratio12 ratio12 0 {vdd}
vband0 band0 0 {vdd*(band_code-2*floor(band_code/2))}
vband1 band1 0 {vdd*(floor(band_code/2)-2*floor(band_code/4))}
vband2 band2 0 {vdd*floor(band_code/4)}
vpreset preset 0 0
vc1_hold c1_hold 0 0
vpfd_clear pfd_clear 0 0
vnudge nudge 0 0
vgain0 gain0 0 0
vgain1 gain1 0 0
vgain2 gain2 0 {vdd}
vfcode0 fcode0 0 0
vfcode1 fcode1 0 0
x1 vdd vss ref bias_en ring_en div_en sspd_en fll_en ratio12 band0 band1 band2
+ gain0 gain1 gain2 fcode0 fcode1 preset c1_hold pfd_clear nudge clk_cmd clk_dqs div_clk seen quad inwin vctrl pll_core
.ic v(vctrl)={vlock}

* output loads, 100 fF and a kit clock buffer on each clock
ccmd clk_cmd 0 100f
xcmdload clk_cmd vss vss vbench vbench cmd_load sky130_fd_sc_hd__clkbuf_4
cdqs clk_dqs 0 100f
xdqsload clk_dqs vss vss vbench vbench dqs_load sky130_fd_sc_hd__clkbuf_4
xdivload div_clk vss vss vbench vbench div_load sky130_fd_sc_hd__buf_1
xseenload seen vss vss vbench vbench seen_load sky130_fd_sc_hd__buf_1
xquadload quad vss vss vbench vbench quad_load sky130_fd_sc_hd__buf_1
xinwinload inwin vss vss vbench vbench inwin_load sky130_fd_sc_hd__buf_1

.options method=trap
.tran 33p 305n 0 33p

* average over five reference periods once the loop has settled
.meas tran core_current avg i(vdd) from=205n to=305n
.meas tran ring_period trig v(x1.ph0) val='vdd/2' rise=100 targ v(x1.ph0) val='vdd/2' rise=160
.meas tran power_mw param='-core_current*vdd*1000'
.meas tran power_ring_mhz param='60/ring_period*1e-6'
.end
