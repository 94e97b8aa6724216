# dtc_array: slot-tune's 5-bit switched capacitor array (31 CTC units, cells/dtc_array.spice) drawn in Magic.
# One unit cell (cells/dtc_unit.spice) from the kit's device generators, tiled with a ring of dummy units
# and the bits placed point-symmetrically about the array's centre.
#
# From the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dtc_array.tcl
# writes build/layout/dtc_array.gds; DTC_TOP=dtc_unit writes the unit cell alone (build/layout/dtc_unit.gds).
#
# Unit, bottom to top: an 8-track met2 channel; the p-well (two stacked nfet_01v8 sharing one guard ring) in
# its deep n-well, with the res_high_po bank to its right; C_TP above the well; the four MIMs in a row over
# both (met3/met4). Every unit is the same cell, so its RF and VSS straps and its wiring are the same length.
# Array: rows of units, each row over a channel of met2 bit lines (VDD VSS G4..G0 CH4..CH0) and a met3 VSS
# line, with met1 spines (and a met3 VSS spine) on the left; each active row has a met4 RF line along its top,
# fed straight from each unit's C_top contact and spanning only the active units, joined by one met5 spine.

# ---------------- sizes, from cells/dtc_unit.spice ----------------
set nf 15          ;# fingers of each nfet_01v8 (W = 60 um)
set wf 4.0         ;# finger width (um)
set lg 0.17        ;# gate length (um); the generator keeps a 0.48 um finger pitch up to L = 0.17
set cw 8.794       ;# MIM side (um): 160 fF each
# bias resistors, in bank order: name, length (um, W = 0.35), net at its first column, net at its last
set resistors {
    RG1 100 G1 G
    RG2 100 G  G2
    RW  30  PW VSS
    RCM 100 M  CH
    RCB 25  CH B
    RCT 50  CH T
    RDNW 100 DNW VDD
}
# bits of the 4 x 8 inner positions, bottom row first; D is a dummy. Each bit's units are point-symmetric
# about the array's centre (row r, column c <-> row 3-r, column 7-c; bit 0 pairs with the inner dummy), so a
# linear gradient of MIM or oxide thickness moves every bit by the same fraction. A ring of dummy units
# (RF, G, CH on VSS) gives every active unit the same neighbours.
set bitmap {
    {4 3 4 2 3 4 3 4}
    {4 2 4 1 D 4 3 4}
    {4 3 4 0 1 4 2 4}
    {4 3 4 3 2 4 3 4}
}

# ---------------- helpers (all coordinates in um, snapped to the 5 nm grid) ----------------
proc u {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc r {layer x1 y1 x2 y2} {
    box [u $x1]um [u $y1]um [u $x2]um [u $y2]um
    paint $layer
}
# vias are painted last in each cell, over the metals already there
set ::vias {}
proc v1 {x y} { lappend ::vias [list via1 $x $y] }
proc v2 {x y} { lappend ::vias [list via2 $x $y] }
proc v3 {x y} { lappend ::vias [list via3 $x $y] }
proc flush_vias {} {
    foreach v $::vias {
        lassign $v t x y
        switch $t {
            via1 { r metal1 [expr $x-0.13] [expr $y-0.16] [expr $x+0.13] [expr $y+0.16]
                   r metal2 [expr $x-0.16] [expr $y-0.13] [expr $x+0.16] [expr $y+0.13]
                   r via1 [expr $x-0.13] [expr $y-0.13] [expr $x+0.13] [expr $y+0.13] }
            via2 { r metal2 [expr $x-0.2] [expr $y-0.2] [expr $x+0.2] [expr $y+0.2]
                   r metal3 [expr $x-0.25] [expr $y-0.25] [expr $x+0.25] [expr $y+0.25]
                   r via2 [expr $x-0.14] [expr $y-0.14] [expr $x+0.14] [expr $y+0.14] }
            via3 { r metal3 [expr $x-0.25] [expr $y-0.25] [expr $x+0.25] [expr $y+0.25]
                   r metal4 [expr $x-0.25] [expr $y-0.25] [expr $x+0.25] [expr $y+0.25]
                   r via3 [expr $x-0.16] [expr $y-0.16] [expr $x+0.16] [expr $y+0.16] }
        }
    }
    set ::vias {}
}
# one generated device, its own origin placed at (x, y)
proc place {gen inst x y args} {
    box 0 0 0 0
    magic::gencell sky130::$gen $inst {*}$args
    set cn [instance list celldef $inst]
    select cell $inst
    delete
    getcell $cn child 0 0 parent [u $x]um [u $y]um
    identify $inst
    select clear
}

# ---------------- the unit cell ----------------
proc draw_unit {} {
    global nf wf lg cw resistors
    load dtc_unit
    set hx [expr {$nf / 2.0 * 0.48 + 0.78}]   ;# device half width, guard ring included
    set hy [expr {$wf / 2.0 + 0.995}]         ;# device half height
    # tracks of the unit's channel (met2, 0.4 um), top to bottom
    set trk [dict create M 6.8 G1 6.0 G2 5.2 PW 4.4 T 3.6 B 2.8 CH 2.0 DNW 1.2]
    set yb [expr {[dict get $trk M] + 1.0}]   ;# the resistors' bottom heads
    set dx0 0.81                              ;# deep n-well's left edge (its ring reaches 0.41)
    set xa [expr {$dx0 + 1.53 + $hx}]         ;# XM1 centre
    set ya [expr {[dict get $trk M] + 0.6 + 1.93 + $hy}]
    set xb [expr {$xa + 2 * $hx - 0.42}]      ;# XM2 centre: the two guard rings overlap exactly
    set yd [expr {$wf / 4.0}]                 ;# drain straps at +yd, source straps at -yd
    set ::unit [dict create]

    # ---- switch stack: XM1 (drain T, source M) and XM2 (drain M, source B), body PW ----
    place sky130_fd_pr__nfet_01v8 XM1 $xa $ya w $wf l $lg nf $nf guard 1
    place sky130_fd_pr__nfet_01v8 XM2 $xb $ya w $wf l $lg nf $nf guard 1
    foreach {xc side} [list $xa -1 $xb 1] {
        set s0 [expr {$xc - $nf / 2.0 * 0.48}]
        # gate pads alternate: even fingers below, odd above; join each row with met1 and both rows at the side
        set gy [expr {$wf / 2.0 + 0.16}]
        set xs [expr {$side < 0 ? $xc - $hx - 0.54 : $xc + $hx + 0.24}]
        # pad centres: finger j at s0 + 0.48 j + 0.24; odd fingers above, even below
        set jt [expr {$nf % 2 ? $nf - 2 : $nf - 1}] ; set jb [expr {$nf % 2 ? $nf - 1 : $nf - 2}]
        if {$side < 0} {
            r metal1 $xs [expr $ya+$gy] [expr $s0+0.48*$jt+0.385] [expr $ya+$gy+0.23]
            r metal1 $xs [expr $ya-$gy-0.23] [expr $s0+0.48*$jb+0.385] [expr $ya-$gy]
        } else {
            r metal1 [expr $s0+0.48+0.095] [expr $ya+$gy] [expr $xs+0.3] [expr $ya+$gy+0.23]
            r metal1 [expr $s0+0.095] [expr $ya-$gy-0.23] [expr $xs+0.3] [expr $ya-$gy]
        }
        dict set ::unit gs$side $xs
        # source/drain strips: via1 on odd strips at +yd, on even strips at -yd
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$s0 + 0.48 * $k}]
            if {$k % 2} { v1 $x [expr $ya+$yd] } else { v1 $x [expr $ya-$yd] }
        }
        dict set ::unit s0$side $s0
    }
    set s1 [dict get $::unit s0-1] ; set s2 [dict get $::unit s01]
    # the M jog sits midway between XM1's last strip and XM2's first
    set xj [expr {($s1 + $nf * 0.48 + $s2) / 2.0 - 0.27}]
    set ko [expr {$nf % 2 ? $nf : $nf - 1}] ; set ke [expr {$nf % 2 ? $nf - 1 : $nf}]
    # T: XM1 drains (odd strips)
    r metal2 [expr $s1+0.48-0.13] [expr $ya+$yd-0.26] [expr $s1+$ko*0.48+0.13] [expr $ya+$yd+0.26]
    # M: XM1 sources (even strips), the jog, XM2 drains, and the drop to the M track
    r metal2 [expr $s1-0.13] [expr $ya-$yd-0.26] [expr $xj+0.54] [expr $ya-$yd+0.26]
    r metal2 $xj [dict get $trk M] [expr $xj+0.54] [expr $ya+$yd+0.26]
    r metal2 $xj [expr $ya+$yd-0.26] [expr $s2+$ko*0.48+0.13] [expr $ya+$yd+0.26]
    # B: XM2 sources
    r metal2 [expr $s2-0.13] [expr $ya-$yd-0.26] [expr $s2+$ke*0.48+0.13] [expr $ya-$yd+0.26]
    # gate straps down to their tracks
    set g1 [dict get $::unit gs-1] ; set g2 [dict get $::unit gs1]
    r metal1 $g1 [expr [dict get $trk G1]-0.2] [expr $g1+0.3] [expr $ya+$wf/2.0+0.39]
    v1 [expr $g1+0.15] [dict get $trk G1]
    r metal1 $g2 [expr [dict get $trk G2]-0.2] [expr $g2+0.3] [expr $ya+$wf/2.0+0.39]
    v1 [expr $g2+0.15] [dict get $trk G2]
    # PW: an mcon on XM1's lower guard ring, met1 down to the PW track
    set xp [expr {$xa - 1.5}] ; set yp [expr {$ya - $hy + 0.21}]
    r locali [expr $xp-0.2] [expr $yp-0.085] [expr $xp+0.2] [expr $yp+0.085]
    r metal1 [expr $xp-0.2] [expr $yp-0.145] [expr $xp+0.2] [expr $yp+0.145]
    r mcon [expr $xp-0.085] [expr $yp-0.085] [expr $xp+0.085] [expr $yp+0.085]
    r metal1 [expr $xp-0.15] [expr [dict get $trk PW]-0.2] [expr $xp+0.15] $yp
    v1 $xp [dict get $trk PW]
    # T and B: via stacks on the straps, met3 down to the tracks, met4 up to the MIM top plates
    set xt [expr {$s1 + 0.96 * int($nf / 4)}] ; set xbb [expr {$s2 + 0.96 * int($nf / 4) - 0.48}]
    foreach {x y net} [list $xt [expr $ya+$yd] T $xbb [expr $ya-$yd] B] {
        v2 $x $y ; v3 $x $y
        r metal3 [expr $x-0.2] [expr [dict get $trk $net]-0.2] [expr $x+0.2] $y
        v2 $x [dict get $trk $net]
        r metal4 [expr $x-0.25] [expr $y-0.2] [expr $x+0.25] [expr $yb+20.0]
        dict set ::unit x$net $x
    }

    # ---- deep n-well with its n-tap ring on VDD ----
    set dx1 [expr {$xb + $hx + 1.53}]
    set dy0 [expr {$ya - $hy - 1.53}] ; set dy1 [expr {$ya + $hy + 1.53}]
    box [u $dx0]um [u $dy0]um [u $dx1]um [u $dy1]um
    sky130::deep_nwell_draw
    # the generator leaves the ring's tap on li: mcons and met1 on its left side, met1 down to the DNW track
    r mcon [expr $dx0-0.115] [expr $dy0+0.5] [expr $dx0+0.055] [expr $dy1-0.5]
    r metal1 [expr $dx0-0.175] [expr $dy0+0.44] [expr $dx0+0.115] [expr $dy1-0.44]
    r metal1 [expr $dx0-0.175] [expr [dict get $trk DNW]-0.2] [expr $dx0+0.115] [expr $dy0+0.5]
    v1 [expr $dx0-0.03] [dict get $trk DNW]

    # ---- p-well bootstrap C_TP: top plate PW, bottom plate T (its met4 bottom contact on T's met4) ----
    set yp2 [expr {$ya + $hy - 0.21}] ; set xp2 [expr {$xt - 2.74}]
    r locali [expr $xp2-0.2] [expr $yp2-0.085] [expr $xp2+0.2] [expr $yp2+0.085]
    r metal1 [expr $xp2-0.2] [expr $yp2-0.16] [expr $xp2+0.2] [expr $yp2+0.16]
    r mcon [expr $xp2-0.085] [expr $yp2-0.085] [expr $xp2+0.085] [expr $yp2+0.085]
    v1 $xp2 $yp2 ; v2 $xp2 $yp2 ; v3 $xp2 $yp2
    set xcp [expr {$xt - 2.175}] ; set ycp [expr {$dy1 + 0.4 + 4.7}]
    place sky130_fd_pr__cap_mim_m3_1 XCTP $xcp $ycp w 3.01 l 3.01
    r metal4 [expr $xp2-0.25] [expr $yp2-0.2] [expr $xp2+0.25] $ycp

    # ---- bias resistors: res_high_po W = 0.35 in 1.27 um columns, bottom heads aligned at y = 7 ----
    set xr0 [expr {$dx1 + 0.4 + 1.5}] ; set pitch 1.27
    set col 0 ; set ends {}
    foreach {name len na nb} $resistors {
        # an even number of series segments of at most 25 um: both ends land at the bank's bottom, over the channel
        set nseg [expr {2 * int(ceil($len / 50.0))}]
        set ls [expr {$len / double($nseg)}]
        set yc [expr {$yb + 2.05 + $ls / 2.0}]
        for {set i 0} {$i < $nseg} {incr i} {
            set x [expr {$xr0 + $pitch * ($col + $i)}]
            place sky130_fd_pr__res_high_po_0p35 ${name}_$i $x $yc w 0.35 l $ls guard 0
            if {$i < $nseg - 1} {
                # series jumpers: top after even segments, bottom after odd ones
                if {$i % 2 == 0} {
                    set yj [expr {$yc + $ls / 2.0 + 1.75}]
                } else {
                    set yj [expr {$yb}]
                }
                r metal1 [expr $x-0.125] $yj [expr $x+$pitch+0.125] [expr $yj+0.3]
            }
        }
        lappend ends [list $na [expr {$xr0 + $pitch * $col}]]
        lappend ends [list $nb [expr {$xr0 + $pitch * ($col + $nseg - 1)}]]
        incr col $nseg
    }
    set xrl [expr {$xr0 + $pitch * ($col - 1)}]
    # resistor ends: met1 down to their tracks; G straight down to the unit's edge, VSS to its tap and stub
    set xmin [dict create M $xj G1 $g1 G2 $g2 PW [expr $xp-0.2] T [expr $xt-0.2] B [expr $xbb-0.2] DNW [expr $dx0-0.23]]
    set xmax [dict create]
    set gx {}
    foreach e $ends {
        lassign $e net x
        switch $net {
            G { lappend gx $x }
            VDD {
                r metal1 [expr $x-0.15] 0 [expr $x+0.15] [expr $yb+0.3]
                dict set ::unit xVDD $x
            }
            VSS {
                set yv [expr {[dict get $trk M] + 0.6}]
                r metal1 [expr $x-0.15] 0.3 [expr $x+0.15] [expr $yb+0.3]
                v1 $x $yv ; v2 $x $yv
                r metal3 [expr $x-0.3] 0 [expr $x+0.3] [expr $yb+20.0]
                # substrate tap
                r psd [expr $x-0.25] 0.2 [expr $x+0.25] 0.7
                r locali [expr $x-0.085] 0.285 [expr $x+0.085] 0.615
                r metal1 [expr $x-0.15] 0.3 [expr $x+0.15] 0.6
                r psc [expr $x-0.085] 0.365 [expr $x+0.085] 0.535
                r mcon [expr $x-0.085] 0.365 [expr $x+0.085] 0.535
                dict set ::unit xVSS $x
            }
            default {
                set y [dict get $trk $net]
                r metal1 [expr $x-0.15] [expr $y-0.2] [expr $x+0.15] [expr $yb+0.3]
                v1 $x $y
                if {![dict exists $xmin $net] || $x - 0.2 < [dict get $xmin $net]} { dict set xmin $net [expr $x-0.2] }
                if {![dict exists $xmax $net] || $x + 0.2 > [dict get $xmax $net]} { dict set xmax $net [expr $x+0.2] }
                if {$net eq "CH" && ![dict exists $::unit xCH]} {
                    r metal1 [expr $x-0.15] 0 [expr $x+0.15] $y
                    dict set ::unit xCH $x
                }
            }
        }
    }
    dict for {net y} $trk {
        r metal2 [dict get $xmin $net] [expr $y-0.2] [dict get $xmax $net] [expr $y+0.2]
    }
    # G: the two gate resistors' ends side by side, joined and dropped to the unit's edge
    set x0 [lindex $gx 0] ; set x1 [lindex $gx 1]
    r metal1 [expr $x0-0.125] $yb [expr $x1+0.125] [expr $yb+0.3]
    set xg [expr {($x0 + $x1) / 2.0}]
    r metal1 [expr $xg-0.15] 0 [expr $xg+0.15] [expr $yb+0.3]
    dict set ::unit xG $xg

    # ---- MIMs: C_top (top plate T, bottom RF) and C_bot = 3 units (top B, bottom VSS) ----
    set yc [expr {$yb + 23.5}]
    set hc [expr {($cw + 1.856) / 2.0}]        ;# generated cell's half width (met3 bottom plate)
    set vc [expr {($cw + 0.396) / 2.0}]        ;# and half height
    set xct [expr {0.4 + $hc}]
    place sky130_fd_pr__cap_mim_m3_1 XCT $xct $yc w $cw l $cw
    set xcb [expr {$xct + $hc + 1.2 + 3 * $hc + 1.2}]
    place sky130_fd_pr__cap_mim_m3_1 XCB $xcb $yc w $cw l $cw nx 3
    set pc [expr {2 * $hc + 1.2}]
    # join the three bottom plates (met3), and the three top plates (met4) below the row, where B arrives
    r metal3 [expr $xcb-$pc-$hc] [expr $yc-$vc+0.3] [expr $xcb+$pc+$hc] [expr $yc+$vc-0.3]
    set ybr [expr {$yc - $vc - 1.1}]
    foreach i {-1 0 1} {
        set x [expr {$xcb + $i * $pc - 0.73}]
        r metal4 [expr $x-0.5] $ybr [expr $x+0.5] [expr $yc-$cw/2.0+0.5]
    }
    r metal4 [expr $xcb-$pc-1.23] $ybr [expr $xcb+$pc-0.23] [expr $ybr+0.6]
    # RF: C_top's own met4 bottom-plate contact, carried up to the unit's top edge, where the row's RF line
    # runs; so RF gets no strap over the switches and the shortest reach to the line
    set hu [expr {$yc + $vc + 1.6}]
    set xrf [expr {$xct + $hc - 0.26}]
    r metal4 [expr $xrf-0.24] [expr $yc] [expr $xrf+0.24] [expr $hu-0.1]
    dict set ::unit xRF $xrf
    flush_vias
    # labels of the unit's own nets (the array's nets are labelled in the top cell)
    set k 1
    foreach {net x layer} [list RF $xrf metal4 VSS [dict get $::unit xVSS] metal3 VDD [dict get $::unit xVDD] metal1 \
                               G [dict get $::unit xG] metal1 CH [dict get $::unit xCH] metal1] {
        set y [expr {$net eq "RF" ? $hu - 0.3 : 0.1}]
        box [u [expr $x-0.1]]um [u [expr $y-0.05]]um [u [expr $x+0.1]]um [u [expr $y+0.05]]um
        label $net c $layer
        port make $k
        incr k
    }
    dict set ::unit w [expr {max($xrl + 1.0, $xcb + 3 * $hc - 0.6 + 1.2)}]
    # inner nets named as in the schematic; the array labels each unit's copy in the top cell, so
    # that benches reach them in the flat extraction as XU4_0_PW (v(xarr.xu4_0.pw); Magic refuses "/" in a label)
    set inner [list PW $xp $yp metal1 T $xt [expr $ya+$yd] metal2 M [expr $xj+0.27] $ya metal2 \
                    B [expr $xbb-0.48] [expr $ya-$yd] metal2 G1 [expr $g1+0.15] $ya metal1 \
                    G2 [expr $g2+0.15] $ya metal1 DNW [expr $dx0-0.03] $ya metal1]
    foreach {net x y layer} $inner {
        box [u [expr $x-0.05]]um [u [expr $y-0.05]]um [u [expr $x+0.05]]um [u [expr $y+0.05]]um
        label $net c $layer
    }
    dict set ::unit inner $inner
    dict set ::unit h $hu
    dict set ::unit xct $xct ; dict set ::unit hc $hc ; dict set ::unit yc $yc
    dict set ::unit xspine [expr {$xrl - 4.5 * $pitch}]   ;# over the bank's last columns: no met3/met4 there
}

draw_unit
set top dtc_array
if {[info exists ::env(DTC_TOP)]} { set top $::env(DTC_TOP) }
if {$top ne "dtc_unit"} {
    # ---------------- the array ----------------
    load dtc_array
    set wu [dict get $::unit w] ; set hu [dict get $::unit h]
    set chan 10.6                               ;# channel under each row
    set pr [expr {$hu + 3.1 + $chan}]           ;# and the RF line over it, 1.9 um clear of the next channel
    set nrow [expr {[llength $bitmap] + 2}] ; set ncol [expr {[llength [lindex $bitmap 0]] + 2}]
    set xw [expr {$ncol * $wu}]
    # channel lines (met2), from the row down: index -> net
    set lines {VDD VSS G4 G3 G2 G1 G0 CH4 CH3 CH2 CH1 CH0}
    set n 0
    for {set rr 0} {$rr < $nrow} {incr rr} {
        set y0 [expr {$rr * $pr + $chan}]
        set i 0
        foreach net $lines {
            set yl($net) [expr {$y0 - 1.0 - 0.8 * $i}]
            r metal2 [expr -1.0-0.8*11-0.4] [expr $yl($net)-0.2] $xw [expr $yl($net)+0.2]
            if {$net ne "VSS"} {
                # met1 spine of this net, joined in every channel
                v1 [expr -1.0 - 0.8 * $i] $yl($net)
            } else {
                v2 -13.0 $yl($net)
                r metal2 -13.3 [expr $yl($net)-0.2] -10.0 [expr $yl($net)+0.2]
            }
            incr i
        }
        # VSS line (met3); an active row's RF line (met4, 1.6 um) over it, from its first to its last active unit
        r metal3 -14.0 [expr $y0-8.0] $xw [expr $y0-5.0]
        set xrf [dict get $::unit xRF]
        set yrf [expr {$y0 + $hu + 0.25}]
        if {$rr > 0 && $rr < $nrow - 1} {
            r metal4 [expr $wu+$xrf-0.24] $yrf [expr ($ncol-2)*$wu+$xrf+0.24] [expr $yrf+1.6]
        }
        for {set c 0} {$c < $ncol} {incr c} {
            set x0 [expr {$c * $wu}]
            set inner [expr {$rr > 0 && $rr < $nrow - 1 && $c > 0 && $c < $ncol - 1}]
            set bit D
            if {$inner} { set bit [lindex $bitmap [expr $rr-1] [expr $c-1]] }
            getcell dtc_unit child 0 0 parent [u $x0]um [u $y0]um
            if {$bit eq "D"} {
                set inst XD_$n ; incr n
                set gnet VSS ; set cnet VSS
            } else {
                if {![info exists cnt($bit)]} { set cnt($bit) 0 }
                set inst XU${bit}_$cnt($bit) ; incr cnt($bit)
                set gnet G$bit ; set cnet CH$bit
            }
            identify $inst
            select clear
            foreach {net x y layer} [dict get $::unit inner] {
                set x [expr {$x0 + $x}] ; set y [expr {$y0 + $y}]
                # a label must sit on the top cell's own paint: a 0.14 um square inside the unit's wire
                box [u [expr $x-0.07]]um [u [expr $y-0.07]]um [u [expr $x+0.07]]um [u [expr $y+0.07]]um
                paint $layer
                label ${inst}_$net c $layer
            }
            # the unit's drops into the channel
            foreach {key net} [list xVDD VDD xG $gnet xCH $cnet] {
                set x [expr {$x0 + [dict get $::unit $key]}]
                r metal1 [expr $x-0.15] [expr $yl($net)-0.2] [expr $x+0.15] $y0
                v1 $x $yl($net)
            }
            set x [expr {$x0 + [dict get $::unit xVSS]}]
            r metal3 [expr $x-0.3] [expr $y0-6.0] [expr $x+0.3] $y0
            set x [expr {$x0 + $xrf}]
            if {$bit eq "D"} {
                # a dummy's C_top bottom plate joins its C_bot plates (VSS) across their gap
                set xc [expr {$x0 + [dict get $::unit xct] + [dict get $::unit hc]}]
                set yc [expr {$y0 + [dict get $::unit yc]}]
                r metal3 [expr $xc-0.2] [expr $yc-3.0] [expr $xc+1.3] [expr $yc+3.0]
            } else {
                r metal4 [expr $x-0.24] [expr $y0+$hu-0.3] [expr $x+0.24] [expr $yrf+0.5]
            }
        }
    }
    # spines
    set ytop [expr {($nrow - 1) * $pr + $chan - 1.0}]
    set yend [expr {$chan - 1.0 - 0.8 * 11 - 0.2}]
    set i 0
    foreach net $lines {
        set x [expr {-1.0 - 0.8 * $i}]
        if {$net ne "VSS"} {
            r metal1 [expr $x-0.15] [expr $yend-2.0] [expr $x+0.15] [expr $ytop+0.2]
            set px($net) $x
        }
        incr i
    }
    r metal3 -14.0 [expr $yend-2.0] -12.0 [expr $ytop+0.2]
    # RF spine (met5, 1.6 um) over the middle column's resistor bank, joining the active rows' RF lines
    set xs [expr {($ncol / 2 - 1) * $wu + [dict get $::unit xspine]}]
    set ys0 [expr {$pr + $chan + $hu + 0.25}] ; set ys1 [expr {($nrow - 2) * $pr + $chan + $hu + 1.85}]
    r metal5 [expr $xs-0.8] $ys0 [expr $xs+0.8] $ys1
    for {set rr 1} {$rr < $nrow - 1} {incr rr} {
        set y [expr {$rr * $pr + $chan + $hu + 1.05}]
        r metal4 [expr $xs-0.8] [expr $y-0.8] [expr $xs+0.8] [expr $y+0.8]
        r via4 [expr $xs-0.6] [expr $y-0.6] [expr $xs+0.6] [expr $y+0.6]
    }
    flush_vias
    # ports, in dtc_array's order
    set k 1
    foreach net {RF VSS VDD G4 G3 G2 G1 G0 CH4 CH3 CH2 CH1 CH0} {
        switch $net {
            RF  { box [u [expr $xs-0.8]]um [u $ys0]um [u [expr $xs+0.8]]um [u [expr $ys0+1.6]]um ; set layer metal5 }
            VSS { box -14.0um [u [expr $yend-2.0]]um -12.0um [u [expr $yend-1.0]]um ; set layer metal3 }
            default {
                set x $px($net)
                box [u [expr $x-0.15]]um [u [expr $yend-2.0]]um [u [expr $x+0.15]]um [u [expr $yend-1.0]]um
                set layer metal1
            }
        }
        label $net c $layer
        port make $k
        incr k
    }
}
load $top
select top cell
puts "DTC_BBOX $top [box values]"
set out build/layout/$top.gds
if {[info exists ::env(DTC_GDS)]} { set out $::env(DTC_GDS) }
file mkdir [file dirname $out]
gds write $out
quit -noprompt
