** a device that is no kit device
.subckt unknown vdd vss a y
XQ y a vss sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
.ends
