# dffpg_1 layout, drawn in Magic Tcl (sourced inside Magic after the
# template, with the empty cell dffpg_1 loaded).  The circuit is the
# pass-gate master-slave flop of the project's schematic
# (cells/dffpg_1/dffpg_1.sch); device W, L and nf are read from its LVS
# netlist (build/dffpg_1/dffpg_1.spice), never written here.
#
# Floorplan (left to right; NMOS below, PMOS above, gates vertical; every
# column holds one N and one P slot at the same x).  Two diffusion islands
# per row (the N graph has four odd nodes, so one break):
#   A  N: VGND |XI1N| db |XM1N| m1 |XM4N| m3 |XM3N| VGND |XM2N| m2
#         |XS1N| s1 |XS4N| s3 |XS3N| VGND |XS2N| s2
#      P: VPWR |XI1P| db |XM1P| m1 |XM4P| m3 |XM3P| VPWR |XM2P| m2
#         |XS1P| s1 |XS4P| s3 |XS3P| VPWR |XS2P| s2
#   B  N: Q |XO1N| VGND |XCN| ckb        P: Q |XO1P| VPWR |XCP| ckb
# Inverters share one poly between their N and P gates.  The two
# transmission-gate pairs (XM1/XM4 around m1, XS1/XS4 around s1) have
# crossed gates: in each pair a poly jog in the gap joins the CLK N gate of
# one column to the CLK P gate of the other; the two ckb gates get a poly
# contact each.  A wide device beside a 0.42 one (XI1 beside XM1, XO1P
# beside XCP) gets a poly-to-diffusion space before the narrow gate.
# Every contact column whose node is on both rows (db m1 m3 m2 s1 s3 s2 Q
# ckb) joins its N and P straps with li1 straight across the gap.
# Routing: met1 lanes on track 1 (m1: m1 column to the XM2 gate; s1: s1
# column to the XS2 gate), track 2 (s2: s2 column to the XO1 gate), track 3
# (CLK: the two CLK gate contacts of the pairs and the XC gate) and track 5
# (ckb: the ckb column and the four ckb gate contacts); li1 on track 4 from
# m2 to the XM3 gate and from s2 to the XS3 gate.  Tracks 4, 6 and 7 carry
# no met1 where the pins are, so a router's L1M1 via at a pin crossing
# clears the cell's met1.  met2 is left free.
# Pins: li1 on track crossings, two or more each (D: x tracks 0 and 1 on
# track 4, li1 to the XI1 gate contact; CLK: the XC gate column, placed on
# an x track by the width of the island break, tracks 4, 6 and 7; Q: the x
# track beside the Q column, tracks 6 and 7).

source [file join [Troot] flow magic draw.tcl]

namespace eval dffpg {}
set dffpg::cell dffpg_1
set dffpg::dev [draw::read_devices [file join [Troot] build $dffpg::cell $dffpg::cell.spice] $dffpg::cell]

proc dffpg::run {} {
    variable dev
    set H [T row height]
    # --- the topology this script draws: {d g s} and nf of each device
    set topo {
        XI1P {db D VPWR} XI1N {db D VGND} XCP {ckb CLK VPWR} XCN {ckb CLK VGND}
        XM1N {m1 ckb db} XM1P {m1 CLK db} XM2P {m2 m1 VPWR} XM2N {m2 m1 VGND}
        XM3P {m3 m2 VPWR} XM3N {m3 m2 VGND} XM4N {m1 CLK m3} XM4P {m1 ckb m3}
        XS1N {s1 CLK m2} XS1P {s1 ckb m2} XS2P {s2 s1 VPWR} XS2N {s2 s1 VGND}
        XS3P {s3 s2 VPWR} XS3N {s3 s2 VGND} XS4N {s1 ckb s3} XS4P {s1 CLK s3}
        XO1P {Q s2 VPWR} XO1N {Q s2 VGND}
    }
    dict for {d want} $topo {
        if {![dict exists $dev $d]} { error "dffpg_1.tcl: netlist has no $d" }
        set got [list [dict get $dev $d d] [dict get $dev $d g] [dict get $dev $d s]]
        if {$got ne $want} { error "dffpg_1.tcl: $d is $got, the layout draws $want" }
        if {[dict get $dev $d nf] != 1} { error "dffpg_1.tcl: $d nf=[dict get $dev $d nf], the layout draws nf=1" }
        set isn [string match *nfet* [dict get $dev $d model]]
        if {$isn != [string match *N $d]} { error "dffpg_1.tcl: $d is not the device kind its name says" }
    }
    if {[dict size $dev] != 22} { error "dffpg_1.tcl: netlist has [dict size $dev] devices, not 22" }

    set lic2 [expr {[draw::r licon]/2.0}]
    set lw2 [expr {[draw::r li_w]/2.0}]
    set half [expr {[draw::r lvtn_s]/2.0}]
    set ld [draw::r li_licon_d]; set le [draw::r diff_licon_e]
    set pl [draw::r poly_licon]
    set ps [draw::r poly_s]; set pw2 [expr {[draw::r poly_w]/2.0}]
    set m1h [expr {[draw::m1w]/2.0}]

    # --- vertical plan.  NMOS bottom / PMOS top edge: the generated LVTN
    # (gate grown by lvtn_grow) stays half an LVTN space inside the row edge
    lassign [draw::rows $dev] yN yP wN wP
    # the devices whose neighbours hold gate contacts at yNc / yPc
    set wNt 0; set wPt 0
    foreach d {XM1N XM4N XS1N XS4N XM2N XS2N XM3N XS3N} { set wNt [expr {max($wNt, [draw::wf $dev $d])}] }
    foreach d {XM1P XM4P XS1P XS4P XM2P XS2P XM3P XS3P} { set wPt [expr {max($wPt, [draw::wf $dev $d])}] }
    set nTop [expr {$yN + $wN}]
    set pBot [expr {$yP - $wP}]
    if {$nTop + [draw::r nwell_ndiff] > [T well nwell_y] + 1e-6} {
        error "dffpg_1.tcl: NMOS finger [format %.3f $wN] too wide below the nwell"
    }
    if {$pBot - [draw::r nwell_pdiff] < [T well nwell_y] - 1e-6} {
        error "dffpg_1.tcl: PMOS finger [format %.3f $wP] too wide for the nwell"
    }
    # contact levels: yNc poly contacts above the transmission-gate and
    # feedback NMOS (the widest of the narrow devices), yPc below their PMOS;
    # yNb above the widest NMOS
    set nTopT [expr {$yN + $wNt}]
    set pBotT [expr {$yP - $wPt}]
    set yNc [draw::g [expr {$nTopT + [draw::r pc_diff] + $lic2}]]
    set yPc [draw::g [expr {$pBotT - [draw::r pc_pdiff] - $lic2}]]
    set yNb [draw::g [expr {$nTop + [draw::r pc_diff] + $lic2}]]
    # poly pads: h (wide) on the pair stubs, v on the shared gates
    set padh [expr {$lic2 + $pl}]
    set liv [expr {$lic2 + $ld}]
    # the jog (poly_w high) between the stub pads, a poly space from each
    set jlo [expr {$yNc + $padh + $ps + $pw2}]
    set jhi [expr {$yPc - $padh - $ps - $pw2}]
    if {$jlo > $jhi + 1e-6} { error "dffpg_1.tcl: no room for the pair jogs between $yNc and $yPc" }
    set yJ [draw::g [expr {($jlo + $jhi) / 2.0}]]
    # met1 lanes and the li1 level of the m2 / s2 links
    set yA   [draw::track_y 1]   ;# m1, s1
    set yS   [draw::track_y 2]   ;# s2
    set yCLK [draw::track_y 3]   ;# CLK
    set yG   [draw::track_y 4]   ;# li1: m2 -> XM3, s2 -> XS3; D contact
    set yCKB [draw::track_y 5]   ;# ckb
    foreach {a b} [list $yA $yS $yS $yCLK] {
        if {$b - $a - 2*$m1h < [draw::r m1_s] - 1e-6} { error "dffpg_1.tcl: met1 lanes at $a and $b too close" }
    }
    if {$yNc + $liv + [draw::r li_s] + $lw2 > $yG + 1e-6} {
        error "dffpg_1.tcl: the li1 of a contact at $yNc reaches the track 4 links"
    }
    if {$yNb - $lic2 - [draw::r pc_diff] < $nTop - 1e-6 || $yG + $lic2 + [draw::r pc_pdiff] > $pBot + 1e-6} {
        error "dffpg_1.tcl: the shared gate contacts do not fit between the widest fingers"
    }

    # --- horizontal plan
    # end column to cell edge: the generated implant (diffusion grown by
    # sdm_diff) stays the template's implant inset inside the edge, within
    # the implant rectangles the layout wrapper draws (which also covers
    # the diffusion and LVTN half-spaces)
    set mEdge [expr {max([draw::r diff_s]/2.0, [T well implant_inset] + [draw::r sdm_diff]) \
                     + $lic2 + [draw::r diff_licon]}]
    set mEdge [expr {max($mEdge, $half + [draw::r lvtn_grow] - $lic2 - [draw::r licon_gate])}]
    set x0 [draw::g $mEdge]
    # poly-to-diffusion space before a narrow gate beside a wider one
    set pd [draw::r poly_diff]
    set stepA [expr {([draw::wf $dev XI1N] > [draw::wf $dev XM1N] + 1e-6 || [draw::wf $dev XI1P] > [draw::wf $dev XM1P] + 1e-6) ? $pd : 0}]
    set stepB [expr {([draw::wf $dev XO1N] > [draw::wf $dev XCN] + 1e-6 || [draw::wf $dev XO1P] > [draw::wf $dev XCP] + 1e-6) ? $pd : 0}]
    set optA [expr {$stepA > 0 ? [list gap [list 3 $stepA]] : {}}]
    set optB [expr {$stepB > 0 ? [list gap [list 3 $stepB]] : {}}]
    set nA [draw::island n $x0 $yN {{c VGND} {g XI1N} {c db} {g XM1N} {c m1} {g XM4N} {c m3} {g XM3N}
        {c VGND} {g XM2N} {c m2} {g XS1N} {c s1} {g XS4N} {c s3} {g XS3N} {c VGND} {g XS2N} {c s2}} $dev $optA]
    set xs [dict get $nA x]
    lassign $xs xA0 xI1 xdb xM1 xm1 xM4 xm3 xM3 xA8 xM2 xm2 xS1 xs1 xS4 xs3 xS3 xA16 xS2 xs2
    set pA [draw::island p $x0 $yP {{c VPWR} {g XI1P} {c db} {g XM1P} {c m1} {g XM4P} {c m3} {g XM3P}
        {c VPWR} {g XM2P} {c m2} {g XS1P} {c s1} {g XS4P} {c s3} {g XS3P} {c VPWR} {g XS2P} {c s2}} $dev \
        [list at $xs]]
    # island B: the break after s2 is the diffusion space, widened so that
    # the XC gate column lands on an x track (the CLK pin runs up it)
    set brk [expr {[draw::r diff_s] + 2*($lic2 + [draw::r diff_licon])}]
    set sw [T site width]
    set cw [expr {[draw::r licon] + 2*[draw::r licon_gate]}]
    # x of the XC gate from the Q column: Q |XO1| VGND |gap| XC
    set offXC [expr {$cw/2.0 + [draw::dl $dev XO1N] + $cw + $stepB + [draw::dl $dev XCN]/2.0}]
    set xQmin [expr {$xs2 + $brk}]
    set xo [T tracks x offset]; set xp [T tracks x pitch]
    set k [expr {int(ceil(($xQmin + $offXC - $xo) / $xp - 1e-6))}]
    set xQ [draw::g [expr {$xo + $k*$xp - $offXC}]]
    set nB [draw::island n $xQ $yN {{c Q} {g XO1N} {c VGND} {g XCN} {c ckb}} $dev $optB]
    set xsB [dict get $nB x]
    lassign $xsB xq xO1 xB2 xC xckb
    set pB [draw::island p $xQ $yP {{c Q} {g XO1P} {c VPWR} {g XCP} {c ckb}} $dev [list at $xsB]]
    if {abs($xC - [draw::track_x [draw::track_k $xC]]) > 1e-6} { error "dffpg_1.tcl: XC column $xC is not on an x track" }
    set width [draw::g [expr {ceil(($xckb + $mEdge) / $sw - 1e-9) * $sw}]]

    # --- shared gate polys through the gap (width of the PMOS gate)
    foreach {ni pi} [list $nA $pA $nB $pB] {
        foreach x [dict get $pi x] k [dict get $pi kind] dv [dict get $pi dev] {
            if {$k ne "g"} continue
            set i [lsearch -real [dict get $ni x] $x]
            set dn [lindex [dict get $ni dev] $i]
            if {[dict get $dev $dn g] ne [dict get $dev $dv g]} continue
            set L [draw::dl $dev $dv]
            draw::poly [expr {$x-$L/2.0}] [lindex [dict get $ni yhi] $i] \
                [expr {$x+$L/2.0}] [lindex [dict get $pi ylo] [lsearch -real [dict get $pi x] $x]]
        }
    }
    # --- li1 straps crossing the gap (from the N strap's top to the P strap's bottom)
    foreach {ni pi x} [list $nA $pA $xdb $nA $pA $xm1 $nA $pA $xm3 $nA $pA $xm2 $nA $pA $xs1 \
                           $nA $pA $xs3 $nA $pA $xs2 $nB $pB $xq $nB $pB $xckb] {
        draw::li $x [expr {[lindex [draw::slot_y $ni $x] 1] - $le + $ld - $lw2}] \
            $x [expr {[lindex [draw::slot_y $pi $x] 0] + $le - $ld + $lw2}]
    }
    # --- supplies
    foreach isl [list $nA $nB] {
        foreach x [draw::slot_xs $isl c VGND] { draw::to_rail $x $yN bottom }
    }
    foreach isl [list $pA $pB] {
        foreach x [draw::slot_xs $isl c VPWR] { draw::to_rail $x $yP top }
    }

    # --- transmission-gate pairs.  Pair {xl xr}: the CLK N gate is at xc,
    # the CLK P gate at the other column (xo); a poly jog at yJ joins them.
    # The ckb N gate (at xo) and the ckb P gate (at xc) each get a contact
    # with li1 to the ckb lane; the CLK N stub gets the CLK contact.
    # pair 1: XM1 at xM1 (N ckb, P CLK), XM4 at xM4 (N CLK, P ckb)
    # pair 2: XS1 at xS1 (N CLK, P ckb), XS4 at xS4 (N ckb, P CLK)
    foreach {xc xo dNc dPo dNo dPc} [list $xM4 $xM1 XM4N XM1P XM1N XM4P $xS1 $xS4 XS1N XS4P XS4N XS1P] {
        foreach {d want} [list $dNc CLK $dPo CLK $dNo ckb $dPc ckb] {
            if {[dict get $dev $d g] ne $want} { error "dffpg_1.tcl: pair gate $d is not $want" }
        }
        set LNc [draw::dl $dev $dNc]; set LPo [draw::dl $dev $dPo]
        set LNo [draw::dl $dev $dNo]; set LPc [draw::dl $dev $dPc]
        set ylNc [expr {$yN + [draw::wf $dev $dNc]}]; set ylPo [expr {$yP - [draw::wf $dev $dPo]}]
        set ylNo [expr {$yN + [draw::wf $dev $dNo]}]; set ylPc [expr {$yP - [draw::wf $dev $dPc]}]
        # CLK: N stub at xc up to the jog, jog to xo, P stub at xo down to it
        draw::poly [expr {$xc-$LNc/2.0}] $ylNc [expr {$xc+$LNc/2.0}] [expr {$yJ+$pw2}]
        draw::poly [expr {min($xc-$LNc/2.0, $xo-$LPo/2.0)}] [expr {$yJ-$pw2}] \
                   [expr {max($xc+$LNc/2.0, $xo+$LPo/2.0)}] [expr {$yJ+$pw2}]
        draw::poly [expr {$xo-$LPo/2.0}] [expr {$yJ-$pw2}] [expr {$xo+$LPo/2.0}] $ylPo
        draw::pc $xc $yNc h v
        draw::li $xc $yNc $xc $yCLK
        draw::via $xc $yCLK h
        # ckb: N stub at xo up to its contact, li1 up to the ckb lane
        draw::poly [expr {$xo-$LNo/2.0}] $ylNo [expr {$xo+$LNo/2.0}] $yNc
        draw::pc $xo $yNc h v
        draw::li $xo $yNc $xo $yCKB
        draw::via $xo $yCKB h
        # ckb: P stub at xc down to its contact, li1 down to the ckb lane
        draw::poly [expr {$xc-$LPc/2.0}] $yPc [expr {$xc+$LPc/2.0}] $ylPc
        draw::pc $xc $yPc h v
        draw::li $xc $yPc $xc $yCKB
        draw::via $xc $yCKB h
    }

    # --- inverter gates
    # XI1 (D): contact on track 4, li1 to the D pin crossings on the left
    draw::pc $xI1 $yG v v
    # XM2 (m1) and XS2 (s1): contact above the narrow NMOS, li1 down to lane 1
    foreach {x} [list $xM2 $xS2] {
        draw::pc $x $yNc v v
        draw::li $x $yNc $x $yA
        draw::via $x $yA h
    }
    draw::via $xm1 $yA h
    draw::m1 $xm1 $yA $xM2 $yA
    # a plain label m1 (not a port; it only names the master's storage node)
    # on the m1 lane midway between the m1 strap's via and the XM2 gate's,
    # across the lane's whole width: erasing met1 inside it leaves the
    # master gates' diffusion on one side and the XM2 gate on the other (the
    # inner-node cut of tests/t_damage.tcl, template row field damage inner)
    set m1h [expr {[draw::m1w]/2.0}]
    set xc [draw::g [expr {($xm1 + $xM2) / 2.0}]]
    box values [draw::um [expr {$xc - $m1h}]] [draw::um [expr {$yA - $m1h}]] \
        [draw::um [expr {$xc + $m1h}]] [draw::um [expr {$yA + $m1h}]]
    label m1 c metal1
    draw::via $xs1 $yA h
    draw::m1 $xs1 $yA $xS2 $yA
    # XM3 (m2) and XS3 (s2): contact on track 4, li1 along track 4 to the node
    draw::pc $xM3 $yG v v
    draw::li $xM3 $yG $xm2 $yG
    draw::pc $xS3 $yG v v
    draw::li $xS3 $yG $xs2 $yG
    # XO1 (s2): contact above the wide NMOS, li1 down to the s2 lane (track 2)
    draw::pc $xO1 $yNb v v
    draw::li $xO1 $yNb $xO1 $yS
    draw::via $xO1 $yS h
    draw::via $xs2 $yS h
    draw::m1 $xs2 $yS $xO1 $yS
    # XC (CLK): contact above the wide NMOS; li1 from the CLK lane up the
    # column through tracks 4, 6 and 7 (the CLK pin)
    draw::pc $xC $yNb v v
    set yT7 [draw::track_y 7]
    draw::li $xC $yCLK $xC $yT7
    draw::via $xC $yCLK h
    draw::m1 $xM4 $yCLK $xC $yCLK
    # ckb lane: from the pair-1 ckb N contact to the ckb column
    draw::via $xckb $yCKB h
    draw::m1 $xM1 $yCKB $xckb $yCKB

    # --- frame
    draw::rails $width
    draw::wells $width

    # --- pins (port order of the template's cell row)
    set idx [draw::port_idx $dffpg::cell]
    # D: x tracks 0 and 1 on track 4, li1 to the XI1 gate contact
    set xD0 [draw::track_x 0]; set xD1 [draw::track_x 1]
    if {$xI1 < $xD1 - 1e-6} { error "dffpg_1.tcl: XI1 gate $xI1 left of the D pin's second crossing $xD1" }
    draw::li $xD0 $yG $xI1 $yG
    draw::pin D $xD0 $yG [dict get $idx D] input
    # CLK: the XC column (on an x track), tracks 4, 6, 7
    draw::pin CLK $xC $yG [dict get $idx CLK] input
    # Q: the x track nearest the Q column on the break side or over XO1,
    # li1 from the Q strap over tracks 6 and 7
    set yT6 [draw::track_y 6]
    set kq [draw::track_k $xq]
    set xqt [draw::track_x $kq]
    set qclr [expr {$lw2 + [draw::r li_s] + [T pin size]/2.0}]
    if {$xqt < $xs2 + $qclr - 1e-6 || $xqt > $xB2 - $qclr + 1e-6} {
        error "dffpg_1.tcl: Q pin track $xqt does not fit between $xs2 and $xB2"
    }
    draw::li $xq $yT6 $xqt $yT6
    draw::li $xq $yT7 $xqt $yT7
    draw::li $xqt $yT6 $xqt $yT7
    draw::pin Q $xqt $yT6 [dict get $idx Q] output
    set rw [expr {[T rail width]/2.0}]
    draw::spin VPWR metal1 0 [expr {$H-$rw}] $width [expr {$H+$rw}] [dict get $idx VPWR] power
    draw::spin VGND metal1 0 [expr {-$rw}] $width $rw [dict get $idx VGND] ground
    # body labels: small boxes on the well / substrate in the gap over the
    # VGND/VPWR column between XM3 and XM2
    set ylP [expr {$yP - $wPt}]; set ylN [expr {$yN + $wNt}]
    set yv [expr {([T well nwell_y] + $ylP) / 2.0}]
    draw::spin VPB nwell $xA8 $yv [expr {$xA8+0.1}] [expr {$yv+0.1}] [dict get $idx VPB] power
    set yb [expr {($ylN + [T well nwell_y]) / 2.0}]
    draw::spin VNB pwell $xA8 $yb [expr {$xA8+0.1}] [expr {$yb+0.1}] [dict get $idx VNB] ground
    puts "dffpg_1.tcl: levels yN $yN nTop $nTop yNc $yNc yNb $yNb yJ $yJ yPc $yPc pBot $pBot; XC at $xC, width $width"
    return $width
}

set cell_width [dffpg::run]
