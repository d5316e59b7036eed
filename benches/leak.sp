Leakage onto the control node

* supplies and controls, everything that touches vctrl in lock
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhold hold 0 0
Vpreset preset 0 0
Ven en 0 0
Vup up 0 0
Vdn dn 0 0
Vnudge nudge 0 0
* the helper pump's largest code, all its legs on
Vfcode fcode 0 {vdd}
Vgain gain 0 0
Vholdp holdp 0 0.9
Vholdn holdn 0 0.9
Vpulse pulse 0 0
* the bias block stays on and feeds the pump's diode
Ibias vdd ibias 10u

* vctrl held at the lock point, one sense source per block
Vctrl vc 0 0.76
Vfilter vc vc_filter 0
Vfll vc vc_fll 0
Vgm vc vc_gm 0

Xfilter vdd vss vc_filter hold preset filter
Xfll vdd vss en fcode fcode up dn nudge vc_fll fllpump
Xgm vdd vss en ibias gain gain gain holdp holdn pulse vc_gm gmpump

* the sparse solver: with KLU the operating point at ss_1v71_105C failed every stepping method and the
* transient fallback settled at a false point (-54 nA)
.option method=trap sparse
.control
op
* current into vctrl from each block, positive raises vctrl
let leak_filter_pa = -1e12*i(vfilter)
let leak_fllpump_pa = -1e12*i(vfll)
let leak_gmpump_pa = -1e12*i(vgm)
let leak_pa = leak_filter_pa + leak_fllpump_pa + leak_gmpump_pa
print leak_filter_pa
print leak_fllpump_pa
print leak_gmpump_pa
print leak_pa
.endc
.end
