# dffdk_1 layout, drawn in Magic Tcl (sourced inside Magic after the
# template, with the empty cell dffdk_1 loaded).  The circuit is the
# precharged sense stage with weak keepers into the NOR latch of pterf_1, as
# the project's schematic states it (cells/dffdk_1/dffdk_1.sch); device W, L
# and nf are read from its LVS netlist (build/dffdk_1/dffdk_1.spice), never
# written here.  Sizes this script was drawn for: the stack XST/XSF, the data
# pair XNT/XNF and each of the foot XFT's two fingers 0.84 wide, the NOR's
# series PMOS (XL1PA/PB, XL2PA/PB) 0.84, XO1N 0.9, the rest 0.42; the
# topology check below asks nf = 2 of XFT, XL1NA and XL2NA, 1 of the others.
#
# Floorplan (left to right; NMOS below, PMOS above, gates vertical).  With
# XFT's two fingers ft and VGND have even degree in the N graph; its odd
# nodes are db, xt, xf, Q, qn and qi, so three N islands (two breaks).  The
# sense stage (every node even) is spliced into the input pair's island at
# its VGND column, entered and left through XFT's fingers; in this order a
# narrow gate meets a taller column four times (the stack, the data pair
# and the foot are 0.84, the halves XHT/XHF 0.42):
#   I  N: db |XI1N| VGND |XFT| ft |XST| nt |XNT| st |XHT| ft |XHF| sf |XNF|
#         nf |XSF| ft |XFT| VGND |XTN| xt
#      P: db |XI1P| VPWR   (nothing over XFT..XNT: the D poly runs over it)
#         st |XKT| VPWR |XKF| sf |XPF| VPWR |XPT| st      VPWR |XTP| xt
#   B  N: xf |XFN| VGND |XO1N| Q        P: xf |XFP| VPWR |XO1P| Q
#   R  the NOR latch as pterf_1  N: qn |XL1NB| VGND |XL1NA| qn |XL1NA| VGND
#                                   |XL2NA| qi |XL2NA| VGND |XL2NB| qi
#                                P: qn |XL1PB| l1 |XL1PA| VPWR  VPWR |XL2PA| l2 |XL2PB| qi
# XL1NA/XL2NA and XFT are drawn as two fingers, all others as one.  A
# narrow gate beside a taller diffusion column gets a poly-to-diffusion
# space.  Over I: XKF over XHF (one poly, xf), the P sf column over the N
# one (one straight strap), XPF lvtn_sd clear of XKF across sf; XKT left of
# XKF, its poly joined to XHT's in the gap (xt); the P st column left of
# XKT, a poly-to-diffusion space right of the D line; XPT's own st column
# at the island's end; XTP over XTN (one poly, st) in an island of its own,
# its xt column over the N one.  The keepers XKT/XKF are standard-Vt PMOS:
# no LVTN is drawn (Magic makes LVTN from the lvt devices only), both stand
# lvtn_sd clear of every lvt PMOS gate across source/drain and lvtn_fet
# above the NMOS row (checked below).  The NOR's 0.84 PMOS reach lower than
# the other PMOS (0.42): the contact levels under the PMOS are the others'.
# Contact levels: yLo the NOR's gates (over its 0.42 N); yL1 the sense
# stage's N gates (XFT, XST, XNF, XSF and XTN/XTP; pc_diff over the 0.84 N,
# their li1 an li1 space over the columns' li1); yPc the gates contacted
# under the PMOS (XKT/XHT, XKF/XHF); yB XFN/XFP and XO1 (beside XO1N's
# taller columns); yDc the D contact (a poly space over XST's pad).
# The cross-coupled XST (gate sf) and XSF (gate st): both contacts on yL1,
# XST's li1 down to a via on track 3 (the sf lane to the sf strap and on to
# XFN/XFP), XSF's li1 up to a via on track 5 (the st lane from the st
# strap).
# D: one poly net: XI1's shared poly, up over XI1P to a bar a poly-to-
# diffusion space over the PMOS, along it and down a poly line beside the P
# st column into XNT's gate, with one contact on that line (its li1 to the
# D pin): erasing that contact cuts the pin off every device.
# CLK: XFT's first finger has its contact a poly space left of XST's poly,
# its li1 up the CLK pin's x track, a via on track 4; XPF and XPT are joined
# by a poly bar below the PMOS to which XFT's second finger's poly rises,
# with one contact on that finger (yL1), a via on track 4.
# xt: XHT's poly up to a contact under XKT (between the P st and VPWR
# columns' li1), joined to XKT's end cap; its li1 up to track 6.  xf:
# XHF/XKF's contact under XKF, its li1 up to track 7.
# Routing: li1 straps join the N and P columns of db, sf, xt (I), xf, Q (B),
# qn and qi (R) across the gap; the N st column's li1 jogs left into the P
# st column.  met1 lanes: track 1 ft (I's three ft columns) and qn (XO1's
# gate, q0, q2, XL2NB/PB); track 2 db (the db strap to XNF's contact) and
# xt (the xt strap to XL1NA/PA, q1.5); track 3 sf (XST, the sf strap,
# XFN/XFP; the plain label sf names the net) and qi (XL1NB/PB, q4, q6);
# track 4 CLK (the CLK pin's li1 to XFT's second finger) and xf (B's xf
# strap to XL2NA/PA, q4.5); track 5 st (the st strap, XSF, XPT's st column,
# XTN/XTP); track 6 xt (XKT's contact to the xt strap); track 7 xf (XKF's
# contact to B's xf strap).  Tracks 5 to 7 carry no met1 within a track of
# the D and CLK pins (their lanes start right of the P st column), nor near
# Q's, so a router's L1M1 via, either way round, lands on each pin crossing
# clear of the cell's met1.  met2 is left free.
# Labels: the plain label st sits on the track 5 lane between the strap's
# via and XSF's, across the lane's whole width: erasing met1 inside it
# leaves XNT's, XHT's and XKT's drains on one side and XSF's gate, XPT's
# drain and XTN/XTP's gates on the other (the inner-node damage of
# tests/t_damage.tcl).  The plain label sf on the track 3 lane names the
# net the template row's `hold` reads.
# Pins: li1 on track crossings, two each (CLK: the x track nearest XFT's
# first contact, tracks 6 and 7; D: the next x track right, tracks 6 and 7,
# li1 across to the D contact; Q: the x track left of the Q column, tracks
# 6 and 7).
# Width: the N row sets it: 18 fingers, 21 columns, two breaks and five
# poly-to-diffusion spaces, 13.805 um from the first column's centre to the
# last's, in 31 sites (14.88 um), the columns centred.  Magic's latch-up
# rules (LU.2/LU.3) reach 14.915 um from a tap's contact, whose right edge
# lies 0.565 um into tap_1.  These sizes were chosen (2026-12-17) for the
# layout gate's arrangement of then, two copies abutted between two taps
# (tap | cell | cell | tap), where the diffusion nearest each edge of a
# cell W um wide had to lie W - 14.52 um in from it: 0.36 um for 31 sites;
# centred it lies 0.415 um in at the left and 0.41 um at the right.  The
# gate now places the cell as the template's tap pitch does, one 31-site
# copy between two taps (flow/drc.tcl), and passes it there too (make, 2026-12-18).  Neighbouring widths hold less:
# 30 sites leave 13.52 um (the implant margin at both ends), 32 sites 13.43
# um (0.84 um in at both ends); the four-island floorplan of the previous
# sizes with XFT's second finger would need about 14.3 um (a sum, not
# drawn).
# Runs of 2026-12-17 on these sizes, in the tree: make -j3 layout-dffdk_1
# drc-dffdk_1 kdrc-dffdk_1 extract-dffdk_1 lvs-dffdk_1 xor-dffdk_1, every
# gate PASS (drc: 0 error boxes in both arrangements; kdrc: 0 items in row
# and array; lvs: circuits match uniquely, 27 devices and 19 nets a side);
# tclsh tests/run.tcl -j 3 '{pins,damage,layout}': every dffdk_1 case
# passed except damage_delay_halved_dffdk_1 (build/lib's Liberty holds no
# dffdk_1 yet).  Not run on this layout: char, sim, resim, energy, vmin,
# block, sta.

source [file join [Troot] flow magic draw.tcl]

namespace eval dffdk {}
set dffdk::cell dffdk_1
set dffdk::dev [draw::read_devices [file join [Troot] build $dffdk::cell $dffdk::cell.spice] $dffdk::cell]

# gaps (island opts) before every slot where a gate meets a diffusion
# column that its other neighbour makes taller than the gate's finger
proc dffdk::gaps {slots} {
    variable dev
    set n [llength $slots]
    set h {}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $slots $i] k v
        if {$k eq "g"} { lappend h [draw::wf $dev $v]; continue }
        set m 0
        foreach j [list [expr {$i-1}] [expr {$i+1}]] {
            if {$j < 0 || $j >= $n} continue
            lassign [lindex $slots $j] kj vj
            if {$kj eq "g"} { set m [expr {max($m, [draw::wf $dev $vj])}] }
        }
        lappend h $m
    }
    set gap [dict create]
    for {set i 1} {$i < $n} {incr i} {
        set a [lindex [lindex $slots [expr {$i-1}]] 0]; set b [lindex [lindex $slots $i] 0]
        if {($a eq "g") == ($b eq "g")} continue
        set hg [expr {$a eq "g" ? [lindex $h [expr {$i-1}]] : [lindex $h $i]}]
        set hc [expr {$a eq "g" ? [lindex $h $i] : [lindex $h [expr {$i-1}]]}]
        if {$hc > $hg + 1e-6} { dict set gap $i [draw::r poly_diff] }
    }
    return [expr {[dict size $gap] ? [list gap $gap] : {}}]
}
# centre of slot I of an island from its first slot's (as draw::island
# places abutting slots with the gaps of OPTS)
proc dffdk::xoff {slots opts i} {
    variable dev
    set cw [expr {[draw::r licon] + 2*[draw::r licon_gate]}]
    set gap [expr {[dict exists $opts gap] ? [dict get $opts gap] : {}}]
    set x 0; set wp 0
    for {set j 0} {$j <= $i} {incr j} {
        lassign [lindex $slots $j] k v
        set w [expr {$k eq "g" ? [draw::dl $dev $v] : $cw}]
        if {$j > 0} { set x [expr {$x + $wp/2.0 + $w/2.0 + ([dict exists $gap $j] ? [dict get $gap $j] : 0)}] }
        set wp $w
    }
    return $x
}
# poly of width L at x from y1 to y2 (a gate's extension to its contact)
proc dffdk::vpoly {x L y1 y2} { draw::poly [expr {$x-$L/2.0}] $y1 [expr {$x+$L/2.0}] $y2 }
# a strap from an N column's li1 top to the P column's li1 bottom at x
proc dffdk::strap {ni pi x} {
    set le [draw::r diff_licon_e]; set ld [draw::r li_licon_d]; set lw2 [expr {[draw::r li_w]/2.0}]
    draw::li $x [expr {[lindex [draw::slot_y $ni $x] 1] - $le + $ld - $lw2}] \
        $x [expr {[lindex [draw::slot_y $pi $x] 0] + $le - $ld + $lw2}]
}
# the li1 bottom (P) or top (N) of the contact column at x
proc dffdk::li_end {isl x which} {
    set le [draw::r diff_licon_e]; set ld [draw::r li_licon_d]
    lassign [draw::slot_y $isl $x] y1 y2
    return [expr {$which eq "top" ? $y2 - $le + $ld : $y1 + $le - $ld}]
}
# a met1 lane's plain label: a square of the lane's width centred at x on
# track y (the inner-node cut of tests/t_damage.tcl erases met1 inside it)
proc dffdk::lane_label {name x y} {
    set m1h [expr {[draw::m1w]/2.0}]
    box values [draw::um [expr {$x - $m1h}]] [draw::um [expr {$y - $m1h}]] \
        [draw::um [expr {$x + $m1h}]] [draw::um [expr {$y + $m1h}]]
    label $name c metal1
}
# the widest finger of DEVS; the gate length of D
proc dffdk::wmax {devs} {
    variable dev
    set m 0
    foreach d $devs { set m [expr {max($m, [draw::wf $dev $d])}] }
    return $m
}
proc dffdk::L {d} { variable dev; return [draw::dl $dev $d] }
# a geometric condition the floorplan relies on, checked in the caller
proc dffdk::need {cond what} {
    if {![uplevel 1 [list expr $cond]]} { error "dffdk_1.tcl: $what" }
}

proc dffdk::run {} {
    variable dev
    variable cell
    set H [T row height]
    # --- the topology this script draws: {d g s}, nf and device kind
    # kind: the template's device row (the keepers standard-Vt PMOS)
    set topo {
        XI1P {db D VPWR pfet_lvt} XI1N {db D VGND nfet_lvt} XPT {st CLK VPWR pfet_lvt}
        XPF {sf CLK VPWR pfet_lvt} XKT {st xt VPWR pfet} XKF {sf xf VPWR pfet}
        XNT {st D nt nfet_lvt} XNF {sf db nf nfet_lvt} XST {nt sf ft nfet_lvt}
        XSF {nf st ft nfet_lvt} XHT {st xt ft nfet_lvt} XHF {sf xf ft nfet_lvt}
        XFT {ft CLK VGND nfet_lvt} XTP {xt st VPWR pfet_lvt} XTN {xt st VGND nfet_lvt}
        XFP {xf sf VPWR pfet_lvt} XFN {xf sf VGND nfet_lvt}
        XL1PA {l1 xt VPWR pfet_lvt} XL1PB {qn qi l1 pfet_lvt} XL1NA {qn xt VGND nfet_lvt}
        XL1NB {qn qi VGND nfet_lvt} XL2PA {l2 xf VPWR pfet_lvt} XL2PB {qi qn l2 pfet_lvt}
        XL2NA {qi xf VGND nfet_lvt} XL2NB {qi qn VGND nfet_lvt}
        XO1P {Q qn VPWR pfet_lvt} XO1N {Q qn VGND nfet_lvt}
    }
    dict for {d row} $topo {
        set want [lrange $row 0 2]; set kind [lindex $row 3]
        if {![dict exists $dev $d]} { error "dffdk_1.tcl: netlist has no $d" }
        set got [list [dict get $dev $d d] [dict get $dev $d g] [dict get $dev $d s]]
        if {$got ne $want} { error "dffdk_1.tcl: $d is $got, the layout draws $want" }
        set nf [expr {$d in {XL1NA XL2NA XFT} ? 2 : 1}]
        if {[dict get $dev $d nf] != $nf} { error "dffdk_1.tcl: $d nf=[dict get $dev $d nf], the layout draws nf=$nf" }
        if {[dict get $dev $d model] ne [dict get [T device $kind] model]} {
            error "dffdk_1.tcl: $d is [dict get $dev $d model], the layout draws a $kind"
        }
    }
    if {[dict size $dev] != 27} { error "dffdk_1.tcl: netlist has [dict size $dev] devices, not 27" }

    set lic2 [expr {[draw::r licon]/2.0}]
    set lw [draw::r li_w]; set lw2 [expr {$lw/2.0}]
    set cw [expr {[draw::r licon] + 2*[draw::r licon_gate]}]
    set half [expr {[draw::r lvtn_s]/2.0}]
    set ld [draw::r li_licon_d]; set le [draw::r diff_licon_e]
    set pl [draw::r poly_licon]; set pld [draw::r poly_licon_d]
    set ps [draw::r poly_s]; set pw [draw::r poly_w]; set pdf [draw::r poly_diff]
    set lis [draw::r li_s]
    set cap [draw::r poly_endcap]
    # li1 half-extents of a contact pad: padv along its long side, lic2
    # across; poly half-extents of a pad: ppv (long side), pph (short side)
    set padv [expr {$lic2 + $ld}]
    set ppv [expr {$lic2 + $pld}]; set pph [expr {$lic2 + $pl}]
    # an end column's diffusion beyond its contact's centre
    set ce [expr {$lic2 + [draw::r diff_licon]}]
    # centre distance of a contact column's li1 from another li1 of one
    # li1 width, one li1 space between
    set clr [expr {$lw + $lis}]

    # --- vertical plan.  NMOS bottom / PMOS top edge: the generated LVTN
    # (gate grown by lvtn_grow) stays half an LVTN space inside the row edge
    lassign [draw::rows $dev] yN yP wN wP
    set nTop [expr {$yN + $wN}]
    if {$nTop + [draw::r nwell_ndiff] > [T well nwell_y] + 1e-6} {
        error "dffdk_1.tcl: NMOS finger [format %.3f $wN] too wide below the nwell"
    }
    if {$yP - $wP - [draw::r nwell_pdiff] < [T well nwell_y] - 1e-6} {
        error "dffdk_1.tcl: PMOS finger [format %.3f $wP] too wide for the nwell"
    }
    # the narrow N (the NOR's), the wide sense N (the foot, the stack, the
    # data pair) and their li1 tops; the PMOS bottom of the inverters and
    # the sense stage (the NOR's PMOS are wider: its own islands)
    set wNn [wmax {XL1NA XL1NB XL2NA XL2NB}]
    set wNw [wmax {XFT XST XNT XSF XNF}]
    set sNn [expr {$yN + $wNn - $le + $ld}]
    set sNw [expr {$yN + $wNw - $le + $ld}]
    set pBot [expr {$yP - [wmax {XI1P XKT XPT XPF XKF XTP XFP XO1P}]}]
    dffdk::need {[wmax {XI1N XTN XHT XHF XFN}] <= $wNw + 1e-6} "a narrow sense-stage NMOS wider than the stack"
    # contact levels:
    #   yLo  the NOR's gates, over its narrow N (as pterf_1's)
    #   yL1  the sense stage's N gates, licon pc_diff over the wide N and
    #        their 'h' li1 pads one li1 space over the columns' li1
    #   yPc  the P gates in the gap, licon pc_pdiff below the PMOS
    #   yB   XFN and XO1's gates, beside XO1N's taller columns
    #   yDc  the D contact, a poly space over XST's pad (and its li1 an li1
    #        space over XST's li1)
    set yLo [draw::g [expr {max($sNn + $lis + $padv, $yN + $wNn + [draw::r pc_diff] + $lic2)}]]
    set yL1 [draw::g [expr {max($yN + $wNw + [draw::r pc_diff] + $lic2, $sNw + $lis + $lic2)}]]
    set yPc [draw::g [expr {$pBot - [draw::r pc_pdiff] - $lic2}]]
    set yB [draw::g [expr {$yN + [draw::wf $dev XO1N] + [draw::r pc_diff] + $lic2}]]
    set yDc [draw::g [expr {max($yL1 + $ppv + $ps + $ppv, $yL1 + $lic2 + $lis + $padv)}]]
    # the horizontal tracks inside the rails (track 0 and the last lie under them)
    for {set j 1} {$j < [T row tracks] - 1} {incr j} { set t$j [draw::track_y $j] }
    # a track 5 via's li1 (XSF's, XTN/XTP's) an li1 space below the PMOS
    # columns' li1
    dffdk::need {$t5 + $lic2 + $lis <= $pBot + $le - $ld + 1e-6} "a track 5 via's li1 reaches the PMOS columns' li1"
    dffdk::need {$yPc - $padv >= $yL1 + $lic2 + $lis - 1e-6} "no li1 space between the N and the P contact levels"
    # CLK bar below the sense stage's PMOS
    set yCb2 [draw::g [expr {$pBot - $cap}]]
    set yCb1 [draw::g [expr {$yCb2 - $pw}]]
    dffdk::need {$yCb1 >= $yL1 + $ppv + $ps - 1e-6} "the CLK bar reaches the N contacts"
    # the D bar over the PMOS: a poly-to-diffusion space over it, below the
    # half poly space to the mirrored row
    set yT1 [draw::g [expr {$yP + $pdf}]]
    set yT2 [draw::g [expr {$yT1 + $pw}]]
    dffdk::need {$yT2 <= $H - $ps/2.0 + 1e-6} "the D bar over the PMOS comes nearer than half a poly space to the row edge"

    # --- horizontal plan
    # end column to cell edge: the generated implant (diffusion grown by
    # sdm_diff) stays the template's implant inset inside the edge, within
    # the implant rectangles the layout wrapper draws (which also covers
    # the diffusion and LVTN half-spaces)
    set mEdge [expr {max([draw::r diff_s]/2.0, [T well implant_inset] + [draw::r sdm_diff]) + $ce}]
    set mEdge [expr {max($mEdge, $half + [draw::r lvtn_grow] - $lic2 - [draw::r licon_gate])}]
    set brk [expr {[draw::r diff_s] + 2*$ce}]
    set sw [T site width]
    # the N row: three islands (the six odd nodes of the N graph: db xt xf
    # Q qn qi).  I: the input inverter's N, the sense stage spliced in at
    # its VGND (the foot's two fingers at its ends), XTN; B: XFN, XO1N; R:
    # the NOR as pterf_1's
    set sI {{c db} {g XI1N} {c VGND} {g XFT} {c ft} {g XST} {u nt} {g XNT} {c st} {g XHT} {c ft}
            {g XHF} {c sf} {g XNF} {u nf} {g XSF} {c ft} {g XFT} {c VGND} {g XTN} {c xt}}
    set sB {{c xf} {g XFN} {c VGND} {g XO1N} {c Q}}
    set sR {{c qn} {g XL1NB} {c VGND} {g XL1NA} {c qn} {g XL1NA} {c VGND}
            {g XL2NA} {c qi} {g XL2NA} {c VGND} {g XL2NB} {c qi}}
    set optI [dffdk::gaps $sI]; set optB [dffdk::gaps $sB]
    set rB [expr {[dffdk::xoff $sI $optI 20] + $brk}]
    set rR [expr {$rB + [dffdk::xoff $sB $optB 4] + $brk}]
    set span [expr {$rR + [dffdk::xoff $sR {} 12]}]
    # the width: the end columns mEdge inside the edges at least; the
    # columns centred in it, so the spare width lies at both ends (the
    # latch-up reach of the drc gate's array, in the header)
    set width [draw::g [expr {ceil(($span + 2*$mEdge) / $sw - 1e-9) * $sw}]]
    set x0 [draw::g [expr {($width - $span) / 2.0}]]
    set nI [draw::island n $x0 $yN $sI $dev $optI]
    lassign [dict get $nI x] i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 i16 i17 i18 i19 i20
    set nB [draw::island n [draw::g [expr {$x0 + $rB}]] $yN $sB $dev $optB]
    lassign [dict get $nB x] b0 b05 b1 b15 b2
    set nR [draw::island n [draw::g [expr {$x0 + $rR}]] $yN $sR $dev]
    set xs [dict get $nR x]
    lassign $xs q0 q05 q1 q15 q2 q25 q3 q35 q4 q45 q5 q55 q6

    # --- the P row over I: XI1P over XI1N; the sense stage's PMOS
    #   st |XKT| VPWR |XKF| sf |XPF| VPWR |XPT| st
    # XKF over XHF (one poly, xf), the sf column over the N sf column (one
    # strap), XPF lvtn_sd clear of XKF across sf; XKT left of XKF (its poly
    # joined to XHT's in the gap, xt); XTP over XTN (one poly, st) in an
    # island of its own with the xt column over the N one
    set pA [draw::island p $i0 $yP {{c db} {g XI1P} {c VPWR}} $dev [list at [list $i0 $i1 $i2]]]
    set xKF $i11
    set xSf $i12
    dffdk::need {$xSf >= $xKF + [L XKF]/2.0 + $cw/2.0 - 1e-6} "the sf column is too near XKF"
    set xPV1 [draw::g [expr {$xKF - ([L XKF] + $cw)/2.0}]]
    set xKT [draw::g [expr {$xPV1 - ([L XKT] + $cw)/2.0}]]
    set xSt [draw::g [expr {$xKT - ([L XKT] + $cw)/2.0}]]
    set xPF [draw::g [expr {max($xSf + ($cw + [L XPF])/2.0, $xKF + [L XKF]/2.0 + [draw::r lvtn_sd] + [L XPF]/2.0)}]]
    set xPV2 [draw::g [expr {$xPF + ([L XPF] + $cw)/2.0}]]
    set xPT [draw::g [expr {$xPV2 + ($cw + [L XPT])/2.0}]]
    set xSt2 [draw::g [expr {$xPT + ([L XPT] + $cw)/2.0}]]
    set pS [draw::island p $xSt $yP {{c st} {g XKT} {c VPWR} {g XKF} {c sf} {g XPF} {c VPWR} {g XPT} {c st}} \
        $dev [list at [list $xSt $xKT $xPV1 $xKF $xSf $xPF $xPV2 $xPT $xSt2]]]
    set xTV [draw::g [expr {$i19 - ([L XTP] + $cw)/2.0}]]
    dffdk::need {$xTV >= $xSt2 + $brk - 1e-6} "XPT's st column overlaps XTP's island"
    set pT [draw::island p $xTV $yP {{c VPWR} {g XTP} {c xt}} $dev [list at [list $xTV $i19 $i20]]]
    # the standard-Vt keepers clear every lvt PMOS gate (lvtn.3b: across
    # source/drain) and the lvt NMOS row below (lvtn.3a)
    set pg {}
    foreach isl [list $pA $pS $pT] { foreach x [dict get $isl x] d [dict get $isl dev] { if {$d ne ""} { lappend pg $d $x } } }
    foreach k {XKT XKF} {
        set xk [dict get $pg $k]
        dict for {d x} $pg {
            if {$d in {XKT XKF}} continue
            if {abs($x - $xk) - [L $k]/2.0 - [L $d]/2.0 < [draw::r lvtn_sd] - 1e-6} {
                error "dffdk_1.tcl: $k and $d closer than lvtn.3b"
            }
        }
        if {$yP - [draw::wf $dev $k] - $nTop < [draw::r lvtn_fet] - 1e-6} { error "dffdk_1.tcl: $k closer than lvtn.3a to the NMOS row" }
    }
    # B and R
    set pB [draw::island p $b0 $yP {{c xf} {g XFP} {c VPWR} {g XO1P} {c Q}} $dev [list at [dict get $nB x]]]
    dffdk::need {$b0 >= $i20 + $brk - 1e-6} "B too near I"
    set pR1 [draw::island p $q0 $yP {{c qn} {g XL1PB} {u l1} {g XL1PA} {c VPWR}} $dev [list at [lrange $xs 0 4]]]
    set pR2 [draw::island p $q4 $yP {{c VPWR} {g XL2PA} {u l2} {g XL2PB} {c qi}} $dev [list at [lrange $xs 8 12]]]

    # --- shared gate polys through the gap (the narrower of the two gates)
    foreach {ni pi} [list $nI $pA $nI $pS $nI $pT $nB $pB $nR $pR1 $nR $pR2] {
        foreach x [dict get $pi x] k [dict get $pi kind] dv [dict get $pi dev] {
            if {$k ne "g"} continue
            set i [lsearch -real [dict get $ni x] $x]
            if {$i < 0} continue
            set dn [lindex [dict get $ni dev] $i]
            if {$dn eq "" || [dict get $dev $dn g] ne [dict get $dev $dv g]} continue
            set Lm [expr {min([L $dv], [L $dn])}]
            dffdk::vpoly $x $Lm [lindex [dict get $ni yhi] $i] [lindex [dict get $pi ylo] [lsearch -real [dict get $pi x] $x]]
        }
    }
    # --- li1 straps crossing the gap (db, sf, xt; B's xf and Q; the NOR's qn and qi)
    foreach {ni pi x} [list $nI $pA $i0 $nI $pS $xSf $nI $pT $i20 $nB $pB $b0 $nB $pB $b2 \
                           $nR $pR1 $q0 $nR $pR2 $q6] {
        dffdk::strap $ni $pi $x
    }
    # --- supplies
    foreach isl [list $nI $nB $nR] {
        foreach x [draw::slot_xs $isl c VGND] { draw::to_rail $x $yN bottom }
    }
    foreach isl [list $pA $pS $pT $pB $pR1 $pR2] {
        foreach x [draw::slot_xs $isl c VPWR] { draw::to_rail $x $yP top }
    }
    # --- NOR combs below the NMOS: xt (XL1NA), xf (XL2NA)
    set yc2 [expr {$yN - $pdf - 0.005}]
    set yc1 [expr {$yc2 - $pw}]
    foreach {xa xb da db} [list $q15 $q25 XL1NA XL1NA $q35 $q45 XL2NA XL2NA] {
        set La [L $da]; set Lb [L $db]
        draw::poly [expr {$xa-$La/2.0}] $yc1 [expr {$xb+$Lb/2.0}] $yc2
        draw::poly [expr {$xa-$La/2.0}] $yc1 [expr {$xa+$La/2.0}] [expr {$yN-$cap}]
        draw::poly [expr {$xb-$Lb/2.0}] $yc1 [expr {$xb+$Lb/2.0}] [expr {$yN-$cap}]
    }
    set ntop [dict create]
    foreach x [dict get $nI x] y [dict get $nI yhi] { dict set ntop $x $y }

    # --- CLK, left: XFT's first finger, its contact a poly space left of
    # XST's poly, li1 up the CLK pin's x track (the crossing nearest it)
    set xFc [draw::g [expr {$i5 - [L XST]/2.0 - $ps - $pph}]]
    dffdk::need {$xFc - $pph >= $i2 + $cw/2.0 + $pdf - 1e-6} "XFT's contact pad reaches the VGND column"
    dffdk::vpoly $i3 [L XFT] [dict get $ntop $i3] $yL1
    draw::pc $xFc $yL1 v h
    set kC [draw::track_k $xFc]
    set xCpin [draw::track_x $kC]
    dffdk::need {abs($xCpin - $xFc) <= $padv - $lw2 + 1e-6} "the CLK pin's x track is off XFT's contact"
    dffdk::need {$xCpin - $lw2 >= $i2 + $lw2 + $lis - 1e-6} "the CLK li1 reaches the VGND column's"
    draw::li $xCpin $yL1 $xCpin $t7
    draw::via $xCpin $t4 h
    # --- sf, left: XST's contact, li1 down to a track 3 via an li1 space
    # right of the ft column's li1
    dffdk::vpoly $i5 [L XST] [dict get $ntop $i5] $yL1
    draw::pc $i5 $yL1 v h
    dffdk::need {$i5 - $padv >= $xFc + $padv + $lis - 1e-6} "XST's and XFT's contact li1 too near"
    set xSv [draw::g [expr {max($i5, $i4 + $clr)}]]
    draw::li $xSv $t3 $xSv $yL1
    draw::via $xSv $t3 h
    # --- D: XI1's shared poly up over XI1P to a bar over the PMOS, down a
    # poly line pdf clear of the sense PMOS's st column to XNT's gate;
    # one contact on that line, its li1 to the D pin (the x track right of
    # the CLK pin's)
    set xD [draw::g [expr {$xSt - $ce - $pdf - $pw/2.0}]]
    dffdk::need {$xD - $pw/2.0 < $i7 + [L XNT]/2.0 && $xD + $pw/2.0 > $i7 - [L XNT]/2.0} "the D line misses XNT's gate"
    dffdk::need {$xD - $pw/2.0 >= $i5 + [L XST]/2.0 + $ps - 1e-6} "the D line is too near XST's poly"
    set yXNTtop [expr {$yDc - $ppv}]
    dffdk::vpoly $i7 [L XNT] [dict get $ntop $i7] $yDc
    draw::poly [expr {$xD - $pw/2.0}] $yXNTtop [expr {$xD + $pw/2.0}] $yT2
    set LI1 [expr {min([L XI1N], [L XI1P])}]
    draw::poly [expr {$i1 - $LI1/2.0}] $yT1 [expr {$xD + $pw/2.0}] $yT2
    draw::poly [expr {$i1 - $LI1/2.0}] $yP [expr {$i1 + $LI1/2.0}] $yT2
    set xDc [draw::g [expr {$xSt - $lw2 - $lis - $lic2}]]
    dffdk::need {abs($xDc - $xD) < $pph + $pw/2.0} "the D contact's pad misses the D line"
    draw::pc $xDc $yDc v v
    set xDpin [draw::track_x [expr {$kC + 1}]]
    dffdk::need {$xDpin <= $xDc + 1e-6} "the D pin's x track lies right of the D contact"
    dffdk::need {$xDpin - $lw2 >= $xCpin + $lw2 + $lis - 1e-6} "the D and CLK li1 too near"
    draw::li $xDpin $yDc $xDc $yDc
    draw::li $xDpin $yDc $xDpin $t7
    # --- st: the N st column's li1, a jog to the P st column (left of it,
    # clear of XNT's D line), up into it; XSF's contact (li1 up to track
    # 5), XPT's st column (li1 down to track 5), XTN/XTP's contact (li1 up
    # to track 5, an li1 space left of the xt strap); track 5 joins them
    dffdk::need {$xSt - $lw2 - $lis >= $xDc + $lic2 - 1e-6} "the st li1 reaches the D contact's"
    set yJ [expr {$sNw - $lw2}]
    draw::li $xSt $yJ $i8 $yJ
    draw::li $xSt $yJ $xSt [expr {[dffdk::li_end $pS $xSt bottom] + $lw2}]
    draw::via $xSt $t5 h
    dffdk::vpoly $i15 [L XSF] [dict get $ntop $i15] $yL1
    draw::pc $i15 $yL1 v h
    draw::li $i15 $yL1 $i15 $t5
    draw::via $i15 $t5 h
    draw::li $xSt2 $t5 $xSt2 [expr {[dffdk::li_end $pS $xSt2 bottom] + $lw2}]
    draw::via $xSt2 $t5 h
    set xTc [draw::g [expr {min($i19, $i20 - $clr)}]]
    dffdk::need {$xTc - $pph >= $i19 - [L XTN]/2.0 - 1e-6} "XTN's contact leaves its gate"
    draw::pc $xTc $yL1 v v
    draw::li $xTc $yL1 $xTc $t5
    draw::via $xTc $t5 h
    draw::m1 $xSt $t5 $xTc $t5
    # a plain label st (not a port; it names the net) on the track 5 lane
    # midway between the strap's via and XSF's, across the lane's whole
    # width: erasing met1 inside it leaves the drains of XNT, XHT and XKT
    # on one side and XSF's gate, XPT's drain and XTN/XTP's gates on the
    # other (the inner-node cut of tests/t_damage.tcl, template row field
    # damage inner)
    dffdk::lane_label st [draw::g [expr {($xSt + $i15) / 2.0}]] $t5
    # --- xt: XHT's poly up to a contact under XKT (between the st and
    # VPWR columns' li1), joined to XKT's gate; via on track 6 to the xt
    # strap; down the strap to track 2 and the NOR (q1.5, contact at yLo)
    set xXt $xKT
    dffdk::need {$xXt - $lic2 - $lis >= $xSt + $lic2 - 1e-6 && $xXt + $lic2 + $lis <= $xPV1 - $lic2 + 1e-6} "XKT's contact li1 too near the P columns"
    dffdk::need {$i9 - [L XHT]/2.0 < $xXt + $pph} "XHT's poly misses XKT's contact"
    dffdk::need {$xXt - $pph >= $i7 + [L XNT]/2.0 + $ps - 1e-6} "XKT's contact pad is too near XNT's poly"
    # XHT's poly ends a poly space below XKF's end cap (the notch under
    # XKT's end cap right of the link is then a poly space high)
    set yHt [draw::g [expr {$yCb2 - $ps}]]
    dffdk::need {$yHt >= $yPc - $ppv - 1e-6} "XHT's poly misses XKT's contact pad"
    dffdk::vpoly $i9 [L XHT] [dict get $ntop $i9] $yHt
    draw::pc $xXt $yPc v v
    draw::poly [expr {$xXt - $pph}] $yPc [expr {$xXt + $pph}] [lindex [draw::slot_y $pS $xKT] 0]
    draw::li $xXt $yPc $xXt $t6
    draw::via $xXt $t6 h
    draw::via $i20 $t6 h
    draw::m1 $xXt $t6 $i20 $t6
    draw::via $i20 $t2 h
    draw::pc $q15 $yLo v v
    draw::li $q15 $yLo $q15 $t2
    draw::via $q15 $t2 h
    draw::m1 $i20 $t2 $q15 $t2
    # --- xf: XHF/XKF's contact under XKF, li1 up to track 7, on to B's
    # xf strap; down it to track 4 and the NOR (q4.5)
    dffdk::need {$xKF - $lic2 - $lis >= $xPV1 + $lic2 - 1e-6 && $xKF + $lic2 + $lis <= $xSf - $lic2 + 1e-6} "XKF's contact li1 too near the P columns"
    draw::pc $xKF $yPc v v
    draw::li $xKF $yPc $xKF $t7
    draw::via $xKF $t7 h
    draw::via $b0 $t7 h
    draw::m1 $xKF $t7 $b0 $t7
    draw::via $b0 $t4 h
    draw::pc $q45 $t4 v v
    draw::via $q45 $t4 h
    draw::m1 $b0 $t4 $q45 $t4
    # --- CLK, right: XPF and XPT joined by a bar below the PMOS, on to
    # XFT's second finger, whose poly rises to it; one contact on that
    # finger (yL1), via on track 4; track 4 from the CLK pin's li1
    draw::poly [expr {$xPF - [L XPF]/2.0}] $yCb1 [expr {$i17 + [L XFT]/2.0}] $yCb2
    dffdk::vpoly $i17 [L XFT] [dict get $ntop $i17] $yCb2
    dffdk::need {$i17 + [L XFT]/2.0 + $ps <= $i19 - [L XTN]/2.0 + 1e-6} "XFT's poly too near XTN's"
    draw::pc $i17 $yL1 v h
    draw::li $i17 $yL1 $i17 $t4
    draw::via $i17 $t4 h
    draw::m1 $xCpin $t4 $i17 $t4
    # --- db: the db strap on track 2 to XNF's contact (an li1 space right
    # of the sf strap, li1 down to track 2)
    set xNc [draw::g [expr {max($i13, $xSf + $clr)}]]
    dffdk::need {$xNc + $pph <= $i13 + [L XNF]/2.0 + 1e-6} "XNF's contact pad leaves its gate"
    dffdk::vpoly $i13 [L XNF] [dict get $ntop $i13] $yL1
    draw::pc $xNc $yL1 v v
    draw::li $xNc $t2 $xNc $yL1
    draw::via $xNc $t2 h
    draw::via $i0 $t2 h
    draw::m1 $i0 $t2 $xNc $t2
    # --- ft: track 1 over the sense stage's three ft columns
    foreach x [draw::slot_xs $nI c ft] { draw::via $x $t1 h }
    draw::m1 $i4 $t1 $i16 $t1
    # --- sf lane (track 3): XST's via, the sf strap, XFN/XFP's contact
    set xF [draw::g [expr {max($b05, $b0 + $clr)}]]
    set yBc [draw::g [expr {max($yB, $t3)}]]
    draw::pc $xF $yBc v v
    draw::li $xF $yBc $xF $t3
    draw::via $xF $t3 h
    draw::via $xSf $t3 h
    draw::m1 $xSv $t3 $xF $t3
    # a plain label sf on the lane, midway between XST's via and the
    # strap: it names the net in the extracted netlists, so that the
    # acceptance session reads the node the template row's `hold` names
    # (st is named by its label above)
    dffdk::lane_label sf [draw::g [expr {($xSv + $xSf) / 2.0}]] $t3
    # --- qn lane (track 1): XO1 (li1 down over its gate), q0, q2, XL2NB/PB
    draw::pc $b15 $yB v v
    draw::li $b15 $yB $b15 $t1
    draw::via $b15 $t1 h
    draw::via $q0 $t1 h
    draw::via $q2 $t1 h
    draw::pc $q55 $yLo v v
    draw::li $q55 $yLo $q55 $t1
    draw::via $q55 $t1 h
    draw::m1 $b15 $t1 $q55 $t1
    # --- qi lane (track 3): XL1NB/PB (q0.5), q4 (N strap up), q6
    draw::pc $q05 $t3 v v
    draw::via $q05 $t3 h
    draw::li $q4 [expr {[dffdk::li_end $nR $q4 top] - $lw2}] $q4 $t3
    draw::via $q4 $t3 h
    draw::via $q6 $t3 h
    draw::m1 $q05 $t3 $q6 $t3

    # --- frame
    draw::rails $width
    draw::wells $width

    # --- pins (port order of the template's cell row)
    set idx [draw::port_idx $cell]
    # D and CLK: their li1 up to track 7; crossings on tracks 6 and 7
    draw::pin D $xDpin $t6 [dict get $idx D] input
    draw::pin CLK $xCpin $t6 [dict get $idx CLK] input
    # Q: the x track left of the Q column, tracks 6 and 7
    set kQ [expr {int(floor(($b2 - [T tracks x offset]) / [T tracks x pitch]))}]
    set xQ [draw::track_x $kQ]
    draw::p locali [expr {$xQ - $lw2}] [expr {$t6 - $lw2}] [expr {$b2 + $lw2}] [expr {$t7 + $lw2}]
    draw::pin Q $xQ $t6 [dict get $idx Q] output
    set rw [expr {[T rail width]/2.0}]
    draw::spin VPWR metal1 0 [expr {$H-$rw}] $width [expr {$H+$rw}] [dict get $idx VPWR] power
    draw::spin VGND metal1 0 [expr {-$rw}] $width $rw [dict get $idx VGND] ground
    # body labels: small boxes on the well / substrate over I's VGND column
    set yv [expr {([T well nwell_y] + $pBot) / 2.0}]
    draw::spin VPB nwell $i2 $yv [expr {$i2+0.1}] [expr {$yv+0.1}] [dict get $idx VPB] power
    draw::spin VNB pwell $i2 $nTop [expr {$i2+0.1}] [expr {$nTop+0.1}] [dict get $idx VNB] ground
    puts "dffdk_1.tcl: levels yN $yN yLo $yLo yL1 $yL1 yDc $yDc yPc $yPc yB $yB pBot $pBot D bar $yT1-$yT2;\
          x0 $x0 span [format %.3f $span] B at $b0 R at $q0, P st $xSt XKT $xKT XKF $xKF XPF $xPF XPT $xPT st $xSt2 XTP $i19;\
          pins D $xDpin CLK $xCpin Q $xQ, width $width ([expr {round($width / $sw)}] sites)"
    return $width
}

set cell_width [dffdk::run]
