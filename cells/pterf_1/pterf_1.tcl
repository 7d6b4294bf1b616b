# pterf_1 layout, drawn in Magic Tcl (sourced inside Magic after the
# template, with the empty cell pterf_1 loaded).  The circuit is the pterf of
# "A 225 MHz Resonant Clocked ASIC Chip", section 3.2, as the project's
# schematic states it; device W, L and nf are read from the schematic's LVS
# netlist (build/pterf_1/pterf_1.spice), never written here.
#
# Floorplan (left to right; NMOS below, PMOS above, gates vertical; P
# gates sit on the N gate centres and share their poly where both exist):
#   I1   output and input inverters   N: Q |XO1N| VGND |XI1N| db
#                                     P: Q |XO1P| VPWR |XI1P| db
#   I2   pull-downs, cross PMOS       N: xf |XNF| VGND |XNT| xt
#                                     P: xf |XPF| PCLK |XPT| xt
#   NR   the NOR latch, one N island  N: qn |XL1NB| VGND |XL1NA| qn |XL1NA| VGND
#                                        |XL2NA| qi |XL2NA| VGND |XL2NB| qi
#                                     P: qn |XL1PB| l1 |XL1PA| VPWR   VPWR |XL2PA| l2 |XL2PB| qi
# XL1NA/XL2NA are drawn as two fingers (nf = 2 is checked), all others as one.
# Routing: li1 straps (Q, db, xf, xt, qn, qi cross the N-P gap), poly combs
# below the NMOS (D; xt; xf), met1 lanes on tracks 1 (qn), 2 (qi), 3 (db),
# 4 (xt, in the gap) and at LB (xf, in the gap).  met1 stays below the xf lane
# under the PMOS row, so a router's L1M1 via at a pin crossing on track 7 has
# its met1 pad clear of the cell's met1.  met2 is left free.
# Pins: li1 on track crossings, two crossings each (D: x track over a1.5's
# left, tracks 4 and 5; PCLK: both x tracks beside the PCLK column, track 7;
# Q: both x tracks beside the Q column, track 5).

source [file join [Troot] flow magic draw.tcl]

namespace eval pterf {}
set pterf::cell pterf_1
set pterf::dev [draw::read_devices [file join [Troot] build $pterf::cell $pterf::cell.spice] $pterf::cell]

proc pterf::run {} {
    variable dev
    set H [T row height]
    # --- the topology this script draws
    foreach {d want nf} {XI1N {db D VGND} 1 XI1P {db D VPWR} 1 XO1N {Q qn VGND} 1 XO1P {Q qn VPWR} 1
                      XNF {xf D VGND} 1 XNT {xt db VGND} 1 XPT {xt xf PCLK} 1 XPF {xf xt PCLK} 1
                      XL1PA {l1 xt VPWR} 1 XL1PB {qn qi l1} 1 XL1NA {qn xt VGND} 2 XL1NB {qn qi VGND} 1
                      XL2PA {l2 xf VPWR} 1 XL2PB {qi qn l2} 1 XL2NA {qi xf VGND} 2 XL2NB {qi qn VGND} 1} {
        if {![dict exists $dev $d]} { error "pterf_1.tcl: netlist has no $d" }
        set got [list [dict get $dev $d d] [dict get $dev $d g] [dict get $dev $d s]]
        if {$got ne $want} { error "pterf_1.tcl: $d is $got, the layout draws $want" }
        if {[dict get $dev $d nf] != $nf} { error "pterf_1.tcl: $d nf=[dict get $dev $d nf], the layout draws nf=$nf" }
    }
    if {[dict size $dev] != 16} { error "pterf_1.tcl: netlist has [dict size $dev] devices, not 16" }

    set lic2 [expr {[draw::r licon]/2.0}]
    set lw2 [expr {[draw::r li_w]/2.0}]
    set cw [expr {[draw::r licon] + 2*[draw::r licon_gate]}]
    set half [expr {[draw::r lvtn_s]/2.0}]
    set ld [draw::r li_licon_d]; set le [draw::r diff_licon_e]
    set pl [draw::r poly_licon]; set pld [draw::r poly_licon_d]
    # --- vertical plan.  NMOS bottom / PMOS top edge: the generated LVTN
    # (gate grown by lvtn_grow) stays half an LVTN space inside the row edge
    lassign [draw::rows $dev] yN yP wN wP
    set nTop [expr {$yN + $wN}]
    set pBot [expr {$yP - $wP}]
    if {$nTop + [draw::r nwell_ndiff] > [T well nwell_y] + 1e-6} {
        error "pterf_1.tcl: NMOS finger [format %.3f $wN] too wide below the nwell"
    }
    # gap levels (centres): L0 NMOS poly contacts; L1 PMOS/shared poly
    # contacts; LB a second PMOS contact row (poly above an L0 poly end) and
    # the met1 lane of xf
    set yL0 [draw::g [expr {$nTop + [draw::r pc_diff] + $lic2}]]
    set yL1 [draw::g [expr {$yL0 + $lic2 + [draw::r li_s] + $lw2}]]
    set yLB [draw::g [expr {$yL0 + $lic2 + $pl + [draw::r poly_s] + $pld + $lic2}]]
    set m1h [expr {[draw::m1w]/2.0}]
    if {$yLB + $lic2 + [draw::r pc_pdiff] > $pBot + 1e-6} {
        error "pterf_1.tcl: PMOS finger [format %.3f $wP] too wide for the gap plan"
    }
    set yM1 [draw::track_y 1]   ;# qn
    set yM2 [draw::track_y 2]   ;# qi
    set yM3 [draw::track_y 3]   ;# db
    # LH: the met1 lane of xt, on track 4 between the db lane and the xf lane
    # at LB (nothing of the cell's met1 lies above the xf lane but VPWR)
    set yLH [draw::track_y 4]
    if {$yLH - $yM3 - 2*$m1h < [draw::r m1_s] - 1e-6 || $yLB - $yLH - 2*$m1h < [draw::r m1_s] - 1e-6} {
        error "pterf_1.tcl: xt lane on track 4 ($yLH) does not fit between the db lane ($yM3) and the xf lane ($yLB)"
    }
    # li1 strap bottom of the PMOS contact columns
    set pS [expr {$yP - $wP + $le - $ld}]

    # --- horizontal plan
    # end column to cell edge: the generated implant (diffusion grown by
    # sdm_diff) stays the template's implant inset inside the edge, within
    # the implant rectangles the layout wrapper draws (which also covers
    # the diffusion and LVTN half-spaces)
    set mEdge [expr {max([draw::r diff_s]/2.0, [T well implant_inset] + [draw::r sdm_diff]) \
                     + $lic2 + [draw::r diff_licon]}]
    set mEdge [expr {max($mEdge, $half + [draw::r lvtn_grow] - $lic2 - [draw::r licon_gate])}]
    set x0 [draw::g $mEdge]
    set brk [expr {[draw::r diff_s] + 2*($lic2 + [draw::r diff_licon])}]
    set nI1 [draw::island n $x0 $yN {{c Q} {g XO1N} {c VGND} {g XI1N} {c db}} $dev]
    set xs [dict get $nI1 x]
    lassign $xs a0 a05 a1 a15 a2
    set pI1 [draw::island p $x0 $yP {{c Q} {g XO1P} {c VPWR} {g XI1P} {c db}} $dev [list at $xs]]
    set b0 [expr {$a2 + $brk}]
    set nI2 [draw::island n $b0 $yN {{c xf} {g XNF} {c VGND} {g XNT} {c xt}} $dev]
    set xs [dict get $nI2 x]
    lassign $xs b0 b05 b1 b15 b2
    set pI2 [draw::island p $b0 $yP {{c xf} {g XPF} {c PCLK} {g XPT} {c xt}} $dev [list at $xs]]
    set q0 [expr {$b2 + $brk}]
    set nNR [draw::island n $q0 $yN {{c qn} {g XL1NB} {c VGND} {g XL1NA} {c qn} {g XL1NA} {c VGND}
                                    {g XL2NA} {c qi} {g XL2NA} {c VGND} {g XL2NB} {c qi}} $dev]
    set xs [dict get $nNR x]
    lassign $xs q0 q05 q1 q15 q2 q25 q3 q35 q4 q45 q5 q55 q6
    set pNR1 [draw::island p $q0 $yP {{c qn} {g XL1PB} {u l1} {g XL1PA} {c VPWR}} $dev [list at [lrange $xs 0 4]]]
    set pNR2 [draw::island p $q4 $yP {{c VPWR} {g XL2PA} {u l2} {g XL2PB} {c qi}} $dev [list at [lrange $xs 8 12]]]

    set sw [T site width]
    set width [draw::g [expr {ceil(($q6 + $mEdge) / $sw - 1e-9) * $sw}]]
    set cap [draw::r poly_endcap]

    # --- shared gate polys through the gap (width of the PMOS gate)
    foreach {ni pi} [list $nI1 $pI1 $nNR $pNR1 $nNR $pNR2] {
        foreach x [dict get $pi x] k [dict get $pi kind] dv [dict get $pi dev] {
            if {$k ne "g"} continue
            set i [lsearch -real [dict get $ni x] $x]
            if {$i < 0} continue
            set L [draw::dl $dev $dv]
            draw::poly [expr {$x-$L/2.0}] [lindex [dict get $ni yhi] $i] \
                [expr {$x+$L/2.0}] [lindex [dict get $pi ylo] [lsearch -real [dict get $pi x] $x]]
        }
    }
    # --- li1 straps crossing the gap (from the N strap's own top)
    foreach {isl x} [list $nI1 $a0 $nI1 $a2 $nI2 $b0 $nI2 $b2 $nNR $q0 $nNR $q6] {
        draw::li $x [expr {[lindex [draw::slot_y $isl $x] 1] - $le + $ld - $lw2}] $x $pS
    }
    # --- supplies
    foreach isl [list $nI1 $nI2 $nNR] {
        foreach x [draw::slot_xs $isl c VGND] { draw::to_rail $x $yN bottom }
    }
    foreach isl [list $pI1 $pNR1 $pNR2] {
        foreach x [draw::slot_xs $isl c VPWR] { draw::to_rail $x $yP top }
    }
    # --- poly combs below the NMOS: D (XI1N, XNF), xt (XL1NA), xf (XL2NA)
    set yc2 [expr {$yN - [draw::r poly_diff] - 0.005}]
    set yc1 [expr {$yc2 - [draw::r poly_w]}]
    foreach {xa xb da db} [list $a15 $b05 XI1N XNF $q15 $q25 XL1NA XL1NA $q35 $q45 XL2NA XL2NA] {
        set La [draw::dl $dev $da]; set Lb [draw::dl $dev $db]
        draw::poly [expr {$xa-$La/2.0}] $yc1 [expr {$xb+$Lb/2.0}] $yc2
        draw::poly [expr {$xa-$La/2.0}] $yc1 [expr {$xa+$La/2.0}] [expr {$yN-$cap}]
        draw::poly [expr {$xb-$Lb/2.0}] $yc1 [expr {$xb+$Lb/2.0}] [expr {$yN-$cap}]
    }

    # --- I1: qn gate (a0.5) contact at L0, li1 down over the gate to the qn
    # lane; D gate (a1.5) contact on track 5, li1 stub to the D pin track
    draw::pc $a05 $yL0 v v
    draw::li $a05 $yL0 $a05 $yM1
    draw::via $a05 $yM1 h
    set yD [draw::track_y 5]
    set xD [draw::track_x [expr {int(floor(($a15 - [T tracks x offset]) / [T tracks x pitch]))}]]
    draw::pc $a15 $yD v v
    draw::li $xD $yD $a15 $yD

    # --- I2 cross pair.  XPF gate (xt, b0.5) at L1: li1 down to the xt lane
    set LP [draw::dl $dev XPF]
    set pb [lindex [dict get $pI2 ylo] 1]
    draw::poly [expr {$b05-$LP/2.0}] [expr {$yL1 - $lic2 - $pld}] [expr {$b05+$LP/2.0}] $pb
    draw::pc $b05 $yL1 v v
    draw::li $b05 $yL1 $b05 $yLH
    draw::via $b05 $yLH h
    # XPT gate (xf, b1.5) at LB (above the XNT contact): via, xf lane at LB
    set LP [draw::dl $dev XPT]
    draw::poly [expr {$b15-$LP/2.0}] [expr {$yLB - $lic2 - $pld}] [expr {$b15+$LP/2.0}] $pb
    draw::pc $b15 $yLB v v
    draw::via $b15 $yLB h
    # XNT gate (db) at L0, poly pad wide (h) so the XPT poly clears it;
    # li1 down over the gate to the db lane
    set LT [draw::dl $dev XNT]
    draw::poly [expr {$b15-$LT/2.0}] [expr {$yN + [draw::wf $dev XNT]}] [expr {$b15+$LT/2.0}] [expr {$yL0}]
    draw::pc $b15 $yL0 h v
    draw::li $b15 $yL0 $b15 $yM3
    draw::via $b15 $yM3 h
    draw::via $a2 $yM3 h
    draw::m1 $a2 $yM3 $b15 $yM3

    # --- NOR gates, contacts at L1
    # qi (q0.5): li1 down over the gate to the qi lane
    draw::pc $q05 $yL1 v v
    draw::li $q05 $yL1 $q05 $yM2
    draw::via $q05 $yM2 h
    # xt (q1.5): li1 down to the xt lane
    draw::pc $q15 $yL1 v v
    draw::li $q15 $yL1 $q15 $yLH
    draw::via $q15 $yLH h
    draw::m1 $b05 $yLH $q15 $yLH
    draw::via $b2 $yLH h
    # a plain label xt (not a port; it only names the net) on the xt lane
    # midway between the XNT/XPT drain via (b2) and the NOR gate via (q1.5),
    # across the lane's whole width: erasing met1 inside it leaves XPF's
    # gate and the XNT/XPT drains on one side, the XL1NA/XL1PA gates on the
    # other (the inner-node cut of tests/t_damage.tcl, template row field
    # damage inner)
    set xc [draw::g [expr {($b2 + $q15) / 2.0}]]
    box values [draw::um [expr {$xc - $m1h}]] [draw::um [expr {$yLH - $m1h}]] \
        [draw::um [expr {$xc + $m1h}]] [draw::um [expr {$yLH + $m1h}]]
    label xt c metal1
    # xf (q4.5): li1 up to the xf lane (LB)
    draw::pc $q45 $yL1 v v
    draw::li $q45 $yL1 $q45 $yLB
    draw::via $q45 $yLB h
    draw::via $b0 $yLB h
    draw::m1 $b0 $yLB $q45 $yLB
    # qn (q5.5): li1 down over the gate to the qn lane
    draw::pc $q55 $yL1 v v
    draw::li $q55 $yL1 $q55 $yM1
    draw::via $q55 $yM1 h
    # --- met1 lanes: qn (a0.5, N q0, N q2, q5.5); qi (q0.5, N q4, N q6)
    draw::via $q0 $yM1 h
    draw::via $q2 $yM1 h
    draw::m1 $a05 $yM1 $q55 $yM1
    # N qi strap q4 reaches up to the qi lane
    draw::li $q4 [expr {[lindex [draw::slot_y $nNR $q4] 1] - $le + $ld - $lw2}] $q4 $yM2
    draw::via $q4 $yM2 h
    draw::via $q6 $yM2 h
    draw::m1 $q05 $yM2 $q6 $yM2

    # --- frame
    draw::rails $width
    draw::wells $width

    # --- pins (port order of the template's cell row)
    set idx [draw::port_idx $pterf::cell]
    # each signal pin's li1 holds two track crossings (a router's via may
    # land on either); the label sits on the first
    draw::pin D $xD $yD [dict get $idx D] input
    draw::li $xD [draw::track_y 4] $xD $yD
    set yP7 [draw::track_y 7]
    set kP [expr {int(floor(($b1 - [T tracks x offset]) / [T tracks x pitch]))}]
    set xP [draw::track_x $kP]
    draw::li $xP $yP7 [draw::track_x [expr {$kP + 1}]] $yP7
    draw::pin PCLK $xP $yP7 [dict get $idx PCLK] input
    set kQ [expr {int(floor(($a0 - [T tracks x offset]) / [T tracks x pitch]))}]
    set xQ [draw::track_x $kQ]
    set yQ [draw::track_y 5]
    draw::li $xQ $yQ [draw::track_x [expr {$kQ + 1}]] $yQ
    draw::pin Q $xQ $yQ [dict get $idx Q] output
    set rw [expr {[T rail width]/2.0}]
    draw::spin VPWR metal1 0 [expr {$H-$rw}] $width [expr {$H+$rw}] [dict get $idx VPWR] power
    draw::spin VGND metal1 0 [expr {-$rw}] $width $rw [dict get $idx VGND] ground
    # body labels: small boxes on the well / substrate away from other labels
    set yv [expr {([T well nwell_y] + $pBot) / 2.0}]
    draw::spin VPB nwell $a1 $yv [expr {$a1+0.1}] [expr {$yv+0.1}] [dict get $idx VPB] power
    draw::spin VNB pwell $a1 [expr {$nTop}] [expr {$a1+0.1}] [expr {$nTop+0.1}] [dict get $idx VNB] ground
    puts "pterf_1.tcl: levels yN $yN nTop $nTop L0 $yL0 L1 $yL1 LB $yLB LH $yLH pBot $pBot"
    return $width
}

set cell_width [pterf::run]
