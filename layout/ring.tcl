# Ring oscillator and band bank

# The ring is eight alike half-stage slices in a row, 9 um apart, in the order A0 B0 A1 B1 A2 B2
# A3 B3. Each slice stacks, from the bottom: its node's band bank, the NMOS starve and pair, a
# shared wiring channel, the PMOS pair and the PMOS starve. The channel holds one metal3 track for
# each of the eight nodes with a grounded shield on either side, and every track spans the whole
# row, so each node has the same wire length and the same neighbours wherever its slices sit. Each
# node reaches its slices through three metal2 drops that cross the whole channel (drain, main
# gate, cross-coupled gate) and one metal4 feed to its bank, so every node carries the same wiring.
# The enable and bias switches and their kick capacitors sit in a block at the left end.

set out_dir [expr {[info exists env(RING_LAYOUT_DIR)] ? $env(RING_LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir

# Geometry rules used throughout (um)
set SD 0.42
set BARGAP 0.2
set BARH 0.33
set PITCH 9.0

proc ongrid {v} {
    return [format %.3f [expr {round($v*200.0)/200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

# Vias centred on a point
proc via1 {x y} {
    rect m1 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x-0.21}] [expr {$y-0.21}] [expr {$x+0.21}] [expr {$y+0.21}]
    rect m3 [expr {$x-0.21}] [expr {$y-0.21}] [expr {$x+0.21}] [expr {$y+0.21}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect m4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# Metal1 point taken down or up on metal2 to a metal3 line
proc drop {x y line} {
    via1 $x $y
    vwire m2 $x $y $line
    via2 $x $line
}

# Vertical wire as wide as its via pads, so that no notch forms between two pads
proc vwire {layer x y1 y2} {
    rect $layer [expr {$x-0.21}] $y1 [expr {$x+0.21}] $y2
}

proc hline {layer y x1 x2 {h 0.4}} {
    rect $layer $x1 [expr {$y-$h/2}] $x2 [expr {$y+$h/2}]
}

# MOS device: nf gates of length l across a diffusion of width w from (x0, y0). The gate strap
# runs along the top or bottom of the diffusion and ends in a metal1 pad whose left edge is padx.
# Source columns (even) run in metal1 to y = sto and drain columns (odd) to y = dto; an empty
# value leaves the column on the diffusion. Returns the pad's centre.
proc mos {gate diff cont x0 y0 w l nf bar padx sto dto} {
    global SD BARGAP BARH
    set pitch [expr {$l + $SD}]
    set x1 [expr {$x0 + $nf*$pitch + $SD}]
    set y1 [expr {$y0 + $w}]
    rect $diff $x0 $y0 $x1 $y1
    if {$bar eq "top"} {
        set by0 [expr {$y1 + $BARGAP}]
        set py0 [expr {$y0 - 0.13}]
        set py1 [expr {$by0 + $BARH}]
    } else {
        set by0 [expr {$y0 - $BARGAP - $BARH}]
        set py0 $by0
        set py1 [expr {$y1 + 0.13}]
    }
    set by1 [expr {$by0 + $BARH}]

    # gates
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$x0 + $SD + $i*$pitch}]
        rect poly $gx $py0 [expr {$gx + $l}] $py1
        rect $gate $gx $y0 [expr {$gx + $l}] $y1
    }

    # gate strap, its contact and the pad
    set bx0 [expr {$x0 + $SD - 0.1}]
    set bx1 [expr {$x0 + $nf*$pitch + 0.1}]
    rect poly $bx0 $by0 $bx1 $by1
    rect pc [expr {$bx0 + 0.08}] [expr {$by0 + 0.08}] [expr {$bx1 - 0.08}] [expr {$by1 - 0.08}]
    set sx0 [expr {min($bx0, $padx)}]
    set sx1 [expr {max($bx1, $padx + 0.29)}]
    rect li $sx0 [expr {$by0 + 0.08}] $sx1 [expr {$by1 - 0.08}]
    set pcx [expr {$padx + 0.145}]
    set pcy [expr {($by0 + $by1)/2.0}]
    rect viali [expr {$pcx - 0.085}] [expr {$pcy - 0.085}] [expr {$pcx + 0.085}] [expr {$pcy + 0.085}]
    rect m1 $padx [expr {$pcy - 0.145}] [expr {$padx + 0.29}] [expr {$pcy + 0.145}]

    # source and drain columns
    for {set j 0} {$j <= $nf} {incr j} {
        set cx [expr {$x0 + $j*$pitch + 0.125}]
        rect $cont $cx [expr {$y0 + 0.1}] [expr {$cx + 0.17}] [expr {$y1 - 0.1}]
        rect li $cx [expr {$y0 + 0.02}] [expr {$cx + 0.17}] [expr {$y1 - 0.02}]
        rect viali $cx [expr {$y0 + 0.1}] [expr {$cx + 0.17}] [expr {$y1 - 0.1}]
        set to [expr {$j % 2 ? $dto : $sto}]
        set my0 [expr {$y0 + 0.04}]
        set my1 [expr {$y1 - 0.04}]
        if {$to ne ""} {
            set my0 [expr {min($my0, $to)}]
            set my1 [expr {max($my1, $to)}]
        }
        rect m1 [expr {$cx - 0.03}] $my0 [expr {$cx + 0.2}] $my1
    }
    return [list $pcx $pcy]
}

# Centre x of a source or drain column
proc col {x0 l j} {
    global SD
    return [expr {$x0 + $j*($l + $SD) + 0.21}]
}

# Substrate or well tap strip with its metal1 rail
proc tap {diff cont x1 x2 y} {
    rect $diff $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.22}]
    rect $cont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# Start from an empty cell, never from a layout saved by an earlier run
file delete -force $out_dir/ring.mag
load ring -force
box values -200um -200um 200um 200um
erase *
erase labels
snap internal

# Vertical plan (um): vss rail at 0, bank below it, then NMOS, channel and PMOS
set WNS 10.0
set WPS 10.0
set Y_VB [expr {1.0 + $WNS + 1.0}]
set Y_MN0 [expr {$Y_VB + 0.5}]
set Y_MNTOP [expr {$Y_MN0 + 7.2}]
set Y_OUTN [expr {$Y_MNTOP + 1.0}]
set Y_PTAP2 [expr {$Y_OUTN + 0.65}]
set YC0 [expr {$Y_OUTN + 0.7}]
set PT 2.0
set YC1 [expr {$YC0 + 8*$PT + 0.3}]
set Y_OUTP [expr {$YC1 + 0.7}]
set Y_NTAP [expr {$YC1 + 1.35}]
set Y_MP0 [expr {$YC1 + 2.75}]
set Y_VT [expr {$Y_MP0 + 10.15}]
set Y_S2 [expr {$Y_VT + 1.05}]
set Y_VDD [expr {$Y_S2 + $WPS + 1.0}]
set Y_S1 [expr {$Y_VDD + 1.0}]
set Y_VTT [expr {$Y_S1 + $WPS + 0.95}]
set Y_ETAP [expr {$YC1 + 0.05}]
set XL -22.0
set XR [expr {8*$PITCH}]

# Slice order and each slice's nodes: driver output, main input, cross-coupled input
set slices {
    A0 ph0   ph135 ph180 g p
    B0 ph180 ph315 ph0   g n
    A1 ph225 ph0   ph45  s n
    B1 ph45  ph180 ph225 s p
    A2 ph90  ph225 ph270 s p
    B2 ph270 ph45  ph90  s n
    A3 ph315 ph90  ph135 s n
    B3 ph135 ph270 ph315 s p
}

# Node tracks in driver order, one shield either side
set nodes {}
foreach {name out in cross bias reset} $slices {lappend nodes $out}
for {set i 0} {$i < 8} {incr i} {
    set track([lindex $nodes $i]) [expr {$YC0 + 0.15 + $PT/2 + $i*$PT}]
}
for {set i 0} {$i <= 8} {incr i} {
    hline m3 [expr {$YC0 + 0.15 + $i*$PT}] -1.6 [expr {$XR + 0.5}] 0.3
}
foreach node $nodes {
    hline m3 $track($node) 0 $XR 0.3
}

# Rails and lines across the row
set Y_VBN 5.0
set Y_VBNG 6.0
set Y_ENB [expr {$Y_MNTOP + 0.365}]
set Y_EN [expr {$Y_MP0 - 0.365}]
set Y_VBP [expr {$Y_S2 + 4.0}]
set Y_VBPG [expr {$Y_S2 + 5.0}]
set Y_BAND0 -3.3
set Y_BAND1 -4.3
set Y_BAND2 -5.3
hline m1 0.3 $XL $XR 0.6
tap psd psc $XL $XR 0.3
hline m1 $Y_PTAP2 $XL $XR 0.4
tap psd psc $XL $XR $Y_PTAP2
hline m1 $Y_VDD -11.4 $XR 1.4
tap nsd nsc -11.4 $XR $Y_VDD
hline m1 -7.75 -2.6 $XR 0.5
tap nsd nsc -2.4 $XR -7.75
hline m3 $Y_VBN $XL $XR
hline m3 $Y_VBNG $XL $XR
hline m3 $Y_ENB $XL $XR
hline m3 $Y_EN $XL $XR
hline m3 $Y_VBP $XL $XR
hline m3 $Y_VBPG $XL $XR
hline m3 $Y_BAND0 0 $XR
hline m3 $Y_BAND1 0 $XR
hline m3 $Y_BAND2 0 $XR

# Wells: the PMOS row with the enable block's island, and the bank's holder strip
rect nwell -11.8 [expr {$YC0 + 5.8}] -0.4 [expr {$Y_VTT + 0.8}]
rect nwell -0.4 [expr {$YC1 + 0.95}] [expr {$XR + 0.4}] [expr {$Y_VTT + 0.8}]
rect nwell -2.8 -8.4 [expr {$XR + 0.4}] -5.35

set index 0
foreach {name out in cross bias reset} $slices {
    set xs [expr {$index*$PITCH}]

    # NMOS starve, 6 x 10/0.5: long channel for low flicker noise, on the stage's tail
    set p [mos nfet ndiff ndc [expr {$xs+0.3}] 1.0 $WNS 0.5 6 top [expr {$xs+6.49}] 0.3 $Y_VB]
    set ybias [expr {$bias eq "g" ? $Y_VBNG : $Y_VBN}]
    drop {*}$p $ybias
    hline m1 $Y_VB [expr {$xs+0.9}] [expr {$xs+5.35}]

    # NMOS pair 7.2/0.3 and cross-coupled 2.16/0.3, drains on the out bus
    set pin [mos nfet ndiff ndc [expr {$xs+0.85}] $Y_MN0 7.2 0.3 1 top [expr {$xs+0.31}] $Y_VB $Y_OUTN]
    set pcr [mos nfet ndiff ndc [expr {$xs+3.9}] [expr {$Y_MNTOP-2.16}] 2.16 0.3 1 top [expr {$xs+5.29}] $Y_VB $Y_OUTN]
    set xend [expr {$xs+5.0}]
    if {$reset eq "n"} {
        # reset pull-down 0.42/0.15 held by enb
        set pr [mos nfet ndiff ndc [expr {$xs+7.3}] [expr {$Y_MNTOP-0.42}] 0.42 0.15 1 top [expr {$xs+8.54}] "" $Y_OUTN]
        set xr [col [expr {$xs+7.3}] 0.15 0]
        via1 $xr [expr {$Y_MNTOP-0.21}]
        vwire m2 $xr 0.3 [expr {$Y_MNTOP-0.21}]
        via1 $xr 0.3
        via1 [lindex $pr 0] [lindex $pr 1]
        via2 [lindex $pr 0] [lindex $pr 1]
        set xend [expr {$xs+8.2}]
    }
    hline m1 $Y_OUTN [expr {$xs+1.6}] $xend

    # PMOS pair 2 x 9.6/0.35 and cross-coupled 5.76/0.35, lvt for headroom under the starve
    set qin [mos pfetlvt pdiff pdc [expr {$xs+0.85}] $Y_MP0 9.6 0.35 2 bottom [expr {$xs+0.31}] $Y_VT $Y_OUTP]
    set qcr [mos pfetlvt pdiff pdc [expr {$xs+3.9}] $Y_MP0 5.76 0.35 1 bottom [expr {$xs+5.34}] $Y_VT $Y_OUTP]
    set xend [expr {$xs+5.0}]
    if {$reset eq "p"} {
        # reset pull-up 0.42/0.15 held by en
        set pr [mos pfet pdiff pdc [expr {$xs+7.3}] $Y_MP0 0.42 0.15 1 bottom [expr {$xs+8.54}] "" $Y_OUTP]
        set xr [col [expr {$xs+7.3}] 0.15 0]
        via1 $xr [expr {$Y_MP0+0.21}]
        vwire m2 $xr [expr {$Y_MP0+0.21}] $Y_VDD
        via1 $xr $Y_VDD
        via1 [lindex $pr 0] [lindex $pr 1]
        via2 [lindex $pr 0] [lindex $pr 1]
        set xend [expr {$xs+8.2}]
    }
    hline m1 $Y_OUTP [expr {$xs+1.6}] $xend
    hline m1 $Y_VT [expr {$xs+0.9}] [expr {$xs+7.15}]

    # PMOS starve, 2 rows of 8 x 10/0.5 (160 um): most of the stage current at low overdrive
    set s2 [mos pfetlvt pdiff pdc [expr {$xs+0.3}] $Y_S2 $WPS 0.5 8 bottom [expr {$xs+8.33}] $Y_VDD $Y_VT]
    set s1 [mos pfetlvt pdiff pdc [expr {$xs+0.3}] $Y_S1 $WPS 0.5 8 top [expr {$xs+8.33}] $Y_VDD $Y_VTT]
    hline m1 $Y_VTT [expr {$xs+1.3}] [expr {$xs+7.15}]
    via1 [expr {$xs+2.3}] $Y_VTT
    vwire m2 [expr {$xs+2.3}] $Y_VT $Y_VTT
    via1 [expr {$xs+2.3}] $Y_VT
    set ybias [expr {$bias eq "g" ? $Y_VBPG : $Y_VBP}]
    via1 [lindex $s2 0] [lindex $s2 1]
    via1 [lindex $s1 0] [lindex $s1 1]
    vwire m2 [lindex $s2 0] [lindex $s2 1] [lindex $s1 1]
    via2 [lindex $s2 0] $ybias

    # Drops across the channel: main gate, drain, cross-coupled gate
    set xin [lindex $pin 0]
    via1 $xin [lindex $pin 1]
    via1 $xin [lindex $qin 1]
    vwire m2 $xin [lindex $pin 1] [lindex $qin 1]
    via2 $xin $track($in)
    set xout [expr {$xs+3.35}]
    via1 $xout $Y_OUTN
    via1 $xout $Y_OUTP
    vwire m2 $xout $Y_OUTN $Y_OUTP
    via2 $xout $track($out)
    set xcr [expr {([lindex $pcr 0] + [lindex $qcr 0])/2.0}]
    via1 [lindex $pcr 0] [lindex $pcr 1]
    via1 [lindex $qcr 0] [lindex $qcr 1]
    vwire m2 $xcr [lindex $pcr 1] [lindex $qcr 1]
    via2 $xcr $track($cross)

    # Band bank: switch k (W 1, 2, 4 um at L 0.15) grounds the bottom plate of capacitor k, and
    # a 0.42/1 holder ties the plate to the node while the switch is off, so it never floats
    set xfeed [expr {$xs+2.45}]
    set caps {3.4 4.85 6.9}
    set ytop -8.6
    for {set k 0} {$k < 3} {incr k} {
        set x0 [expr {$xs+1.0+2.7*$k}]
        set w [lindex {1 2 4} $k]
        set sw [mos nfet ndiff ndc $x0 [expr {-0.35-$w}] $w 0.15 1 bottom [expr {$x0+1.24}] 0.3 ""]
        set ho [mos pfet pdiff pdc [expr {$x0-0.85}] -6.55 0.42 1.0 1 top [expr {$x0+1.24}] -6.95 ""]
        set xd [col $x0 0.15 1]
        set yband [set Y_BAND$k]
        via1 [lindex $sw 0] [lindex $sw 1]
        via1 [lindex $ho 0] [lindex $ho 1]
        vwire m2 [lindex $sw 0] [lindex $ho 1] [lindex $sw 1]
        via2 [lindex $sw 0] $yband

        # capacitor k, its bottom plate reached on a metal3 extension above the top plate
        set c [lindex $caps $k]
        set ycap [expr {$ytop - 0.94}]
        rect m3 [expr {$xs+0.5}] [expr {$ycap - $c - 0.14}] [expr {$xs+0.78+$c}] $ytop
        rect mimcap [expr {$xs+0.64}] [expr {$ycap - $c}] [expr {$xs+0.64+$c}] $ycap
        rect mimcc [expr {$xfeed-0.17}] [expr {$ycap - $c + 0.3}] [expr {$xfeed+0.17}] [expr {$ycap - 0.3}]
        via1 $xd [expr {-0.35-$w/2.0}]
        via1 $xd -6.34
        vwire m2 $xd [expr {$ytop-0.45}] [expr {-0.35-$w/2.0}]
        via2 $xd [expr {$ytop-0.45}]
        set ytop [expr {$ycap - $c - 1.45}]
    }
    set ybottom [expr {$ytop + 0.6}]
    hline m1 -6.95 [expr {$xs+0.2}] [expr {$xs+5.95}]
    via1 $xfeed -6.95
    via2 $xfeed -6.95
    via3 $xfeed -6.95
    rect m4 [expr {$xfeed-0.2}] $ybottom [expr {$xfeed+0.2}] $YC1
    via3 $xfeed $track($out)

    incr index
}

# Well tap under the PMOS pair, within 15 um of every pair device. Its local interconnect runs under
# the pair's drain columns and meets metal only at the supply tie on the left.
rect nsd -2.0 [expr {$Y_NTAP - 0.2}] $XR [expr {$Y_NTAP + 0.2}]
rect nsc -1.8 [expr {$Y_NTAP - 0.085}] [expr {$XR - 0.2}] [expr {$Y_NTAP + 0.085}]
rect li -2.4 [expr {$Y_NTAP - 0.085}] [expr {$XR - 0.12}] [expr {$Y_NTAP + 0.085}]
rect viali -2.285 [expr {$Y_NTAP - 0.085}] -2.115 [expr {$Y_NTAP + 0.085}]
via1 -2.2 $Y_NTAP

# Enable block: ground and supply ties
via1 -1.2 0.3
via1 -1.2 $Y_PTAP2
vwire m2 -1.2 0.3 [expr {$YC1 - 0.15}]
for {set i 0} {$i <= 8} {incr i} {
    via2 -1.2 [expr {$YC0 + 0.15 + $i*$PT}]
}
via1 -2.2 -7.75
via1 -2.2 $Y_ETAP
via1 -2.2 $Y_VDD
vwire m2 -2.2 -7.75 $Y_VDD
hline m1 $Y_ETAP -11.4 -1.9 0.5
tap nsd nsc -11.2 -2.6 $Y_ETAP

# Enable inverter and off pulls, 0.5 to 1 um at minimum length
set p [mos nfet ndiff ndc -21.0 [expr {$YC0+1.3}] 0.5 0.15 1 top -19.76 $Y_PTAP2 ""]
set x [col -21.0 0.15 1]
drop $x [expr {$YC0+1.55}] $Y_ENB
drop {*}$p $Y_EN

set p [mos nfet ndiff ndc -18.5 [expr {$YC0+1.3}] 0.5 0.15 1 top -17.26 $Y_PTAP2 ""]
set x [col -18.5 0.15 1]
drop $x [expr {$YC0+1.55}] $Y_VBNG
drop {*}$p $Y_ENB

set p [mos pfet pdiff pdc -11.0 [expr {$YC0+6.8}] 1 0.15 1 bottom -9.76 $Y_ETAP ""]
set x [col -11.0 0.15 1]
drop $x [expr {$YC0+7.3}] $Y_ENB
drop {*}$p $Y_EN

set p [mos pfet pdiff pdc -9.0 [expr {$YC0+6.8}] 0.5 0.15 1 bottom -7.76 $Y_ETAP ""]
set x [col -9.0 0.15 1]
drop $x [expr {$YC0+7.05}] $Y_VBPG
drop {*}$p $Y_EN

# Bias transmission gates, 4/0.35 lvt so that they pass the bias with little drop
set p [mos nfetlvt ndiff ndc -16.0 [expr {$YC0+1.3}] 4 0.35 1 top -14.56 "" ""]
set xs0 [col -16.0 0.35 0]
set xd0 [col -16.0 0.35 1]
drop $xs0 [expr {$YC0+3.3}] $Y_VBNG
drop $xd0 [expr {$YC0+3.3}] $Y_VBN
drop {*}$p $Y_EN

set p [mos nfetlvt ndiff ndc -13.0 [expr {$YC0+1.3}] 4 0.35 1 top -11.56 "" ""]
set xs0 [col -13.0 0.35 0]
set xd0 [col -13.0 0.35 1]
drop $xs0 [expr {$YC0+3.3}] $Y_VBPG
drop $xd0 [expr {$YC0+3.3}] $Y_VBP
drop {*}$p $Y_EN

set p [mos pfetlvt pdiff pdc -7.0 [expr {$YC0+6.8}] 4 0.35 1 bottom -5.56 "" ""]
set xs0 [col -7.0 0.35 0]
set xd0 [col -7.0 0.35 1]
drop $xs0 [expr {$YC0+8.8}] $Y_VBN
drop $xd0 [expr {$YC0+8.8}] $Y_VBNG
drop {*}$p $Y_ENB

set p [mos pfetlvt pdiff pdc -4.5 [expr {$YC0+6.8}] 4 0.35 1 bottom -3.06 "" ""]
set xs0 [col -4.5 0.35 0]
set xd0 [col -4.5 0.35 1]
drop $xs0 [expr {$YC0+8.8}] $Y_VBP
drop $xd0 [expr {$YC0+8.8}] $Y_VBPG
drop {*}$p $Y_ENB

# Kick capacitors: enb onto vbp (13.4 x 13.4) and en onto vbn (4.5 x 4.5)
rect m3 -21.5 -27.64 -7.82 -13.2
rect mimcap -21.36 -27.5 -7.96 -14.1
rect mimcc -15.17 -27.2 -14.83 -14.4
rect m4 -15.2 -27.3 -14.8 $Y_ENB
via3 -15.0 $Y_ENB
via2 -21.2 -13.55
vwire m2 -21.2 -13.55 $Y_VBP
via2 -21.2 $Y_VBP

rect m3 -7.1 -12.14 -2.32 -7.36
rect mimcap -6.96 -12.0 -2.46 -7.5
rect mimcc -4.88 -11.7 -4.54 -7.8
rect m4 -4.91 -11.8 -4.51 $Y_EN
via3 -4.71 $Y_EN
vwire m3 -3.0 -7.36 $Y_VBN

# Ports
set ports {vdd vss vbn vbp en band0 band1 band2 ph0 ph45 ph90 ph135 ph180 ph225 ph270 ph315}
set where(vdd) [list metal1 [expr {$XR - 1.0}] $Y_VDD]
set where(vss) [list metal1 [expr {$XR - 1.0}] 0.3]
set where(vbn) [list metal3 [expr {$XR - 1.0}] $Y_VBN]
set where(vbp) [list metal3 [expr {$XR - 1.0}] $Y_VBP]
set where(en) [list metal3 [expr {$XR - 1.0}] $Y_EN]
set where(band0) [list metal3 [expr {$XR - 1.0}] $Y_BAND0]
set where(band1) [list metal3 [expr {$XR - 1.0}] $Y_BAND1]
set where(band2) [list metal3 [expr {$XR - 1.0}] $Y_BAND2]
foreach node $nodes {
    set where($node) [list metal3 [expr {$XR - 1.0}] $track($node)]
}
set n 1
foreach name $ports {
    lassign $where($name) layer x y
    box values [ongrid [expr {$x-0.1}]]um [ongrid [expr {$y-0.1}]]um [ongrid [expr {$x+0.1}]]um [ongrid [expr {$y+0.1}]]um
    label $name c $layer
    port make $n
    incr n
}

select top cell
cd $out_dir
save ring
gds write ring.gds
quit -noprompt
