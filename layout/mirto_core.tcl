# mirto_core: the VCO core (xschem/mirto_core.sch), drawn with the kit's Magic device generators.
# Run from build/layout (make layout). Units um; the axis x = 0 is the p/n axis (p left, n right).
# Every device is a kit PCell (gate bar on top, S/D strips on Metal2); wiring is plain paint.
units microns
snap internal
load mirto_core -silent
set TOP mirto_core

proc s {v} { return [expr {round($v * 200.0) / 200.0}] }
proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [s $x1]um [s $y1]um [s $x2]um [s $y2]um
    paint $layer
}
# A via between two metals, with its metals 0.06 around (TopVia1/2 get the larger kit enclosures).
proc V {via x1 y1 x2 y2} {
    array set m {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5} via5 {m5 m6} via6 {m6 m7}}
    set e [dict get {via1 0.06 via2 0.06 via3 0.06 via4 0.06 via5 0.4 via6 0.5} $via]
    foreach layer $m($via) { R $layer [expr $x1-$e] [expr $y1-$e] [expr $x2+$e] [expr $y2+$e] }
    R $via $x1 $y1 $x2 $y2
}
# A via stack centred on (x, y) from metal a to metal b (1 = Metal1 ... 7 = TopMetal2).
proc stack {x y a b} {
    for {set k $a} {$k < $b} {incr k} {
        set h [dict get {1 0.2 2 0.2 3 0.4 4 0.4 5 0.6 6 1.1} $k]
        V via$k [expr $x-$h] [expr $y-$h] [expr $x+$h] [expr $y+$h]
    }
}

# Place a generated cell with its own origin at (cx, cy); orient N, CW (90 deg clockwise) or CWU (then mirrored in y).
proc place {name cx cy {orient N}} {
    global TOP
    set cd [instance list celldef $name]
    load $cd; select top cell; lassign [box values] xl yl xh yh; load $TOP
    select cell $name
    switch $orient {
        N   { set ox $xl; set oy $yl }
        CW  { clockwise 90; set ox $yl; set oy [expr -$xh] }
        CWU { clockwise 90; upsidedown; set ox $yl; set oy $xl }
    }
    move to [s [expr $cx + $ox]]um [s [expr $cy + $oy]]um
}

# A MOSFET of the kit: w per finger, nf fingers, gate contacts on top only; (cx, cy) its origin.
# CUT: the S/D strips' Via1 and Metal2 cover only the lower 30% of each finger (Metal1 stays full
# length): full-length Metal2 strips put ~100 fF between t1 and t2 across the band switch alone.
set CUT {viasrc +30 viadrn +30}
proc fet {name kind w l nf cx cy args} {
    global G
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$kind $name w $w l $l nf $nf topc 1 botc 0 conn_gates 1 guard 0 {*}$args
    place $name $cx $cy
    set G($name) [list $w $l $nf $cx $cy]
}
proc sx {name i} {
    global G; lassign $G($name) w l nf cx cy
    return [expr {$cx + ($i - $nf / 2.0) * ($l + 0.38)}]
}
# Levels under a device (its diffusion's bottom yb): 1 and 2 are net buses, 3 the tap bus.
proc levy {name lev} {
    global G; lassign $G($name) w l nf cx cy
    set yb [expr {$cy - $w / 2.0 - 0.095}]
    return [expr {$yb - [lindex {0 1.0 1.9 2.9} $lev]}]
}
# Strip i of a device down to bus level lev (Metal2), with its Via2 onto the Metal3 bus.
proc drop {name i lev} {
    global G; lassign $G($name) w l nf cx cy
    set x [sx $name $i]; set yc [levy $name $lev]
    R m2 [expr $x-0.1] [expr $yc-0.35] [expr $x+0.1] [expr $cy-$w/2.0+1.0]
    R via2 [expr $x-0.1] [expr $yc-0.15] [expr $x+0.1] [expr $yc+0.15]
}
proc drops {name parity lev} {
    global G; lassign $G($name) w l nf cx cy
    for {set i $parity} {$i <= $nf} {incr i 2} { drop $name $i $lev }
}
# A Metal3 bus at a level of a device, from x1 to x2.
proc bus {name lev x1 x2} {
    set y [levy $name $lev]
    R m3 $x1 [expr $y-0.25] $x2 [expr $y+0.25]
}
# The gate bar up to gate bus g (1 or 2) above the device, at x (default its centre); returns the bus y.
proc gup {name g {x ""}} {
    global G; lassign $G($name) w l nf cx cy
    if {$x eq ""} { set x $cx }
    set yt [expr {$cy + $w / 2.0 + 0.125}]
    set yg [expr {$yt + 0.8 * $g}]
    if {$g == 0} { return $yt }
    set h [expr {($l + 0.38) / 2.0 + 0.16}]           ;# wide enough to swallow the bar's contact bumps
    R m2 [expr $x-$h] $yt [expr $x+$h] [expr $yg+0.35]
    R via2 [expr $x-0.1] [expr $yg-0.15] [expr $x+0.1] [expr $yg+0.15]
    return $yg
}
proc gy {name g} {
    global G; lassign $G($name) w l nf cx cy
    return [expr {$cy + $w / 2.0 + 0.125 + 0.8 * $g}]
}
proc gbus {name g x1 x2} {
    global G; lassign $G($name) w l nf cx cy
    set yg [expr {$cy + $w / 2.0 + 0.125 + 0.8 * $g}]
    R m3 $x1 [expr $yg-0.25] $x2 [expr $yg+0.25]
}
# A substrate (p) or well (n) tap bus: diffusion, contacts, Metal1-3 joined by Via1/Via2 all along.
proc tapbus {type x1 x2 yc} {
    set d [dict get {p psd n nsd} $type]; set c [dict get {p psc n nsc} $type]
    R $d $x1 [expr $yc-0.5] $x2 [expr $yc+0.5]
    R $c [expr $x1+0.12] [expr $yc-0.12] [expr $x2-0.12] [expr $yc+0.12]
    R m1 $x1 [expr $yc-0.4] $x2 [expr $yc+0.4]
    R via1 [expr $x1+0.2] [expr $yc-0.3] [expr $x2-0.2] [expr $yc+0.3]
    R m2 $x1 [expr $yc-0.4] $x2 [expr $yc+0.4]
    R via2 [expr $x1+0.2] [expr $yc-0.3] [expr $x2-0.2] [expr $yc+0.3]
    R m3 $x1 [expr $yc-0.4] $x2 [expr $yc+0.4]
}
# A port label on a metal, in the top cell.
proc pin {name layer x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    box [s $x1]um [s $y1]um [s $x2]um [s $y2]um
    label $name center $layer
}

# ---- Band switch MBS (bottom row), centred on the axis between the t1 (left) and t2 (right) pads.
fet MBS sg13_lv_nmos 10 0.13 70 0 9.095 {*}$CUT  ;# 70 x 10u: the inner-turn short, Ron ~1 ohm
drops MBS 0 1; drops MBS 1 2                     ;# even strips t1, odd strips t2
bus MBS 1 -24.2 18.0                             ;# t1 bus runs left to its pad
bus MBS 2 -18.0 24.2                             ;# t2 bus runs right to its pad
tapbus p -18.4 18.4 [levy MBS 3]                 ;# substrate ties under MBS (LU.b: all N+ within 13 um)
gup MBS 0; pin bsg m2 -0.4 14.2 0.4 15.0         ;# gate bar labelled bsg
foreach {x y} {-22.8 3.0 22.8 2.1} { stack $x $y 3 7 }
pin t1 m7 -34.0 0.0 -21.5 11.0                   ;# t1: TopMetal2 pad for the coil's inner-turn tap
pin t2 m7 21.5 0.0 34.0 11.0

# ---- Cross-coupled pair: common-centroid quad A B B A (A = M1, B = M2), a dummy at each end.
set yq 21.595                                    ;# diffusion from 19.0 to 24.0
fet M1a sg13_lv_nmos 5 0.13 12 -10.8 $yq {*}$CUT         ;# M1, first half (D p, G n)
fet M2a sg13_lv_nmos 5 0.13 12 -3.6 $yq {*}$CUT          ;# M2, first half (D n, G p)
fet M2b sg13_lv_nmos 5 0.13 12 3.6 $yq {*}$CUT           ;# M2, second half
fet M1b sg13_lv_nmos 5 0.13 12 10.8 $yq {*}$CUT          ;# M1, second half: centroids of M1 and M2 coincide
fet DL sg13_lv_nmos 5 0.13 2 -15.42 $yq {*}$CUT          ;# end dummies keep the outer halves' surroundings equal
fet DR sg13_lv_nmos 5 0.13 2 15.42 $yq {*}$CUT
foreach d {M1a M2a M2b M1b DL DR} { drops $d 0 3 }   ;# even strips: sources on the tap bus (vss)
foreach d {DL DR} { drop $d 1 3 }                ;# dummies: drains to vss as well
foreach d {M1a M1b} { drops $d 1 1 }             ;# M1 drains: p bus
foreach d {M2a M2b} { drops $d 1 2 }             ;# M2 drains: n bus
tapbus p -17.0 17.0 [levy M1a 3]                 ;# substrate ties under the quad, with the sources
pin vss m3 -1.0 [expr [levy M1a 3]-0.4] 1.0 [expr [levy M1a 3]+0.4]
bus M1a 1 -18.6 14.1                             ;# p drain bus
bus M2a 2 -6.9 18.6                              ;# n drain bus
gup M2a 1; gup M2b 1; gbus M2a 1 -18.6 3.75      ;# p gate bus (M2's gates)
gup M1a 2; gup M1b 2; gbus M1a 2 -10.95 18.6     ;# n gate bus (M1's gates)
foreach {d sgn} {DL -1 DR 1} {                   ;# dummy gates tied down to the tap bus in Metal1
    R m1 [expr $sgn*15.8] [expr $yq+2.52] [expr $sgn*16.9] [expr $yq+2.73]
    R m1 [expr $sgn*16.6] [expr [levy DL 3]] [expr $sgn*16.9] [expr $yq+2.73]
}
set yg1 [expr $yq+2.625+0.8]; set yg2 [expr $yq+2.625+1.6]
foreach {sgn yd yg} [list -1 [levy M1a 1] $yg1 1 [levy M1a 2] $yg2] {   ;# p (left) and n (right) risers
    set x [expr $sgn*18.0]
    R m4 [expr $x-0.6] [expr $yd-0.25] [expr $x+0.6] [expr $yg+0.25]
    V via3 [expr $x-0.4] [expr $yd-0.15] [expr $x+0.4] [expr $yd+0.15]
    V via3 [expr $x-0.4] [expr $yg-0.15] [expr $x+0.4] [expr $yg+0.15]
    stack $x [expr ($yd+$yg)/2.0] 4 6                ;# up to the TopMetal1 spine
}

# ---- Varactors: each straddles the axis, its p gate facing the p spine and its n gate the n spine.
box 0um 0um 0um 0um
magic::gencell sg13g2::SVaricap CV1 w 9.74 l 0.8 nx 10
place CV1 0 38.95 CW                             ;# well contact on top
box 0um 0um 0um 0um
magic::gencell sg13g2::SVaricap CV2 w 9.74 l 0.8 nx 10
place CV2 0 63.16 CWU                            ;# mirrored: well contacts of CV1 and CV2 face each other
R nwell -5.385 49.9 5.385 52.2                   ;# one vtune well (their buried layers 2 um apart)
pin vtune m1 -0.43 49.5 0.43 52.6
foreach y {38.95 63.16} {
    foreach sgn {-1 1} {
        R m1 [expr $sgn*5.2] [expr $y-0.4] [expr $sgn*11.9] [expr $y+0.4]   ;# gate bar out to the spine
        stack [expr $sgn*11.5] $y 1 6
    }
}

# ---- Trim bank: unit cap_cmim (4.32u) columns under the spines, switches on the axis, rppd outside.
set yB 75.0
array set Lk {0 0 1 9 2 18 3 30}                  ;# switch k: diffusion bottom at yB + 3.3 + Lk
array set Nk {0 4 1 8 2 16 3 32}
foreach k {0 1 2 3} {
    set yc [expr $yB + 3.3 + $Lk($k) + 2.095]
    fet MS$k sg13_lv_nmos 4 0.13 $Nk($k) 0 $yc {*}$CUT       ;# bank switch k, on the axis between its two caps
    drops MS$k 0 1; drops MS$k 1 2                    ;# even strips a_k (left), odd strips b_k (right)
    set hw [expr $Nk($k)*0.255 + 0.6]
    tapbus p [expr -$hw] $hw [levy MS$k 3]            ;# substrate ties under each switch
    gup MS$k 0; set yt [expr $yc + 2.125]
    pin sw$k m2 -0.3 $yt 0.3 [expr $yt+0.8]
}
# Cap rows: bit k's units sit at the rows covering its switch's buses; bit 0 inner column only.
set P 6.12; set xin 12.5; set xout 18.62
array set rows {0 {2.0} 1 {11.0} 2 {20.0 26.12} 3 {33.44 39.56 45.68 51.8}}
set ncap 0
foreach k {0 1 2 3} {
    set lo 1e9; set hi -1e9
    foreach r $rows($k) {
        foreach sgn {-1 1} {
            foreach xc [expr {$k == 0 ? [list $xin] : [list $xin $xout]}] {
                incr ncap
                box 0um 0um 0um 0um
                magic::gencell sg13g2::cap_cmim C$ncap w 4.32 l 4.32
                place C$ncap [expr $sgn*$xc] [expr $yB+$r]
            }
        }
        set lo [expr min($lo, $yB+$r-2.76)]; set hi [expr max($hi, $yB+$r+2.76)]
    }
    set xo [expr {$k == 0 ? $xin + 2.76 : $xout + 2.76}]
    foreach sgn {-1 1} {                              ;# one bottom plate (Metal5) a bit and a side
        R m5 [expr $sgn*($xin-2.76)] $lo [expr $sgn*$xo] $hi
    }
    # a_k and b_k: the switch buses out under the plates' inner border, then on to the resistors.
    set xr [expr 24.0 + 2.6*$k]
    set ya [levy MS$k 1]; set yb [levy MS$k 2]
    bus MS$k 1 [expr -$xr-0.3] [expr [sx MS$k $Nk($k)]+0.1]
    bus MS$k 2 [expr [sx MS$k 1]-0.1] [expr $xr+0.3]
    foreach {sgn y} [list -1 $ya 1 $yb] {
        set xv [expr $sgn*($xin-2.76+0.3)]
        V via3 [expr $xv-0.15] [expr $y-0.15] [expr $xv+0.15] [expr $y+0.15]
        V via4 [expr $xv-0.15] [expr $y-0.15] [expr $xv+0.15] [expr $y+0.15]
    }
    # bias resistors RBkA (a_k) and RBkB (b_k) to swb_k, mirrored; their lower ends at the a_k bus.
    foreach {nm sgn} {A -1 B 1} {
        box 0um 0um 0um 0um
        magic::gencell sg13g2::rppd RB$k$nm w 0.5 l 40 bar 0 guard 0
        place RB$k$nm [expr $sgn*$xr] [expr $ya+20.28]
    }
    V via2 [expr -$xr-0.1] [expr $ya-0.15] [expr -$xr+0.1] [expr $ya+0.15]
    R m2 [expr $xr-0.18] $yb [expr $xr+0.18] [expr $ya+0.2]    ;# b_k jogs up to RBkB's end
    R m2 [expr $xr-0.1] [expr $yb-0.35] [expr $xr+0.1] $ya
    V via2 [expr $xr-0.1] [expr $yb-0.15] [expr $xr+0.1] [expr $yb+0.15]
    set ys [expr $ya + 40.56]                         ;# swb_k joins both upper ends over the bank
    foreach sgn {-1 1} { V via2 [expr $sgn*$xr-0.1] [expr $ys-0.15] [expr $sgn*$xr+0.1] [expr $ys+0.15] }
    R m3 [expr -$xr-0.3] [expr $ys-0.25] [expr $xr+0.3] [expr $ys+0.25]
    pin swb$k m3 [expr -$xr-0.3] [expr $ys-0.25] [expr -$xr+0.3] [expr $ys+0.25]
}
# Fixed caps CFA (top p, bottom n) and CFB (top n, bottom p) above the bank, crossed over the axis.
set wF 8.48                                                  ;# CFA/CFB side (schematic w = l)
set hF [expr $wF/2 + 0.6]                                     ;# half the bottom plate
set yF [expr $yB + 51.8 + 2.76 + 0.8 + $hF]
box 0um 0um 0um 0um
magic::gencell sg13g2::cap_cmim CFA w $wF l $wF
place CFA -15.56 $yF
box 0um 0um 0um 0um
magic::gencell sg13g2::cap_cmim CFB w $wF l $wF
place CFB 15.56 $yF
set Y1 [expr $yF + $hF + 1.5]; set Y2 [expr $Y1 + 2.5]
V via4 -15.86 [expr $yF+$hF-0.5] -15.26 [expr $yF+$hF-0.2]          ;# CFA's bottom plate (n) ...
R m4 -16.16 [expr $yF+$hF-0.68] -14.96 [expr $Y1+0.6]
R m4 -16.16 [expr $Y1-0.6] 15.86 [expr $Y1+0.6]
stack 15.56 $Y1 4 6                                           ;# ... onto the n spine
V via4 17.7 [expr $yF+$hF-0.5] 18.3 [expr $yF+$hF-0.2]              ;# CFB's bottom plate (p) ...
R m4 17.4 [expr $yF+$hF-0.68] 18.6 [expr $Y2+0.6]
R m4 -18.6 [expr $Y2-0.6] 18.6 [expr $Y2+0.6]
stack -18.0 $Y2 4 6                                           ;# ... onto the p spine
# TopMetal1 spines: p over the left cap columns, n over the right, from the pair to the fixed caps.
set ytopS [expr $Y2 + 1.6]
pin p m6 -21.9 19.5 -9.1 $ytopS
pin n m6 9.1 19.5 21.9 $ytopS

# ---- Tail (top): row A holds the leg-2 switch MSW and its NAND, row B the tail PMOS MT1, MT2; one vdd well.
set ybA 154.0
fet MSW sg13_lv_pmos 10 0.13 100 -5.0 [expr $ybA+5.095] {*}$CUT      ;# leg-2 switch, under MT2 (d2 short)
drops MSW 1 1; drops MSW 0 2                                   ;# odd strips ct, even strips d2
bus MSW 1 -30.7 20.7; bus MSW 2 -30.7 20.7
gup MSW 1; gbus MSW 1 -5.15 22.8                               ;# sgate, over to the NAND
fet MPA sg13_lv_pmos 12 0.13 1 24.0 [expr $ybA+6.095]          ;# NAND pull-ups (sgate to vdd)
fet MPB sg13_lv_pmos 12 0.13 1 26.5 [expr $ybA+6.095]
fet MNA sg13_lv_nmos 12 0.13 1 31.0 [expr $ybA+6.095]          ;# NAND pull-downs, outside the well
fet MNB sg13_lv_nmos 12 0.13 1 33.5 [expr $ybA+6.095]
drop MPA 1 1; drop MPB 0 1; drop MNA 0 1; bus MPA 1 22.2 [expr [sx MNA 0]+0.1]   ;# sgate
drop MNA 1 2; drop MNB 0 2; bus MNA 2 [expr [sx MNA 1]-0.1] [expr [sx MNB 0]+0.1] ;# xn
drop MPA 0 3; drop MPB 1 3; drop MNB 1 3
gup MPA 1; gup MNA 1; gbus MPA 1 23.85 31.15                   ;# tail_hi
gup MPB 2; gup MNB 2; gbus MPB 2 26.35 33.65                   ;# bsw_rdy
pin tail_hi m3 29.0 [expr [gy MPA 1]-0.25] 29.6 [expr [gy MPA 1]+0.25]
pin bsw_rdy m3 29.0 [expr [gy MPB 2]-0.25] 29.6 [expr [gy MPB 2]+0.25]
set ysg [gy MSW 1]
R m4 21.9 [expr [levy MPA 1]-0.25] 22.8 [expr $ysg+0.25]        ;# sgate riser: NAND output to MSW's gate bus
V via3 22.15 [expr [levy MPA 1]-0.15] 22.55 [expr [levy MPA 1]+0.15]
V via3 22.15 [expr $ysg-0.15] 22.55 [expr $ysg+0.15]
tapbus n -31.2 27.9 [levy MSW 3]                               ;# well ties (vdd) under row A
tapbus p 29.6 35.0 [levy MNA 3]                                ;# substrate ties under the NAND pull-downs
set ybB 172.0
fet MT1 sg13_lv_pmos 10 0.5 22 -20.0 [expr $ybB+5.095] {*}$CUT  ;# tail leg 1 (ct)
fet MT2 sg13_lv_pmos 10 0.5 50 14.0 [expr $ybB+5.095] {*}$CUT   ;# tail leg 2 (d2), over MSW
drops MT1 0 3; drops MT2 0 3                                   ;# sources on the well-tie bus (vdd)
drops MT1 1 1; drops MT2 1 1
bus MT1 1 -29.8 -10.2; bus MT2 1 -8.1 36.1
tapbus n -31.2 36.6 [levy MT1 3]
pin vdd m3 -1.0 [expr [levy MT1 3]-0.4] 1.0 [expr [levy MT1 3]+0.4]
gup MT1 1; gup MT2 1; gbus MT1 1 -20.15 14.15
pin vtg m3 -3.0 [expr [gy MT1 1]-0.25] -2.0 [expr [gy MT1 1]+0.25]
R nwell -31.8 [expr [levy MSW 3]-0.8] 28.4 [expr $ybB-3.9]     ;# one well for every PMOS (vdd)
R nwell -31.8 [expr $ybB-3.9] 37.2 [expr $ybB+11.5]
# risers (Metal4): d2 from MSW to MT2, ct from MSW to MT1 and the ct pad, vdd between the tap buses
foreach x {-6.0 2.0 10.0 18.0} {
    set y1 [levy MSW 2]; set y2 [levy MT2 1]
    R m4 [expr $x-0.5] [expr $y1-0.25] [expr $x+0.5] [expr $y2+0.25]
    V via3 [expr $x-0.3] [expr $y1-0.15] [expr $x+0.3] [expr $y1+0.15]
    V via3 [expr $x-0.3] [expr $y2-0.15] [expr $x+0.3] [expr $y2+0.15]
}
set ypad [expr $ybB+16.0]
foreach x {-26.0 -18.0 -12.0} {
    set y1 [levy MSW 1]; set y2 [levy MT1 1]
    R m4 [expr $x-0.5] [expr $y1-0.25] [expr $x+0.5] [expr $ypad]
    V via3 [expr $x-0.3] [expr $y1-0.15] [expr $x+0.3] [expr $y1+0.15]
    V via3 [expr $x-0.3] [expr $y2-0.15] [expr $x+0.3] [expr $y2+0.15]
}
R m4 -26.5 [expr $ypad-1.0] -11.5 [expr $ypad+1.0]
stack -18.0 $ypad 4 7
pin ct m7 -30.0 [expr $ypad-1.5] -6.0 [expr $ypad+8.0]          ;# ct: TopMetal2 pad for the coil's centre tap
foreach x {-22.0 6.0 26.0} {
    set y1 [levy MSW 3]; set y2 [levy MT1 3]
    R m4 [expr $x-0.5] [expr $y1-0.3] [expr $x+0.5] [expr $y2+0.3]
    V via3 [expr $x-0.3] [expr $y1-0.2] [expr $x+0.3] [expr $y1+0.2]
    V via3 [expr $x-0.3] [expr $y2-0.2] [expr $x+0.3] [expr $y2+0.2]
}

select top cell
save mirto_core
writeall force
gds write mirto_core_magic.gds
quit -noprompt
