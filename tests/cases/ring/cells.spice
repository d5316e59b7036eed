* ports of the blocks that load the ring taps
.subckt bias vdd vss en vctrl vbn vbp ibias
.ends
.subckt ring vdd vss vbn vbp en band0 band1 band2 ph0 ph45 ph90 ph135 ph180 ph225 ph270 ph315
.ends
.subckt pulser vdd vss en ref refo samp sampb pulse
.ends
.subckt sampler vdd vss en inp inn samp sampb holdp holdn
.ends
.subckt lockdet vdd vss en inp inn samp sampb latch holdp holdn quad inwin
.ends
.subckt divider vdd vss en inp inn ratio12 out
.ends
.subckt outbuf vdd vss inp inn out
.ends
