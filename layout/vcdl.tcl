# LINE
set NSTAGE 10                    ;# stages, as in cells/vcdl.spice
set TAP 4                        ;# stage whose tap inverter drives the tap buffer

# RULES
# Offsets that follow from the kit's rules or from its device generator, in um
set MCON 0.17                    ;# contact cuts (ct.1, via.1a, via2.1a, via3.1)
set VIA1 0.26
set VIA2 0.28
set VIA3 0.32
set CAPM_M3 0.14                 ;# metal3 around a capm (capm.3)
set MIMCC 0.32                   ;# top plate contact, as via3
set MIMCC_M4 0.09                ;# metal4 around it (via3.5)
set ISLAND_X 0.3                 ;# half sides of a metal3 landing of minimum area (met3.6)
set ISLAND_Y 0.25
set LAND_X 0.18                  ;# half sides of a metal1 landing under a via1
set LAND_Y 0.185
set PAD_X 0.145                  ;# half sides of the metal1 over a gate contact
set PAD_Y 0.115
set NFET_SHIFT 0.155             ;# the generator's offset of a one-contact device from its origin
set PFET_SHIFT 0.18
set NFET_PAD 0.275               ;# diffusion edge to the gate contact's centre
set PFET_PAD 0.32
set STRIP_IN 0.03                ;# gate edge to the inner and outer edges of a source or drain strip
set STRIP_OUT 0.26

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

proc mcon {x y} {cut $::MCON $x $y; sky130::mcon_draw}
proc via1 {x y} {cut $::VIA1 $x $y; sky130::via1_draw}
proc via2 {x y} {cut $::VIA2 $x $y; sky130::via2_draw}
proc via3 {x y} {cut $::VIA3 $x $y; sky130::via3_draw}

# metal3 landing big enough for its minimum area
proc island {x y} {rect m3 [expr {$x - $::ISLAND_X}] [expr {$y - $::ISLAND_Y}] [expr {$x + $::ISLAND_X}] [expr {$y + $::ISLAND_Y}]}

# widened gate pad, for pads reached on local interconnect only
proc pad {d} {
    set x [lindex $d 6]
    set y [lindex $d 7]
    rect m1 [expr {$x - 0.2}] [expr {$y - $::PAD_Y}] [expr {$x + 0.2}] [expr {$y + $::PAD_Y}]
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
proc mos {type w l side {vias {}}} {
    set name vcdl_${type}_[string map {. p} $w]_[string map {. p} $l]_$side
    if {$vias ne {}} {append name _[string map {+ p - m { } _} $vias]}
    if {[lsearch [cellname list allcells] $name] < 0} {
        set top [expr {$side eq "t"}]
        gen $name sky130_fd_pr__${type} [concat [list w $w l $l nf 1 m 1 guard 0 topc $top botc [expr {1 - $top}]] $vias]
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
    if {[string match nfet* $type]} {set d $::NFET_SHIFT} else {set d $::PFET_SHIFT}
    if {$side eq "t"} {return [expr {-$d}]}
    return $d
}

# Places a MOSFET with its diffusion bottom (nfet) or top (pfet) at edge and
# returns its strips and gate pad (sx1 sx2 dx1 dx2 ylo yhi padx pady padw).
proc dev {type w l side x edge {vias {}}} {
    set cell [mos $type $w $l $side $vias]
    if {[string match nfet* $type]} {
        set ylo $edge
        set yhi [expr {$edge + $w}]
    } else {
        set ylo [expr {$edge - $w}]
        set yhi $edge
    }
    place $cell $x [expr {($ylo + $yhi) / 2.0 - [offset $type $side]}]
    if {[string match nfet* $type]} {set gap $::NFET_PAD} else {set gap $::PFET_PAD}
    if {$side eq "t"} {set pady [expr {$yhi + $gap}]} else {set pady [expr {$ylo - $gap}]}
    set hl [expr {$l / 2.0}]
    set padw [expr {max($::PAD_X, $hl - 0.02)}]
    return [list [expr {$x - $hl - $::STRIP_OUT}] [expr {$x - $hl - $::STRIP_IN}] \
                 [expr {$x + $hl + $::STRIP_IN}] [expr {$x + $hl + $::STRIP_OUT}] $ylo $yhi $x $pady $padw]
}

# ROWS AND TRACKS
set V0 13.5                      ;# vss rail bottom, vn bus above it on metal2
set NB [expr {$V0 + 0.9}]        ;# starving nfet diffusion bottom
set NT [expr {$NB + 2.9}]        ;# core nfet diffusion top
set PB [expr {$NT + 1.3}]        ;# core pfet diffusion bottom
set YM [expr {$NT + 0.65}]       ;# stage link track (metal1)
set PT [expr {$PB + 7.4}]        ;# starving pfet diffusion top
set R0 [expr {$PT + 0.55}]       ;# vdd rail bottom, vp bus above it on metal2
set T0 [expr {$R0 + 4.0}]        ;# upper vss rail bottom
set YG3 [expr {$V0 - 0.2}]
set YK [expr {$V0 - 4.98}]       ;# band 3 plate bottom, bypass row below it
set YS [expr {$YK - 1.45}]       ;# bypass link to the stage node (metal1)
set YB3 [expr {$YK - 3.3}]       ;# bypass gate buses
set YB2 [expr {$YK - 4.0}]
set YB1 [expr {$YK - 4.7}]
set Y2 [expr {$YK - 5.35}]       ;# band 1 and band 2 capacitor tops
set YG2 [expr {$Y2 - 4.7}]
set YG1 [expr {$Y2 - 5.5}]
set VL [expr {$Y2 - 6.5}]        ;# lower vss rail bottom
set SW 7.4                       ;# stage pitch, set by the band 1 and band 2 capacitors side by side

# via1 with a metal1 landing, for strips and pads too narrow to hold it
proc tab {x y} {
    rect m1 [expr {$x - $::LAND_X}] [expr {$y - $::LAND_Y}] [expr {$x + $::LAND_X}] [expr {$y + $::LAND_Y}]
    via1 $x $y
}

# MIM capacitor drawn by hand, with its metal3 plate only CAPM_M3 around the capm,
# because the generator's plate and top metal add about 1.4 fF between the plates
# and 1.2 fF to the substrate on the largest one.
proc mim {x y a} {
    set e $::CAPM_M3
    rect m3 [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $a + $e}] [expr {$y + $a + $e}]
    rect mimcap $x $y [expr {$x + $a}] [expr {$y + $a}]
}

# top plate contact under metal4
proc contact {x y} {
    set h [expr {$::MIMCC / 2.0}]
    set m [expr {$h + $::MIMCC_M4}]
    rect mimcc [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect m4 [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
}

# Core or buffer inverter: nfet below the link track with its gate contact on
# top, pfet above it with its gate contact below, both pads joined on metal1.
proc inverter {x wn wp {nvias {}} {pvias {}}} {
    global NT PB
    set n [dev nfet_01v8 $wn 0.15 t $x [expr {$NT - $wn}] $nvias]
    set p [dev pfet_01v8 $wp 0.15 b $x [expr {$PB + $wp}] $pvias]
    rect m1 [expr {$x - $::PAD_X}] [expr {$NT + $::NFET_PAD - $::PAD_Y}] [expr {$x + $::PAD_X}] [expr {$PB - $::PFET_PAD + $::PAD_Y}]
    return [list $n $p]
}

# drains joined on a metal1 column right of the pads
proc drains {x} {
    global NT PB
    set d1 [expr {$x + 0.105}]
    rect m1 $d1 [expr {$NT - 0.55}] [expr {$x + 0.95}] [expr {$NT - 0.25}]
    rect m1 $d1 [expr {$PB + 0.25}] [expr {$x + 0.95}] [expr {$PB + 0.55}]
    rect m1 [expr {$x + 0.7}] [expr {$NT - 0.55}] [expr {$x + 0.95}] [expr {$PB + 0.55}]
}

proc to_vss {d} {
    global V0
    rect m1 [lindex $d 0] [expr {$V0 + 0.2}] [lindex $d 1] [expr {[lindex $d 4] + 0.1}]
}

proc to_vdd {d} {
    global R0
    rect m1 [lindex $d 0] [expr {[lindex $d 5] - 0.1}] [lindex $d 1] [expr {$R0 + 0.3}]
}

# STAGE
# Columns: starving pair, core inverter, tap inverter, link via stack. Below them
# the band 3 capacitor and switch, the bypass row and the band 1 and band 2 groups.
set XS 0.85
set XI 2.35
set XT 3.85
set XV 5.1
edit vcdl_stage

set ns [dev nfet_01v8 2.5 1 t $XS $NB]
set ps [dev pfet_01v8_lvt 7 0.7 b $XS $PT]
# The core devices carry metal1 only where their straps land, which halves the
# stage node's coupling to nb and pt.
lassign [inverter $XI 1.5 3.0 {viasrc -40 viadrn +50} {viasrc +20 viadrn +35}] ni pi
set nt [dev nfet_01v8 0.42 0.15 t $XT [expr {$NT - 0.42}]]
set pt [dev pfet_01v8 0.84 0.15 b $XT [expr {$PB + 0.84}]]
rect m1 [expr {$XT - $PAD_X}] [expr {$NT + $NFET_PAD - $PAD_Y}] [expr {$XT + $PAD_X}] [expr {$PB - $PFET_PAD + $PAD_Y}]

# sources to the rails
to_vss $ns
to_vss $nt
to_vdd $ps
to_vdd $pt

# starving devices to the core inverter
rect m1 [lindex $ns 2] [expr {$NT - 1.2}] [lindex $ni 1] [expr {$NT - 0.9}]
rect m1 [lindex $ps 2] [expr {$PB + 0.65}] [lindex $pi 1] [expr {$PB + 0.95}]

# starving gates to the buses over the rails
set y [expr {[lindex $ns 7] + 0.045}]
rect m1 [expr {$XS - 0.48}] [expr {$y - 0.16}] [expr {$XS + 0.48}] [expr {$y + 0.16}]
via1 $XS $y
rect m2 [expr {$XS - 0.15}] [expr {$V0 + 0.34}] [expr {$XS + 0.15}] [expr {$y + 0.16}]
set y [expr {[lindex $ps 7] - 0.045}]
rect m1 [expr {$XS - 0.33}] [expr {$y - 0.16}] [expr {$XS + 0.33}] [expr {$y + 0.16}]
via1 $XS $y
rect m2 [expr {$XS - 0.15}] [expr {$y - 0.16}] [expr {$XS + 0.15}] [expr {$R0 + 0.24}]

# stage node: drains, tap gates and the link to the next stage's pads
drains $XI
rect m1 [expr {$XI + 0.7}] [expr {$YM - 0.1}] [expr {$SW + $XI - $PAD_X}] [expr {$YM + 0.1}]

# tap inverter output, crossing the link on metal2
set xd [expr {$XT + 0.285}]
tab $xd [expr {$NT - 0.235}]
tab $xd [expr {$PB + 0.235}]
rect m2 [expr {$xd - 0.16}] [expr {$NT - 0.395}] [expr {$xd + 0.16}] [expr {$PB + 0.395}]

# stage node up to metal4 and down to the capacitor top plates
# The strap crosses the band 3 plate rather than the field beside it, because
# in band 0 the plate follows the stage node through its bypass, so the coupling
# adds almost no load.
via1 $XV $YM
via2 $XV $YM
island $XV $YM
via3 $XV $YM
rect m4 [expr {$XV - 0.15}] [expr {$Y2 - 0.3}] [expr {$XV + 0.15}] $YM

# band 3 capacitor under the link via stack
set yc [expr {$V0 - 3.04}]
mim [expr {$XV - 1.8}] [expr {$yc - 1.8}] 3.6
contact $XV $yc

# band 1 and band 2 capacitors below it, either side of the strap
mim [expr {$XV - 2.54}] [expr {$Y2 - 1.8}] 1.8
mim [expr {$XV + 0.74}] [expr {$Y2 - 2.6}] 2.6
contact [expr {$XV - 0.98}] [expr {$Y2 - 0.24}]
contact [expr {$XV + 0.98}] [expr {$Y2 - 0.24}]
rect m4 [expr {$XV - 1.23}] [expr {$Y2 - 0.49}] [expr {$XV + 1.23}] [expr {$Y2 + 0.01}]

# band 3 switch beside its capacitor, gate up to g3 under the vss rail, source
# stepping around the gate pad to the rail
set xw [expr {$XV + 2.74}]
set xp [expr {$XV + 2.06}]
set yw [expr {$V0 - 2.4}]
set d [dev nfet_01v8 0.8 0.15 t $xw $yw]
set y [lindex $d 7]
rect m1 [expr {$xw - 0.18}] [expr {$y - $PAD_Y}] [expr {$xw + 0.18}] [expr {$y + 0.255}]
via1 $xw [expr {$y + 0.07}]
rect m2 [expr {$xw - 0.15}] [expr {$y + 0.07}] [expr {$xw + 0.15}] $YG3
rect m1 [lindex $d 2] [expr {$yw + 0.57}] [expr {$xw + 0.62}] [expr {$yw + 0.8}]
rect m1 [expr {$xw + 0.39}] [expr {$yw + 0.57}] [expr {$xw + 0.62}] [expr {$V0 + 0.2}]
rect m1 [expr {$xp - 0.18}] [expr {$yw + 0.25}] [lindex $d 1] [expr {$yw + 0.55}]
via1 $xp [expr {$yw + 0.4}]
via2 $xp [expr {$yw + 0.4}]

# band 1 and band 2 switches under their capacitors, gates down to the buses,
# sources to the lower rail
foreach {x ytop w yg} [list [expr {$XV - 1.64}] [expr {$Y2 - 1.8}] 0.42 $YG1 \
                            [expr {$XV + 2.04}] [expr {$Y2 - 2.6}] 0.5 $YG2] {
    set yv [expr {$ytop - 0.26}]
    via1 $x $yv
    via2 $x $yv
    set xs [expr {$x - 0.22}]
    set top [expr {$yv - 0.5}]
    set d [dev nfet_01v8 $w 0.15 b $xs [expr {$top - $w}]]
    rect m1 [expr {$x - 0.115}] [expr {$top - 0.1}] [expr {$x + 0.115}] $yv
    rect m1 [expr {$xs - $PAD_X}] [expr {$yg - $LAND_Y}] [expr {$xs + $PAD_X}] [lindex $d 7]
    tab $xs $yg
    set x1 [lindex $d 0]
    set bot [expr {$top - $w}]
    rect m1 [expr {$x1 - 0.285}] $bot [lindex $d 1] [expr {$bot + 0.23}]
    rect m1 [expr {$x1 - 0.285}] [expr {$VL + 0.2}] [expr {$x1 - 0.055}] [expr {$bot + 0.23}]
}

# bypasses between the plates and the stage node, one row of pfets under the band 3
# plate with their gates down to copies of the switch buses
set yd [expr {$YK - 1.9}]
set ym [expr {$yd - 0.21}]
foreach {x yg ytab xtab} [list 2.2 $YB1 $Y2 2.9 3.8 $YB3 [expr {$YK + 0.1}] 4.2 6.1 $YB2 $Y2 6.8] {
    set d [dev pfet_01v8 0.42 0.15 b $x $yd]
    rect m1 [lindex $d 0] [expr {$yd - 0.1}] [lindex $d 1] [expr {$YS + 0.15}]
    rect m1 [lindex $d 2] [expr {$ym - 0.13}] $xtab [expr {$ym + 0.13}]
    via1 $xtab $ym
    via2 $xtab $ym
    rect m3 [expr {$xtab - 0.2}] [expr {min($ym, $ytab)}] [expr {$xtab + 0.2}] [expr {max($ym, $ytab)}]
    set y [lindex $d 7]
    rect m1 [expr {$x - $PAD_X}] [expr {$yg - $LAND_Y}] [expr {$x + $PAD_X}] [expr {$y + $PAD_Y}]
    tab $x $yg
}
rect m1 1.865 [expr {$YS - 0.15}] 5.995 [expr {$YS + 0.15}]
via1 $XV $YS
via2 $XV $YS
island $XV $YS
via3 $XV $YS

# TOP
edit vcdl
for {set k 0} {$k < $NSTAGE} {incr k} {
    place vcdl_stage [expr {$k * $SW}] 0
}
set XL [expr {$NSTAGE * $SW}]    ;# end of the stages
set XD [expr {$XL + 7.0}]        ;# band decode
set XE [expr {$XD + 9.0}]

# rails, ties and well
rect m1 -23.0 $V0 $XE [expr {$V0 + 0.48}]
rect m1 -10.0 $R0 $XE [expr {$R0 + 0.48}]
rect m1 0 $T0 $XE [expr {$T0 + 0.48}]
rect m1 0 $VL $XE [expr {$VL + 0.48}]
rect nwell -6.0 [expr {$PB - 0.55}] $XE [expr {$R0 + 1.655}]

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
# The main vss tie keeps its diffusion at the rail's lower edge, away from the nfets.
rect psd -6.12 [expr {$V0 - 0.065}] [expr {$XE - 0.28}] [expr {$V0 + 0.345}]
rect li -6.2 [expr {$V0 + 0.04}] [expr {$XE - 0.2}] [expr {$V0 + 0.44}]
rect psc -6.0 [expr {$V0 + 0.055}] [expr {$XE - 0.4}] [expr {$V0 + 0.225}]
rect mcon -6.0 [expr {$V0 + 0.255}] [expr {$XE - 0.4}] [expr {$V0 + 0.425}]
ptie 0.2 [expr {$XE - 0.4}] $VL
# No n tie under the decoder cells or the tap buffer pfet.
set xb [expr {($TAP - 1) * $SW + $XT + 0.285}]
ntie -5.6 [expr {$xb - 2.0}] $R0
ntie [expr {$xb + 2.0}] [expr {$XD - 0.4}] $R0
ntie [expr {$XD + 7.0}] [expr {$XE - 0.4}] $R0
ptie 0.2 [expr {$XE - 0.4}] $T0

# buses
rect m2 -0.7 [expr {$V0 + 0.14}] [expr {$XL + 0.3}] [expr {$V0 + 0.54}]
rect m2 -1.3 [expr {$R0 + 0.04}] [expr {$XL + 0.3}] [expr {$R0 + 0.44}]
foreach y [list $YG1 $YG2 $YG3 $YB1 $YB2 $YB3] {
    rect m2 0.5 [expr {$y - 0.2}] [expr {$XD + 6.9}] [expr {$y + 0.2}]
}

# bypass well, tied on local interconnect along the row and to vdd past the stages
set xw [expr {$XL + 1.4}]
rect nwell 0.5 [expr {$YK - 3.0}] [expr {$xw + 0.6}] [expr {$YK - 0.2}]
rect nsd 1.0 [expr {$YK - 0.865}] [expr {$xw + 0.3}] [expr {$YK - 0.455}]
rect nsc 1.2 [expr {$YK - 0.745}] [expr {$xw + 0.1}] [expr {$YK - 0.575}]
rect li 1.12 [expr {$YK - 0.86}] [expr {$xw + 0.18}] [expr {$YK - 0.46}]
mcon $xw [expr {$YK - 0.66}]
rect m1 [expr {$xw - 0.2}] [expr {$YK - 0.86}] [expr {$xw + 0.2}] [expr {$YK - 0.46}]
via1 $xw [expr {$YK - 0.66}]
via2 $xw [expr {$YK - 0.66}]
rect m3 [expr {$xw - 0.2}] [expr {$YK - 0.66}] [expr {$xw + 0.2}] [expr {$R0 + 0.4}]
via2 $xw [expr {$R0 + 0.24}]
via1 $xw [expr {$R0 + 0.24}]

# line input
rect m1 -0.2 [expr {$YM - 0.1}] [expr {$XI - $PAD_X}] [expr {$YM + 0.1}]
tag in metal1 -0.1 $YM

# REPLICA BIAS
set YVN [expr {$NB + 3.2}]
set YVP [expr {$NB + 4.0}]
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
rect m1 -4.8 [expr {[lindex $rn 7] - $PAD_Y}] -4.2 [expr {[lindex $rn 7] + $PAD_Y}]
tag vc metal1 -4.5 [lindex $rn 7]

# replica tracks over to the buses on the rails
rect m2 -3.4 [expr {$YVN - 0.2}] -0.4 [expr {$YVN + 0.2}]
rect m2 -0.7 [expr {$V0 + 0.14}] -0.4 [expr {$YVN + 0.2}]
rect m2 -11.9 [expr {$YVP - 0.2}] -1.0 [expr {$YVP + 0.2}]
rect m2 -1.3 [expr {$YVP - 0.2}] -1.0 [expr {$R0 + 0.44}]

# xmrn drain up to vp
rect m1 [lindex $rn 2] [expr {$NB + 0.1}] -3.25 [expr {$NB + 0.4}]
rect m1 -3.5 [expr {$NB + 0.1}] -3.25 $YVP
via1 -3.375 $YVP

# xmmn diode to vn
rect m1 -1.9 [expr {$NB + 0.7}] [lindex $mn 3] [expr {[lindex $mn 7] + $PAD_Y}]
rect m1 -2.15 [lindex $mn 7] -1.85 $YVN
via1 -2.0 $YVN

# xmrp diode to vp
rect m1 -4.4 [expr {[lindex $rp 7] - $PAD_Y}] [lindex $rp 3] [expr {$PT - 2.6}]
rect m1 -4.65 $YVP -4.35 [lindex $rp 7]
via1 -4.5 $YVP

# xmmp gate to vp, drain to vn
rect m1 -2.15 $YVP -1.85 [lindex $mp 7]
via1 -2.0 $YVP
rect m1 [lindex $mp 2] [expr {$PT - 2.8}] -0.85 [expr {$PT - 2.5}]
rect m1 -1.1 $YVN -0.85 [expr {$PT - 2.5}]
via1 -0.975 $YVN

# bleed device left of the xcvp strap, gate pad below its diffusion and clear
# of the vss rail, drain to the vp track and source to the resistor on metal1
set xb -12.6
set mb [dev nfet_01v8_lvt 4 1 b $xb [expr {$NB + 0.4}]]
set xd [expr {([lindex $mb 0] + [lindex $mb 1]) / 2.0}]
rect m2 -13.45 [expr {$YVP - 0.2}] -11.9 [expr {$YVP + 0.2}]
tab $xd $YVP
rect m1 [lindex $mb 2] [expr {$YVP - 0.2}] -10.475 [expr {$YVP + 0.2}]

# bleed gate to vn, on metal2 over to the vn column beside the stages
set y [lindex $mb 7]
tab $xb $y
rect m2 [expr {$xb - 0.2}] [expr {$y - 0.175}] -0.4 [expr {$y + 0.175}]

# bleed resistor, three series segments of 12 um from the bleed source to vss
set rseg [gen vcdl_rhpo_12 sky130_fd_pr__res_high_po_0p35 {w 0.35 l 12 nx 1 guard 0}]
set ytop $YVP
set ybot [expr {$YVP - 14.0}]
for {set k 0} {$k < 3} {incr k} {
    place $rseg [expr {-10.6 + 1.4 * $k}] [expr {($ytop + $ybot) / 2.0}]
}
rect m1 -10.725 [expr {$ybot - 0.2}] -9.075 [expr {$ybot + 0.2}]
rect m1 -9.325 [expr {$ytop - 0.2}] -7.675 [expr {$ytop + 0.2}]
rect m1 -7.925 [expr {$ybot - 0.2}] -6.85 [expr {$ybot + 0.2}]
rect m1 -7.25 [expr {$ybot - 0.2}] -6.85 [expr {$V0 + 0.48}]

# hold capacitors
set C5 [cap 5]
set cyh [expr {$V0 - 3.2}]
# Both keep 1.34 um from the stage capacitors' metal3 (capm.11).
place $C5 -4.8 $cyh
place $C5 -12.9 $cyh
# xcvn bottom plate to vss, top plate to vn
via2 -1.63 [expr {$V0 - 1.0}]
rect m2 -1.78 [expr {$V0 - 1.15}] -1.48 [expr {$V0 + 0.3}]
via1 -1.63 [expr {$V0 + 0.24}]
rect m4 -3.8 $cyh -3.3 [expr {$YVN + 0.17}]
via3 -3.55 $YVN
via2 -3.55 $YVN
island -3.55 $YVN
rect m2 -3.75 [expr {$YVN - 0.2}] -3.35 [expr {$YVN + 0.2}]
# xcvp top plate to vp, bottom plate to vdd
rect m4 -12.1 $cyh -11.6 [expr {$YVP + 0.17}]
via3 -11.85 $YVP
via2 -11.85 $YVP
island -11.85 $YVP
rect m3 -10.1 $cyh -9.7 [expr {$R0 + 0.4}]
via2 -9.9 [expr {$R0 + 0.24}]
via1 -9.9 [expr {$R0 + 0.24}]

# BAND DECODE
# The kit cells sit flipped above the vdd rail, so VPWR lies on the rail and
# VGND is strapped to the upper vss rail.
set dx [expr {$XD - 0.5}]
set yc [expr {$R0 + 2.96}]
foreach {cell x} {sky130_fd_sc_hd__or2_1 0.5 sky130_fd_sc_hd__buf_1 2.8 sky130_fd_sc_hd__and2b_1 4.18} {
    box values 0 0 0 0
    getcell $cell v child 0 0 parent [f [expr {$x + $dx}]]um [f $yc]um
}
rect m1 [expr {$dx + 0.5}] [expr {$R0 + 2.72}] [expr {$dx + 6.94}] [expr {$T0 + 0.2}]
set ylow [expr {$R0 + 1.77}]
set yhigh [expr {$R0 + 1.09}]
foreach {x y} [list 0.73 $ylow 1.65 $ylow 2.57 $yhigh 3.03 $ylow 3.94 $yhigh 4.41 $ylow 5.79 $yhigh 6.71 $yhigh] {
    mcon [expr {$x + $dx}] $y
    via1 [expr {$x + $dx}] $y
}
# band0 on metal2
foreach x {1.65 4.41} {
    rect m2 [expr {$x + $dx - 0.15}] $ylow [expr {$x + $dx + 0.15}] [expr {$R0 + 2.6}]
}
rect m2 [expr {$dx + 1.5}] [expr {$R0 + 2.45}] [expr {$dx + 4.56}] [expr {$R0 + 2.75}]
tag band0 metal2 [expr {$dx + 3.0}] [expr {$R0 + 2.6}]
# band1 on metal3
foreach {x y} [list 0.73 $ylow 3.03 $ylow 5.79 $yhigh] {
    via2 [expr {$x + $dx}] $y
    rect m3 [expr {$x + $dx - 0.2}] $y [expr {$x + $dx + 0.2}] [expr {$R0 + 3.5}]
}
rect m3 [expr {$dx + 0.53}] [expr {$R0 + 3.1}] [expr {$dx + 5.99}] [expr {$R0 + 3.5}]
tag band1 metal3 [expr {$dx + 2.0}] [expr {$R0 + 3.3}]
# g1 g2 g3 down to their buses
foreach {x y yb} [list 2.57 $YG1 $YB1 3.94 $YG2 $YB2 6.71 $YG3 $YB3] {
    set x [expr {$x + $dx}]
    via2 $x $yhigh
    rect m3 [expr {$x - 0.2}] [expr {min($y, $yb)}] [expr {$x + 0.2}] $yhigh
    via2 $x $y
    via2 $x $yb
}

# TAP BUFFER
set xt [expr {($TAP - 1) * $SW + $XT + 0.285}]
set tp [dev pfet_01v8 0.84 0.15 t $xt [expr {$R0 + 1.69}]]
set tn [dev nfet_01v8 0.42 0.15 b $xt [expr {$R0 + 3.0}]]
rect nwell [expr {$xt - 1.4}] [expr {$R0 + 1.0}] [expr {$xt + 1.6}] [expr {$R0 + 2.0}]
rect m1 [lindex $tp 0] [expr {$R0 + 0.3}] [lindex $tp 1] [lindex $tp 5]
rect m1 [lindex $tn 0] [lindex $tn 4] [lindex $tn 1] [expr {$T0 + 0.2}]
rect m1 [expr {$xt - $PAD_X}] [expr {[lindex $tp 7] - $PAD_Y}] [expr {$xt + $PAD_X}] [expr {[lindex $tn 7] + $PAD_Y}]
rect m1 [lindex $tp 2] [lindex $tp 4] [expr {$xt + 0.775}] [expr {[lindex $tp 4] + 0.3}]
rect m1 [lindex $tn 2] [expr {[lindex $tn 5] - 0.3}] [expr {$xt + 0.775}] [lindex $tn 5]
rect m1 [expr {$xt + 0.525}] [lindex $tp 4] [expr {$xt + 0.775}] [lindex $tn 5]
tag tap metal1 [expr {$xt + 0.65}] [expr {$R0 + 2.2}]
# tap inverter output (tapn) up to the buffer on metal3
set y [expr {$PB + 0.235}]
rect m2 [expr {$xt - 0.2}] [expr {$y - 0.2}] [expr {$xt + 0.2}] [expr {$y + 0.2}]
via2 $xt $y
rect m3 [expr {$xt - 0.2}] [expr {$y - 0.2}] [expr {$xt + 0.2}] [expr {$R0 + 2.57}]
via2 $xt [expr {$R0 + 2.37}]
via1 $xt [expr {$R0 + 2.37}]

# OUTPUT BUFFER
set x1 [expr {$XL + $XI}]
set x2 [expr {$x1 + 1.6}]
lassign [inverter $x1 0.6 1.2] o1n o1p
lassign [inverter $x2 1.0 2.0] o2n o2p
foreach d [list $o1n $o2n] {to_vss $d}
foreach d [list $o1p $o2p] {to_vdd $d}
drains $x1
drains $x2
rect m1 [expr {$x1 + 0.7}] [expr {$YM - 0.1}] [expr {$x2 - $PAD_X}] [expr {$YM + 0.1}]
tag out metal1 [expr {$x2 + 0.825}] $YM

# upper vss rail down to the main one, past the end of the buses
set xv [expr {$x2 + 1.6}]
via1 $xv [expr {$V0 + 0.34}]
via1 $xv [expr {$T0 + 0.24}]
rect m2 [expr {$xv - 0.15}] [expr {$V0 + 0.34}] [expr {$xv + 0.15}] [expr {$T0 + 0.24}]
# lower vss rail up to the main one, across the switch buses
rect m1 [expr {$xv + 0.8}] $VL [expr {$xv + 1.1}] [expr {$V0 + 0.2}]

# SUPPLY LABELS
tag vdd metal1 [expr {$XE - 1.0}] [expr {$R0 + 0.24}]
tag vss metal1 [expr {$XE - 1.0}] [expr {$V0 + 0.24}]

# OUTPUT
file mkdir build/layout
gds write build/layout/vcdl.gds
quit -noprompt
