Phase detector dead zone and start branch

* sweep: fb period longer by dstep, so the phase grows dstep a cycle
.param tper=3n dstep=20p dphase0=0.2n tstart=2n
.param tref=10n
Vdd vdd 0 {vdd}
Vss vss 0 0
Vlo lo 0 0
Ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})

* sources through kit buffers, as the pulser and divider outputs drive
Vra ra 0 pulse(0 {vdd} {tstart} 50p 50p {tper/2} {tper})
Vfa fa 0 pulse(0 {vdd} {tstart+dphase0} 50p 50p {tper/2} {tper+dstep})
xbra ra vss vss vdd vdd refa sky130_fd_sc_hd__buf_2
xbfa fa vss vss vdd vdd fba sky130_fd_sc_hd__buf_2
xbrb ra vss vss vdd vdd fbb sky130_fd_sc_hd__buf_2
xbfb fa vss vss vdd vdd refb sky130_fd_sc_hd__buf_2
* ref leads: up side; fb leads: dn side
Xsa vdd vss en refa fba lo upa dna seena pfd
Xsb vdd vss en refb fbb lo upb dnb seenb pfd

* start with ref first: fb starts 8.5 ns after the first ref edge, leading ref by 1.5 ns
Vrc rc 0 pulse(0 {vdd} {tref} 50p 50p {tref/2} {tref})
Vfc fc 0 pulse(0 {vdd} {2*tref-1.5n} 50p 50p {tref/2} {tref})
Venc enc 0 pwl(0 0 2n 0 2.1n {vdd})
xbrc rc vss vss vdd vdd refc sky130_fd_sc_hd__buf_2
xbfc fc vss vss vdd vdd fbc sky130_fd_sc_hd__buf_2
Xsc vdd vss enc refc fbc lo upc dnc seenc pfd
* start with fb first: en between a ref edge and an fb edge that lags it by 1.5 ns
Vfd fd 0 pulse(0 {vdd} {tref+1.5n} 50p 50p {tref/2} {tref})
Vend end 0 pwl(0 0 10.5n 0 10.6n {vdd})
xbfd fd vss vss vdd vdd fbd sky130_fd_sc_hd__buf_2
Xsd vdd vss end refc fbd lo upd dnd seend pfd

* pump switch gates as loads
xlua upa vdd vss vss vdd vdd nla sky130_fd_sc_hd__nand2_1
xlda dna vdd vss vss vdd vdd nlb sky130_fd_sc_hd__nand2_1
xlub upb vdd vss vss vdd vdd nlc sky130_fd_sc_hd__nand2_1
xldb dnb vdd vss vss vdd vdd nld sky130_fd_sc_hd__nand2_1
xluc upc vdd vss vss vdd vdd nle sky130_fd_sc_hd__nand2_1
xldc dnc vdd vss vss vdd vdd nlf sky130_fd_sc_hd__nand2_1
xlud upd vdd vss vss vdd vdd nlg sky130_fd_sc_hd__nand2_1
xldd dnd vdd vss vss vdd vdd nlh sky130_fd_sc_hd__nand2_1

.option method=trap
.control
tran 50p 84n
let half = v(vdd)[0]/2
let tp = 3e-9
let ds = 20e-12
let p0 = 0.2e-9
let t0 = 2e-9

* first passing pulse on each side and at each catcher
meas tran t_up when v(upa)=half rise=1
meas tran t_dn when v(dnb)=half rise=1
meas tran t_seen_up when v(seena)=half rise=1
meas tran t_seen_dn when v(seenb)=half rise=1
let dead_zone_up_ns = 1e9*(p0 + ds*floor((t_up - t0)/tp))
let dead_zone_dn_ns = 1e9*(p0 + ds*floor((t_dn - t0)/tp))
let seen_zone_up_ns = 1e9*(p0 + ds*floor((t_seen_up - t0)/tp))
let seen_zone_dn_ns = 1e9*(p0 + ds*floor((t_seen_dn - t0)/tp))
let dead_zone_ns = dead_zone_up_ns
if dead_zone_dn_ns gt dead_zone_up_ns
  let dead_zone_ns = dead_zone_dn_ns
end
* the catcher output stays high once set, no runt
meas tran seen_low_a min v(seena) from=$&t_seen_up+0.3e-9 to=84n
meas tran seen_low_b min v(seenb) from=$&t_seen_dn+0.3e-9 to=84n
let seen_clean = (seen_low_a gt 0.9*v(vdd)[0]) and (seen_low_b gt 0.9*v(vdd)[0])

* start branch: the short pulse, never the long one
meas tran upc_max max v(upc) from=2n to=84n
meas tran dnc_max max v(dnc) from=2n to=84n
meas tran upd_max max v(upd) from=10.5n to=84n
meas tran dnd_max max v(dnd) from=10.5n to=84n
let start_branch_ok = (upc_max lt half) and (dnc_max gt half) and (dnd_max lt half) and (upd_max gt half)
print dead_zone_up_ns dead_zone_dn_ns seen_zone_up_ns seen_zone_dn_ns
print seen_clean
print dead_zone_ns
print start_branch_ok
.endc
.end
