# HELPERS
proc f {v} {format %.3f $v}

proc rect {layer x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}

proc cut {size x y} {
    set h [expr {$size / 2.0}]
    box values [f [expr {$x - $h}]]um [f [expr {$y - $h}]]um [f [expr {$x + $h}]]um [f [expr {$y + $h}]]um
}

proc mcon {x y} {cut 0.17 $x $y; sky130::mcon_draw}
proc via1 {x y} {cut 0.26 $x $y; sky130::via1_draw}
proc via2 {x y} {cut 0.28 $x $y; sky130::via2_draw}
proc via3 {x y} {cut 0.32 $x $y; sky130::via3_draw}

# metal3 landing big enough for its minimum area
proc island {x y} {rect m3 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]}

# widened gate pad, for pads reached on local interconnect only
proc pad {d} {
    set x [lindex $d 6]
    set y [lindex $d 7]
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.115}] [expr {$x + 0.2}] [expr {$y + 0.115}]
}

proc tag {name layer x y} {
    box values [f $x]um [f $y]um [f $x]um [f $y]um
    label $name c $layer
}

# DEVICE CELLS
proc edit {name} {
    set ::current $name
    load $name
}

proc gen {name device params} {
    load $name
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
    if {[info exists ::current]} {load $::current}
    return $name
}

# One gate contact on the top (t) or bottom (b) side and no guard ring,
# because the rails carry the ties.
proc mos {type w l side} {
    set name vcdl_${type}_[string map {. p} $w]_[string map {. p} $l]_$side
    if {[lsearch [cellname list allcells] $name] < 0} {
        set top [expr {$side eq "t"}]
        gen $name sky130_fd_pr__${type} [list w $w l $l nf 1 m 1 guard 0 topc $top botc [expr {1 - $top}]]
    }
    return $name
}

proc cap {a} {
    set name vcdl_mim_[string map {. p} $a]
    if {[lsearch [cellname list allcells] $name] < 0} {
        gen $name sky130_fd_pr__cap_mim_m3_1 [list w $a l $a nx 1 ny 1]
    }
    return $name
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [f $x]um [f $y]um
}

# The generator draws a one-contact device this far off its origin.
proc offset {type side} {
    if {[string match nfet* $type]} {set d 0.155} else {set d 0.18}
    if {$side eq "t"} {return [expr {-$d}]}
    return $d
}

# Places a MOSFET with its diffusion bottom (nfet) or top (pfet) at edge and
# returns its strips and gate pad (sx1 sx2 dx1 dx2 ylo yhi padx pady padw).
proc dev {type w l side x edge} {
    set cell [mos $type $w $l $side]
    if {[string match nfet* $type]} {
        set ylo $edge
        set yhi [expr {$edge + $w}]
    } else {
        set ylo [expr {$edge - $w}]
        set yhi $edge
    }
    place $cell $x [expr {($ylo + $yhi) / 2.0 - [offset $type $side]}]
    if {[string match nfet* $type]} {set gap 0.275} else {set gap 0.32}
    if {$side eq "t"} {set pady [expr {$yhi + $gap}]} else {set pady [expr {$ylo - $gap}]}
    set hl [expr {$l / 2.0}]
    set padw [expr {max(0.145, $hl - 0.02)}]
    return [list [expr {$x - $hl - 0.26}] [expr {$x - $hl - 0.03}] \
                 [expr {$x + $hl + 0.03}] [expr {$x + $hl + 0.26}] $ylo $yhi $x $pady $padw]
}

# ROWS AND TRACKS
set V0 13.5                      ;# vss rail bottom
set NB [expr {$V0 + 0.9}]        ;# nfet diffusion bottom
set YL [expr {$NB + 2.9}]        ;# stage link track (metal3)
set YG3 [expr {$YL + 0.8}]
set YG2 [expr {$YL + 1.6}]
set YG1 [expr {$YL + 2.4}]
set YVN [expr {$YL + 3.2}]
set YVP [expr {$YL + 4.0}]
set PT [expr {$YL + 10.5}]       ;# pfet diffusion top
set R0 [expr {$PT + 0.55}]       ;# vdd rail bottom
set T0 [expr {$R0 + 4.0}]        ;# upper vss rail bottom
set SW 8.0                       ;# stage pitch

# STAGE
edit vcdl_stage
set CA [cap 1.8]
set CB [cap 2.6]
set CC [cap 3.6]

set ns [dev nfet_01v8 2 1 t 1.0 $NB]
set ni [dev nfet_01v8 1.5 0.15 t 2.6 $NB]
set nt [dev nfet_01v8 0.42 0.15 t 3.95 $NB]
set na [dev nfet_01v8 0.42 0.15 t 5.3 $NB]
set nb [dev nfet_01v8 0.5 0.15 t 6.3 $NB]
set nc [dev nfet_01v8 0.8 0.15 t 7.3 $NB]
set ps [dev pfet_01v8_lvt 5.6 0.7 b 1.0 $PT]
set pi [dev pfet_01v8 3.0 0.15 b 2.6 $PT]
set pt [dev pfet_01v8 0.84 0.15 b 3.95 $PT]

# band capacitors, capm left edges aligned at x = 0.6
set cya [expr {$V0 - 3.5}]
set cyb [expr {$V0 - 7.3}]
set cyc [expr {$V0 - 12.0}]
place $CA 2.23 $cya
place $CB 2.63 $cyb
place $CC 3.13 $cyc

# sources to the rails
foreach d [list $ns $nt $na $nb $nc] {
    rect m1 [lindex $d 0] [expr {$V0 + 0.2}] [lindex $d 1] [expr {$NB + 0.1}]
}
foreach d [list $ps $pt] {
    rect m1 [lindex $d 0] [expr {$PT - 0.1}] [lindex $d 1] [expr {$R0 + 0.3}]
}

# starving devices to the core inverter
rect m1 [lindex $ns 2] [expr {$NB + 0.2}] [lindex $ni 1] [expr {$NB + 0.5}]
rect m1 [lindex $ps 2] [expr {$PT - 1.0}] [lindex $pi 1] [expr {$PT - 0.7}]

# stage node s
rect m1 [lindex $ni 2] [expr {$NB + 1.2}] 3.35 [expr {$NB + 1.5}]
rect m1 [lindex $pi 2] [expr {$PT - 3.0}] 3.35 [expr {$PT - 2.7}]
rect m1 3.1 [expr {$NB + 1.2}] 3.35 [expr {$PT - 2.7}]
rect m1 3.1 [expr {$YL - 0.15}] 4.095 [expr {$YL + 0.15}]
rect m1 3.805 [expr {[lindex $nt 7] - 0.115}] 4.095 [expr {[lindex $pt 7] + 0.115}]
via1 3.225 $YL
via2 3.225 $YL
rect m3 3.035 [expr {$YL - 0.2}] $SW [expr {$YL + 0.2}]

# stage input: metal3 from the left edge, down to the gates on local interconnect
rect m3 0 [expr {$YL - 0.2}] 2.09 [expr {$YL + 0.2}]
via2 1.9 $YL
via1 1.9 $YL
mcon 1.9 $YL
rect li 1.785 [expr {$YL - 0.1}] 2.685 [expr {$YL + 0.1}]
rect li 2.515 [expr {[lindex $ni 7] - 0.085}] 2.685 [expr {[lindex $pi 7] + 0.085}]
pad $ni
pad $pi

# tap inverter output
rect m1 [lindex $nt 2] [expr {$NB + 0.1}] 4.75 [expr {$NB + 0.4}]
rect m1 [lindex $pt 2] [expr {$PT - 0.4}] 4.75 [expr {$PT - 0.1}]
rect m1 4.5 [expr {$NB + 0.1}] 4.75 [expr {$PT - 0.1}]

# gates to the buses
foreach {d y} [list $ns $YVN $na $YG1 $nb $YG2 $nc $YG3] {
    set x [lindex $d 6]
    rect m1 [expr {$x - 0.15}] [lindex $d 7] [expr {$x + 0.15}] $y
    via1 $x $y
}
rect m1 0.85 $YVP 1.15 [lindex $ps 7]
via1 1.0 $YVP

# stage node down to the capacitor top plates
via1 2.82 [expr {$NB + 0.2}]
rect m2 2.67 [expr {$V0 - 1.05}] 2.97 [expr {$NB + 0.2}]
rect m2 0.95 [expr {$V0 - 1.05}] 2.97 [expr {$V0 - 0.75}]
via2 1.1 [expr {$V0 - 0.9}]
via3 1.1 [expr {$V0 - 0.9}]
island 1.1 [expr {$V0 - 0.9}]
rect m4 0.85 $cyc 1.35 [expr {$V0 - 0.9}]

# switches to the bottom plates
foreach {d ytop xv yc} [list $na 0.21 3.8 $cya $nb 0.25 4.6 $cyb $nc 0.4 5.6 $cyc] {
    set x [expr {([lindex $d 2] + [lindex $d 3]) / 2.0}]
    via1 $x [expr {$NB + $ytop}]
    rect m2 [expr {$x - 0.15}] $yc [expr {$x + 0.15}] [expr {$NB + $ytop}]
    rect m2 [expr {$xv - 0.15}] [expr {$yc - 0.15}] [expr {$x + 0.15}] [expr {$yc + 0.15}]
    via2 $xv $yc
}

# TOP
edit vcdl
for {set k 0} {$k < 10} {incr k} {
    place vcdl_stage [expr {$k * $SW}] 0
}
set XE [expr {10 * $SW + 5.0}]

# rails, ties and well
rect m1 -23.0 $V0 $XE [expr {$V0 + 0.48}]
rect m1 -10.0 $R0 $XE [expr {$R0 + 0.48}]
rect m1 0 $T0 $XE [expr {$T0 + 0.48}]
rect nwell -6.0 [expr {$PT - 6.2}] $XE [expr {$R0 + 1.655}]

proc ptie {x1 x2 y} {
    rect psd [expr {$x1 - 0.12}] [expr {$y + 0.135}] [expr {$x2 + 0.12}] [expr {$y + 0.545}]
    rect li [expr {$x1 - 0.2}] [expr {$y + 0.04}] [expr {$x2 + 0.2}] [expr {$y + 0.44}]
    rect psc $x1 [expr {$y + 0.255}] $x2 [expr {$y + 0.425}]
    rect mcon $x1 [expr {$y + 0.055}] $x2 [expr {$y + 0.225}]
}
proc ntie {x1 x2 y} {
    rect nsd [expr {$x1 - 0.12}] [expr {$y + 0.135}] [expr {$x2 + 0.12}] [expr {$y + 0.545}]
    rect li [expr {$x1 - 0.2}] [expr {$y + 0.04}] [expr {$x2 + 0.2}] [expr {$y + 0.44}]
    rect nsc $x1 [expr {$y + 0.255}] $x2 [expr {$y + 0.425}]
    rect mcon $x1 [expr {$y + 0.055}] $x2 [expr {$y + 0.225}]
}
# The lower vss tie keeps its diffusion at the rail's lower edge, away from the nfets.
rect psd -6.12 [expr {$V0 - 0.065}] [expr {$XE - 0.28}] [expr {$V0 + 0.345}]
rect li -6.2 [expr {$V0 + 0.04}] [expr {$XE - 0.2}] [expr {$V0 + 0.44}]
rect psc -6.0 [expr {$V0 + 0.055}] [expr {$XE - 0.4}] [expr {$V0 + 0.225}]
rect mcon -6.0 [expr {$V0 + 0.255}] [expr {$XE - 0.4}] [expr {$V0 + 0.425}]
# No n tie under the decoder cells or the tap buffer pfet.
ntie -5.6 0.1 $R0
ntie 7.5 26.8 $R0
ntie 30.5 [expr {$XE - 0.4}] $R0
ptie 0.2 [expr {$XE - 0.4}] $T0

# buses
foreach {y x1} [list $YG3 0 $YG2 0 $YG1 0 $YVN -3.4 $YVP -11.9] {
    rect m2 $x1 [expr {$y - 0.2}] [expr {10 * $SW}] [expr {$y + 0.2}]
}

# line input
rect m3 -0.5 [expr {$YL - 0.2}] 0 [expr {$YL + 0.2}]
tag in metal3 -0.3 $YL

# REPLICA BIAS
set rn [dev nfet_01v8 0.5 1 t -4.5 $NB]
set mn [dev nfet_01v8 1 1 t -2.0 $NB]
set rp [dev pfet_01v8_lvt 2.8 0.7 b -4.5 $PT]
set mp [dev pfet_01v8_lvt 2.8 0.7 b -2.0 $PT]
foreach d [list $rn $mn] {
    rect m1 [lindex $d 0] [expr {$V0 + 0.2}] [lindex $d 1] [expr {$NB + 0.1}]
}
foreach d [list $rp $mp] {
    rect m1 [lindex $d 0] [expr {$PT - 0.1}] [lindex $d 1] [expr {$R0 + 0.3}]
}
rect m1 -4.8 [expr {[lindex $rn 7] - 0.115}] -4.2 [expr {[lindex $rn 7] + 0.115}]
tag vc metal1 -4.5 [lindex $rn 7]

# xmrn drain up to vp
rect m1 [lindex $rn 2] [expr {$NB + 0.1}] -3.25 [expr {$NB + 0.4}]
rect m1 -3.5 [expr {$NB + 0.1}] -3.25 $YVP
via1 -3.375 $YVP

# xmmn diode to vn
rect m1 -1.9 [expr {$NB + 0.7}] [lindex $mn 3] [expr {[lindex $mn 7] + 0.115}]
rect m1 -2.15 [lindex $mn 7] -1.85 $YVN
via1 -2.0 $YVN

# xmrp diode to vp
rect m1 -4.4 [expr {[lindex $rp 7] - 0.115}] [lindex $rp 3] [expr {$PT - 2.6}]
rect m1 -4.65 $YVP -4.35 [lindex $rp 7]
via1 -4.5 $YVP

# xmmp gate to vp, drain to vn
rect m1 -2.15 $YVP -1.85 [lindex $mp 7]
via1 -2.0 $YVP
rect m1 [lindex $mp 2] [expr {$PT - 2.8}] -0.85 [expr {$PT - 2.5}]
rect m1 -1.1 $YVN -0.85 [expr {$PT - 2.5}]
via1 -0.975 $YVN

# bleed resistor, eleven series segments of 12 um between vp and vss
set rseg [gen vcdl_rhpo_12 sky130_fd_pr__res_high_po_0p35 {w 0.35 l 12 nx 1 guard 0}]
set ytop $YVP
set ybot [expr {$YVP - 14.0}]
for {set k 0} {$k < 11} {incr k} {
    set x [expr {-7.8 - 1.4 * $k}]
    place $rseg $x [expr {($ytop + $ybot) / 2.0}]
    if {$k < 10} {
        if {$k % 2 == 0} {set y $ybot} else {set y $ytop}
        rect m1 [expr {$x - 1.525}] [expr {$y - 0.2}] [expr {$x + 0.125}] [expr {$y + 0.2}]
    }
}
via1 -7.8 $YVP
rect m1 -22.75 [expr {$ybot - 0.2}] -21.675 [expr {$ybot + 0.2}]
rect m1 -22.75 [expr {$ybot - 0.2}] -22.35 [expr {$V0 + 0.48}]

# hold capacitors
set C5 [cap 5]
set cyh [expr {$V0 - 3.2}]
# Both keep 1.34 um from the stage capacitors' metal3 (capm.11).
place $C5 -4.3 $cyh
place $C5 -12.4 $cyh
# xcvn bottom plate to vss, top plate to vn
via2 -1.13 [expr {$V0 - 1.0}]
rect m2 -1.28 [expr {$V0 - 1.15}] -0.98 [expr {$V0 + 0.3}]
via1 -1.13 [expr {$V0 + 0.24}]
rect m4 -3.3 $cyh -2.8 [expr {$YVN + 0.17}]
via3 -3.05 $YVN
via2 -3.05 $YVN
island -3.05 $YVN
# xcvp top plate to vp, bottom plate to vdd
rect m4 -11.6 $cyh -11.1 [expr {$YVP + 0.17}]
via3 -11.35 $YVP
via2 -11.35 $YVP
island -11.35 $YVP
rect m3 -9.6 $cyh -9.2 [expr {$R0 + 0.4}]
via2 -9.4 [expr {$R0 + 0.24}]
via1 -9.4 [expr {$R0 + 0.24}]

# BAND DECODE
# The kit cells sit flipped above the vdd rail, so VPWR lies on the rail and
# VGND is strapped to the upper vss rail.
set yc [expr {$R0 + 2.96}]
foreach {cell x} {sky130_fd_sc_hd__or2_1 0.5 sky130_fd_sc_hd__buf_1 2.8 sky130_fd_sc_hd__and2b_1 4.18} {
    box values 0 0 0 0
    getcell $cell v child 0 0 parent [f $x]um [f $yc]um
}
rect m1 0.5 [expr {$R0 + 2.72}] 6.94 [expr {$T0 + 0.2}]
set ylow [expr {$R0 + 1.77}]
set yhigh [expr {$R0 + 1.09}]
foreach {x y} [list 0.73 $ylow 1.65 $ylow 2.57 $yhigh 3.03 $ylow 3.94 $yhigh 4.41 $ylow 5.79 $yhigh 6.71 $yhigh] {
    mcon $x $y
    via1 $x $y
}
# band0 on metal2
foreach x {1.65 4.41} {
    rect m2 [expr {$x - 0.15}] $ylow [expr {$x + 0.15}] [expr {$R0 + 2.6}]
}
rect m2 1.5 [expr {$R0 + 2.45}] 4.56 [expr {$R0 + 2.75}]
tag band0 metal2 3.0 [expr {$R0 + 2.6}]
# band1 on metal3
foreach {x y} [list 0.73 $ylow 3.03 $ylow 5.79 $yhigh] {
    via2 $x $y
    rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$R0 + 3.5}]
}
rect m3 0.53 [expr {$R0 + 3.1}] 5.99 [expr {$R0 + 3.5}]
tag band1 metal3 2.0 [expr {$R0 + 3.3}]
# g1 g2 g3 down to their buses
foreach {x y} [list 2.57 $YG1 3.94 $YG2 6.71 $YG3] {
    via2 $x $yhigh
    rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $yhigh
    via2 $x $y
}

# TAP BUFFER
set xt [expr {3 * $SW + 4.625}]
set tp [dev pfet_01v8 0.84 0.15 t $xt [expr {$R0 + 1.69}]]
set tn [dev nfet_01v8 0.42 0.15 b $xt [expr {$R0 + 3.0}]]
rect nwell [expr {$xt - 1.4}] [expr {$R0 + 1.0}] [expr {$xt + 1.6}] [expr {$R0 + 2.0}]
rect m1 [lindex $tp 0] [expr {$R0 + 0.3}] [lindex $tp 1] [lindex $tp 5]
rect m1 [lindex $tn 0] [lindex $tn 4] [lindex $tn 1] [expr {$T0 + 0.2}]
rect m1 [expr {$xt - 0.145}] [expr {[lindex $tp 7] - 0.115}] [expr {$xt + 0.145}] [expr {[lindex $tn 7] + 0.115}]
rect m1 [lindex $tp 2] [lindex $tp 4] [expr {$xt + 0.775}] [expr {[lindex $tp 4] + 0.3}]
rect m1 [lindex $tn 2] [expr {[lindex $tn 5] - 0.3}] [expr {$xt + 0.775}] [lindex $tn 5]
rect m1 [expr {$xt + 0.525}] [lindex $tp 4] [expr {$xt + 0.775}] [lindex $tn 5]
tag tap metal1 [expr {$xt + 0.65}] [expr {$R0 + 2.2}]
# stage 4 tap inverter output (tapn) up to the buffer
via1 $xt [expr {$PT - 0.25}]
rect m2 [expr {$xt - 0.15}] [expr {$PT - 0.25}] [expr {$xt + 0.15}] [expr {$R0 + 2.37}]
via1 $xt [expr {$R0 + 2.37}]

# OUTPUT BUFFER
set x1 [expr {10 * $SW + 1.0}]
set x2 [expr {$x1 + 1.6}]
set o1n [dev nfet_01v8 0.6 0.15 t $x1 $NB]
set o1p [dev pfet_01v8 1.2 0.15 b $x1 $PT]
set o2n [dev nfet_01v8 1.0 0.15 t $x2 $NB]
set o2p [dev pfet_01v8 2.0 0.15 b $x2 $PT]
foreach d [list $o1n $o2n] {
    rect m1 [lindex $d 0] [expr {$V0 + 0.2}] [lindex $d 1] [expr {$NB + 0.1}]
}
foreach d [list $o1p $o2p] {
    rect m1 [lindex $d 0] [expr {$PT - 0.1}] [lindex $d 1] [expr {$R0 + 0.3}]
}
# s10 in on metal3
rect m3 [expr {10 * $SW}] [expr {$YL - 0.2}] [expr {$x1 - 0.51}] [expr {$YL + 0.2}]
via2 [expr {$x1 - 0.7}] $YL
via1 [expr {$x1 - 0.7}] $YL
mcon [expr {$x1 - 0.7}] $YL
rect li [expr {$x1 - 0.815}] [expr {$YL - 0.1}] [expr {$x1 + 0.085}] [expr {$YL + 0.1}]
rect li [expr {$x1 - 0.085}] [expr {[lindex $o1n 7] - 0.085}] [expr {$x1 + 0.085}] [expr {[lindex $o1p 7] + 0.085}]
pad $o1n
pad $o1p
# ob
rect m1 [lindex $o1n 2] [expr {$NB + 0.3}] [expr {$x1 + 0.7}] [lindex $o1n 5]
rect m1 [lindex $o1p 2] [lindex $o1p 4] [expr {$x1 + 0.7}] [expr {[lindex $o1p 4] + 0.3}]
rect m1 [expr {$x1 + 0.45}] [expr {$NB + 0.3}] [expr {$x1 + 0.7}] [expr {[lindex $o1p 4] + 0.3}]
rect m1 [expr {$x1 + 0.45}] [expr {$YL - 0.15}] [expr {$x2 + 0.145}] [expr {$YL + 0.15}]
rect m1 [expr {$x2 - 0.145}] [expr {[lindex $o2n 7] - 0.115}] [expr {$x2 + 0.145}] [expr {[lindex $o2p 7] + 0.115}]
# out
rect m1 [lindex $o2n 2] [expr {[lindex $o2n 5] - 0.3}] [expr {$x2 + 0.7}] [lindex $o2n 5]
rect m1 [lindex $o2p 2] [lindex $o2p 4] [expr {$x2 + 0.7}] [expr {[lindex $o2p 4] + 0.3}]
rect m1 [expr {$x2 + 0.45}] [expr {[lindex $o2n 5] - 0.3}] [expr {$x2 + 0.7}] [expr {[lindex $o2p 4] + 0.3}]
tag out metal1 [expr {$x2 + 0.575}] $YL

# upper vss rail down to the main one, past the end of the buses
set xv [expr {$x2 + 1.6}]
via1 $xv [expr {$V0 + 0.24}]
via1 $xv [expr {$T0 + 0.24}]
rect m2 [expr {$xv - 0.15}] [expr {$V0 + 0.24}] [expr {$xv + 0.15}] [expr {$T0 + 0.24}]

# SUPPLY LABELS
tag vdd metal1 [expr {$XE - 1.0}] [expr {$R0 + 0.24}]
tag vss metal1 [expr {$XE - 1.0}] [expr {$V0 + 0.24}]

# OUTPUT
file mkdir build/layout
gds write build/layout/vcdl.gds
quit -noprompt
