# The acceptance session of a flop (use case 1 of the joulatch
# specification): energy per cycle with returned charge counted, leakage,
# and the D-Q delay against frequency; for a square-clocked flop also the
# crossover energy under slow clock ramps, the same flop on the sine clock
# and the figure an ideal clock source would give.
#   tclsh flow/energy.tcl CELL CORNER ?-netlist PATH?
#       one ngspice session (one thread) on the extracted netlist with R and
#       C (build/CELL/CELL.pex_CORNER.spice), writes build/CELL/energy_CORNER.dict
#       and prints its report with "GATE energy: PASS|FAIL".  Each mode first
#       deletes the dict it writes, so a run that errors or is killed leaves
#       none (the Makefile's rule of the dict then fails); a run that measured
#       every figure writes its dict whatever the verdict.
#   tclsh flow/energy.tcl CELL CORNER -resim ?-netlist PATH?
#       the independent re-simulation of every energy and leakage figure
#       (benches of its own, see the part "independent re-simulation"),
#       writes build/CELL/eresim_CORNER.dict; compared by
#       `tclsh flow/writers.tcl check-energy CELL CORNER`
#
# A sine-clocked flop (the row's clocking sine: the power-clock PCLK).  The
# session holds two instances of the cell on sources of their own:
#  - X1, the D-Q sweep (moved here from the simulation gate): an ideal PWL D,
#    D 0,1,0 at each frequency of the sweep (T sim f_sweep_extra and the
#    frequencies of the char index), edges at the characterised setup
#    interpolated over PCLK slew (outside the characterised range: T char
#    d_lead periods early); captures and D-Q delay (D 50 % to Q 50 %).
#  - XE, the energy instance: PCLK from its own sine source (VPE, in series
#    with VPH, a second sine that is zero but in the leakage cases),
#    VPWR and VPB from one source of their own (VPWE; a tap ties the n-well to
#    VPWR), D from a bench inverter (T energy driver) on a supply of its own
#    (VDRV) whose input is an ideal PWL, Q loaded by T energy load through a
#    0 V ammeter (VQL).  At each sweep frequency the pattern T energy cycles
#    (D held 0, D toggling every cycle, D held 1), D edges at the PCLK trough.
#    Power of a source: p = -v * i (ngspice's i runs into the + terminal);
#    PCLK: pc on VPE/VPH, delivered = integral of its positive part, returned
#    = of its negative part; VPWR: pv on VPWE; driver: on VDRV; load:
#    v(VPWR) times the positive part of i(VQL) while v(Q) lies between 0 and
#    v(VPWR), i.e. VPWR times the charge that flows into the Q load while
#    the cell charges it from rail to rail (what Q gains beyond the rails
#    comes by coupling, not from VPWR): what VPWR spends charging the load,
#    C V^2 per rising Q (half stored in the load, half spent in the cell's
#    output PMOS).  That part is inside VPWR's figure and the
#    total, not apart from them: the cell's figures include charging T
#    energy load on Q, and load tells how much.  Energies are .meas integrals over
#    whole PCLK periods (idle: trough to trough, also split into the rising
#    and the falling half, from the settle on but not the segment's last
#    cycle, whose closing trough holds the next D edge; toggling: from T
#    energy window_phase periods before the trough, so that each window holds
#    its own D edge), per cycle.
#  - Leakage, on XE: PCLK from its trough at t = 0 up to its peak over half a
#    period of T pclk f_min (a rising edge that captures D) and held there, or
#    on down to its trough and held there (VPH's delayed sine cancels VPE's
#    from the held level on); D held by the driver; the mean of pc and pv
#    over T energy leak_window after T energy leak_settle.
# A square-clocked flop (clocking square; the bench's clock node is PCLK
# whatever the pin's name, sp_node).  The same frequencies, D pattern, load,
# D driver and integration as above; two instances:
#  - XE, the energy instance, clocked by the bench's clock driver (T square
#    driver): an inverter chain on a supply of its own (VCK) from an ideal
#    square input (VCIN, of transition in_slew, complemented when the stage
#    count is odd), reaching the pin through RCK (1 mOhm: the driver alone,
#    the sharp point; or R = ramp / (ln 4 x the clock pin's characterised
#    capacitance) for a slower ramp).  A second chain from the same input on
#    a supply of its own (VCK0) drives nothing; the clock part of XE is
#    VCK's energy less VCK0's (delivered and returned parts likewise): what
#    the driver spends because of the clock pin, its C V^2 and the cell's
#    load on the edge; both supplies' own figures are kept (clock_supply,
#    clock_unloaded).  The chain's delay is measured first (a calibration
#    case per RCK value at T pclk f_min, D held 0: the pin's 50 % crossings
#    against the input's), and every case after advances the input by it,
#    so that the pin's crossings lie where sp_ref places the clock's
#    (rising) and half a period later (falling); the input's first edge
#    comes a period late, so that no advance reaches before t = 0 (cycle 0
#    has no clock edge; it is not measured).  The pin's 20-80 % rise and
#    fall and its 50 % crossings are measured in the first measured cycle.
#  - XI, on an ideal clock source: VIS (PULSE) in series with VIN (SIN),
#    whose energy is integrated as PCLK's above (delivered, returned); its D
#    from the ideal PWL VD through RDX or from a driver inverter of its own
#    (VDRI) through RDI (the other resistor 1 TOhm; its Q load CLI set per
#    case).  In the energy case at each sweep frequency XI runs the D-Q
#    sweep (as X1 above: an ideal square at sp_clk_slew's default, the sharp
#    transition; D at the characterised setup at that transition; Q loaded
#    by the middle char load); at T pclk f_min, beside the crossover cases
#    of XE, the energy pattern on an ideal square of the char index's second transition (en_ideal_slew)
#    (the figure named "ideal source": a linear-ramp source takes back most
#    of the charge it put into the pin, so its integral is not what a clock
#    driver spends) and on the sine of a sine-clocked flop's PCLK (the same
#    flop at equal clock shape); leakage: the clock held low (after one high
#    pulse, so that Q = D) or high by VIS, an ideal DC level, so that the
#    driver's own leakage is not charged to the flop, D held by XI's driver.
#  Cases: the calibrations; at every sweep frequency the energy pattern on
#  XE (the driver alone) with the sweep on XI; at T pclk f_min the crossover
#  on XE at each clock transition of the char index and of T square ramps
#  besides the least (the sharp point, which is the energy case at f_min),
#  XI taking the ideal source and then the sine in these cases; leakage
#  (clock low or high, D 0 or 1).
# Verdict (a gate): PASS when every sweep frequency from T pclk f_min to
# f_max captures (X1; XI for a square-clocked flop), Q of each energy
# instance follows D from the settle on over the energy pattern at those
# frequencies (and in every crossover, ideal-source and sine case), Q equals
# D in each leakage case, every measure was read, and, for a row that
# names them, its precharged nodes hold at T pclk f_min (`hold`) and its own
# clocking gives the lower energy than its `alt` shape (en_alt, en_hold).  The energy and leakage figures themselves are printed scores, not
# limits; for a sine-clocked flop the paper's claims ("A 225 MHz Resonant
# Clocked ASIC Chip", sections 3.2 and 5) are recomputed and printed, never
# gated.
set here [file dirname [file normalize [info script]]]
source [file join $here sim.tcl]
source [file join $here char.tcl]

# --- the pattern ---------------------------------------------------------
# dict: bits (one per cycle), idle0 idle1 (measured cycles), rise fall
# (measured toggling cycles whose bit rises / falls), n (cycles)
proc en_pattern {} {
    set c [T energy cycles]
    foreach k {idle0 toggle idle1} { if {![dict exists $c $k] || [dict get $c $k] < 1} { error "T energy cycles: no $k" } }
    set s [T energy settle]
    set n0 [dict get $c idle0]; set nt [dict get $c toggle]; set n1 [dict get $c idle1]
    if {$s + 1 >= $n0 || $s + 1 >= $n1 || $s + 2 > $nt} { error "T energy settle $s leaves no measured cycle" }
    if {($nt - $s) % 2} { error "T energy cycles: the measured toggling cycles must be even (as many rises as falls)" }
    set bits {}
    for {set k 0} {$k < $n0} {incr k} { lappend bits 0 }
    for {set k 0} {$k < $nt} {incr k} { lappend bits [expr {($k + 1) % 2}] }
    if {[lindex $bits end] != 0} { error "T energy cycles: toggling must end on 0 (an even count)" }
    for {set k 0} {$k < $n1} {incr k} { lappend bits 1 }
    set p [dict create bits $bits n [llength $bits] idle0 {} idle1 {} rise {} fall {}]
    # idle: from the settle on, and not the segment's last cycle, whose end
    # (a trough) holds the next D edge
    for {set k $s} {$k < $n0 - 1} {incr k} { dict lappend p idle0 $k }
    for {set k [expr {$n0 + $s}]} {$k < $n0 + $nt} {incr k} {
        dict lappend p [expr {[lindex $bits $k] ? "rise" : "fall"}] $k
    }
    for {set k [expr {$n0 + $nt + $s}]} {$k < $n0 + $nt + $n1 - 1} {incr k} { dict lappend p idle1 $k }
    return $p
}
# the sweep frequencies, the same list for both clockings: T sim
# f_sweep_extra and the frequencies of the sine index (T pclk f_max,
# f_nominal, f_min, T char f_extra); for a sine-clocked flop also the
# frequency of every clock transition of its char dict D (the same ones
# when the dict is the template's)
proc en_freqs {d} {
    set fl [concat [T sim f_sweep_extra] [T pclk f_max] [T pclk f_nominal] [T pclk f_min] [T char f_extra]]
    if {![dict exists $d cell]} { error "char dict without 'cell'" }
    if {[sp_clocking [dict get $d cell]] eq "sine"} {
        foreach sl [dict get $d index_slew] { lappend fl [sp_slew_freq $sl] }
    }
    return [lsort -real -unique [lmap x $fl {format %.6g $x}]]
}
# the driver inverter's lines: input IN, output OUT, supply SUP
proc en_driver {name in out sup} {
    set dr [T energy driver]
    set n [dict get [T device [dict get $dr n]] model]
    set p [dict get [T device [dict get $dr p]] model]
    set l [dict get $dr l]
    return "X${name}N $out $in 0 0 $n W=[dict get $dr wn] L=$l nf=1 m=1\nX${name}P $out $in $sup $sup $p W=[dict get $dr wp] L=$l nf=1 m=1\n"
}
# the bench nodes of CELL's ports for an energy instance (rs_inst's map,
# keyed by the bench node, sp_node): D, clock, Q and VPWR/VPB on the nets named
proc en_map {cell {dn DE} {cn PCLKE} {qn QE} {vn VPWRE}} {
    return [dict create [sp_node $cell [cell_get $cell data]] $dn [sp_node $cell [cell_get $cell clock]] $cn \
        [sp_node $cell [cell_get $cell out]] $qn VPWR $vn VPB $vn]
}
# the .meas lines of the energy windows of pattern P at period T: each
# vector of VECS (with the suffix SFX of the instance) over the idle
# segments (trough to trough) and the toggling one (from window_phase
# periods before the trough), and the total pt (pt SFX) over each idle
# cycle's rising and falling half and each toggling window
proc en_meas {p T sfx vecs} {
    set ph [T energy window_phase]
    set c ""
    foreach seg {idle0 idle1} {
        set ks [dict get $p $seg]
        set a [expr {[lindex $ks 0]*$T}]; set b [expr {([lindex $ks end]+1)*$T}]
        foreach v $vecs { append c "meas tran ${seg}_$v$sfx integ $v$sfx from=$a to=$b\n" }
        foreach k $ks {
            append c "meas tran ${seg}_r$k$sfx integ pt$sfx from=[expr {$k*$T}] to=[expr {($k+0.5)*$T}]\n"
            append c "meas tran ${seg}_f$k$sfx integ pt$sfx from=[expr {($k+0.5)*$T}] to=[expr {($k+1)*$T}]\n"
        }
    }
    set ks [lsort -integer [concat [dict get $p rise] [dict get $p fall]]]
    set a [expr {([lindex $ks 0]-$ph)*$T}]; set b [expr {([lindex $ks end]+1-$ph)*$T}]
    foreach v $vecs { append c "meas tran toggle_$v$sfx integ $v$sfx from=$a to=$b\n" }
    foreach k $ks { append c "meas tran toggle_w$k$sfx integ pt$sfx from=[expr {($k-$ph)*$T}] to=[expr {($k+1-$ph)*$T}]\n" }
    return $c
}
# the PWL of the driver's input for pattern P at frequency f (the
# complement of D; edges at the trough, T char d_lead before the clock's
# 50 % rising crossing, with the least D transition of the template)
proc en_din {corner f p} {
    set vdd [Tcorner $corner vdd]
    set T [expr {1.0/$f}]
    set bits [dict get $p bits]; set n [dict get $p n]
    set ds [lindex [T char dslews] 0]
    set edges {}
    for {set k 1} {$k < $n} {incr k} {
        if {[lindex $bits $k] != [lindex $bits $k-1]} {
            lappend edges [list [expr {[sp_ref $corner $f $k] - [T char d_lead]*$T}] [expr {[lindex $bits $k] ? 0 : $vdd}]]
        }
    }
    set in0 [expr {[lindex $bits 0] ? 0 : $vdd}]
    return [en_ramp_points [sp_pwl $in0 $edges $ds]]
}
# a PWL list with every ramp cut into T energy ramp_points equal pieces:
# ngspice puts a time point on every corner of a PWL source, so the
# driver's short-circuit current is sampled through its input's edge
# whatever the print step (at T spice steps_per_period the toggling
# driver's energy at 5 MHz came out 5.5 % under a 0.1 ns step's; with the
# ramps cut in 8, 2 %; dffdk_1 tt, 2026-12-17)
proc en_ramp_points {pwl} {
    set n [T energy ramp_points]
    if {![string is integer -strict $n] || $n < 1} { error "T energy ramp_points '$n' is not a count" }
    set out {}
    set prev {}
    foreach {t v} $pwl {
        if {[llength $prev]} {
            lassign $prev t0 v0
            if {$v != $v0} {
                for {set k 1} {$k < $n} {incr k} {
                    lappend out [expr {$t0 + ($t - $t0)*$k/double($n)}] [expr {$v0 + ($v - $v0)*$k/double($n)}]
                }
            }
        }
        lappend out $t $v
        set prev [list $t $v]
    }
    return $out
}

# --- the session deck of a sine-clocked flop ------------------------------------
# control text of one energy case at frequency f: the pattern's D through
# the driver, X1 held (its PCLK parked at its trough)
proc en_case {name corner f {cell ""}} {
    lassign [sp_pclk_levels $corner] vo va
    set T [expr {1.0/$f}]
    set p [en_pattern]
    set n [dict get $p n]
    set c "alter @vp\[sin\] = [sp_vec [list $vo $va $f 1 0 -90]]\n"
    append c "alter @vpe\[sin\] = [sp_vec [sp_sin_args $corner $f]]\n"
    append c "alter @vph\[sin\] = [sp_vec [list 0 0 $f 0 0 90]]\n"
    append c "alter @vdin\[pwl\] = [sp_vec [en_din $corner $f $p]]\n"
    append c "[sp_tran [expr {$T/[T spice steps_per_period]}] [expr {$n*$T}]]\n"
    append c "echo \"@@CASE $name\"\n"
    append c [en_lets]
    append c [en_meas $p $T "" {pt pc pcp pcn pv pd plp}]
    # Q of every cycle at the sample
    for {set k 0} {$k < $n} {incr k} {
        append c "meas tran q$k find v(qe) at=[expr {[sp_ref $corner $f $k] + [T sim sample_phase]*$T}]\n"
    }
    if {$cell ne ""} { append c [en_hold_meas $cell $corner $f $p $T] }
    append c "destroy all\n"
    return $c
}
# the alt run's deck (see below): XA alone, the pattern at each of
# en_alt_freqs as case altF
proc en_alt_deck {cell corner netlist} {
    set vdd [Tcorner $corner vdd]
    set deck [sp_header $corner $netlist "energy $cell $corner, the [en_alt $cell] clock"]
    append deck ".options [T energy spice_options]\nVDIN DIN 0 pwl(0 $vdd 1e-9 $vdd)\n"
    append deck [en_alt_lines $cell $corner] ".control\n"
    set p [en_pattern]
    set n [dict get $p n]
    set d50 [dict get [sp_levels $corner] d50]
    foreach f [en_alt_freqs] {
        set T [expr {1.0/$f}]
        append deck [en_alt_cin $corner $f]
        append deck "alter @vdin\[pwl\] = [sp_vec [en_din $corner $f $p]]\n"
        append deck "[sp_tran [expr {$T/[T spice steps_per_period]}] [expr {$n*$T}]]\n"
        append deck "echo \"@@CASE alt$f\"\n" [en_alt_lets] [en_meas $p $T a {pt pc pcp pcn pv pd plp pk pk0}]
        for {set k 0} {$k < $n} {incr k} {
            append deck "meas tran q${k}a find v(qa) at=[expr {[sp_ref $corner $f $k] + [T sim sample_phase]*$T}]\n"
        }
        # clock-to-Q of XA in the first measured rising and falling cycle:
        # the pin's 50 % rising crossing to Q's 50 % crossing
        foreach e {rise fall} {
            set k [lindex [dict get $p $e] 0]
            set td [expr {[sp_ref $corner $f $k] - [T char d_lead]*$T}]
            append deck "meas tran cka_$e when v(pclka)=$d50 rise=1 td=$td\nmeas tran qa_$e when v(qa)=$d50 $e=1 td=$td\n"
        }
        append deck "destroy all\n"
    }
    append deck "echo \"@@END\"\n.endc\n.end\n"
    return $deck
}
# the parsed results of RES with those of RES2 added case by case
proc en_res_merge {res res2} {
    dict for {c ms} $res2 {
        if {[dict exists $res $c]} { error "case $c in both runs" }
        dict set res $c $ms
    }
    return $res
}
# --- the other clock shape of a sine-clocked row (its `alt`) ----------------------
# A row that names `alt square` is measured on the bench's square clock
# too, in a run of its own beside the session (build/CELL/run_energy_CORNER/
# alt_CORNER.sp: one instance only, so that the session's other cases do not
# carry it): XA, clocked by the bench's clock driver (T square driver, the
# chain of the square session, en_chain, written to the pin without a
# resistor; the same chain unloaded beside it), D through a driver of its
# own from the pattern's DIN (the session's en_din), runs the energy pattern
# at T pclk f_min and f_nominal (en_alt_freqs: the two ends of the flops'
# range, each a sweep frequency), cases altF, beside XE's cases eF on the
# sine in the session.  Its clock-to-Q (the pin's 50 % rising crossing to Q's 50 %)
# is read in the first measured rising and falling toggling cycle.  The chain's input
# crosses 50 % where sp_ref places the clock's rising crossing and half a
# period later; its delay (a few ns, calibrated away in the square session)
# is not taken off here, so the pin's edges come that much late, against a
# D edge T char d_lead periods earlier.  Its figures: en_read's keys with
# the clock part the driver's supply less the unloaded chain's (as the
# square session's XE); the session's verdict adds that the row's own
# clocking gives the lower energy per cycle in every segment at each of
# these frequencies.
proc en_alt_freqs {} {
    return [lsort -real -unique [list [format %.6g [T pclk f_min]] [format %.6g [T pclk f_nominal]]]]
}
proc en_alt {cell} {
    if {![dict exists [T cell $cell] alt]} { return "" }
    set a [cell_get $cell alt]
    if {$a ne "square" || [sp_clocking $cell] ne "sine"} {
        error "cell $cell: alt '$a' on a [sp_clocking $cell]-clocked row (only `alt square` on a sine-clocked row is built)"
    }
    return $a
}
proc en_alt_lines {cell corner} {
    set vdd [Tcorner $corner vdd]
    set v1 [en_sq_in_low $corner]
    set s "* XA: the row's alt clock shape: the bench's clock driver (chain CKA on VCKA, the same chain unloaded on VCKA0) from the ideal input VCINA; VPWR/VPB (VPWA), D driver (VDRA) from DIN, load ammeter (VQLA)\n"
    append s "VCINA CKINA 0 pulse($v1 $v1 0 1e-9 1e-9 1e-9 1)\nVCKA VCKA 0 $vdd\nVCKA0 VCKA0 0 $vdd\n"
    append s [en_chain CKA CKINA PCLKA VCKA] [en_chain CKAU CKINA CKAUO VCKA0]
    append s "VPWA VPWRA 0 $vdd\nVDRA VDRA 0 $vdd\n" [en_driver DRA DIN DA VDRA]
    append s [rs_inst $cell XA [en_map $cell DA PCLKA QA VPWRA]] "VQLA QA QAL 0\nCLA QAL 0 [T energy load]\n"
    return $s
}
# the chain input of XA at frequency F (see above)
proc en_alt_cin {corner f} {
    set vdd [Tcorner $corner vdd]
    set r [sp_ramp [dict get [en_sq_driver] in_slew]]
    set T [expr {1.0/$f}]
    set v1 [en_sq_in_low $corner]; set v2 [expr {$v1 == 0 ? $vdd : 0}]
    return "alter @vcina\[pulse\] = [sp_vec [list $v1 $v2 [expr {[sp_ref $corner $f 0] - $r/2}] $r $r [expr {0.5*$T - $r}] $T]]\n"
}
proc en_alt_lets {} {
    set c "let pka = -v(vcka)*i(vcka)\nlet pk0a = -v(vcka0)*i(vcka0)\nlet pca = pka - pk0a\n"
    append c "let pcpa = pka*(pka gt 0) - pk0a*(pk0a gt 0)\nlet pcna = pka*(pka lt 0) - pk0a*(pk0a lt 0)\n"
    append c "let pva = -v(vpwra)*i(vpwa)\nlet pta = pca + pva\nlet pda = -v(vdra)*i(vdra)\nlet plpa = v(vpwra)*i(vqla)*(i(vqla) gt 0)*(v(qa) ge 0)*(v(qa) le v(vpwra))\n"
    return $c
}

# --- precharged nodes that a keeper holds (a row's `hold`) -----------------------
# hold {NODE SEGMENT ...}: an inner node of the cell that stays precharged
# while D is held (SEGMENT idle0: D held 0; idle1: D held 1) and that its
# keeper alone holds while the clock is high.  The sine session measures on
# XE, over that segment's measured cycles at every frequency, the node at
# the end of each high half-period (the clock's 50 % falling crossing: what
# is left after the keeper held it through the half-period) and its least
# voltage anywhere in the segment (the dip when the other node evaluates;
# printed, not judged).  The verdict asks, at T pclk f_min (the longest
# half-period), that the least of the end values stay above (1 - T char
# settle_frac) x VDD.
proc en_hold {cell} {
    if {![dict exists [T cell $cell] hold]} { return {} }
    set h [cell_get $cell hold]
    if {[llength $h] % 2 || ![llength $h]} { error "cell $cell: hold '$h' is not NODE SEGMENT pairs" }
    foreach {nd seg} $h { if {$seg ni {idle0 idle1}} { error "cell $cell: hold $nd in segment '$seg' (idle0 or idle1)" } }
    return $h
}
proc en_hold_meas {cell corner f p T} {
    set c ""
    foreach {nd seg} [en_hold $cell] {
        set v "v(xe.[string tolower $nd])"
        set ks [dict get $p $seg]
        set a [expr {[lindex $ks 0]*$T}]; set b [expr {([lindex $ks end]+1)*$T}]
        append c "meas tran hmin_[string tolower $nd] min $v from=$a to=$b\n"
        foreach k $ks { append c "meas tran hend_[string tolower $nd]_$k find $v at=[expr {[sp_ref $corner $f $k] + 0.5*$T}]\n" }
    }
    return $c
}
# the power vectors of the energy instance
proc en_lets {} {
    return "let pc = -v(pclke)*i(vph)\nlet pcp = pc*(pc gt 0)\nlet pcn = pc*(pc lt 0)\nlet pv = -v(vpwre)*i(vpwe)\nlet pt = pc + pv\nlet pd = -v(vdrv)*i(vdrv)\nlet plp = v(vpwre)*i(vql)*(i(vql) gt 0)*(v(qe) ge 0)*(v(qe) le v(vpwre))\n"
}
# control text of a leakage case: PCLK at LEVEL (trough|peak), D at BIT
proc en_leak_case {name corner level bit} {
    set vdd [Tcorner $corner vdd]
    lassign [sp_pclk_levels $corner] vo va
    set f [T pclk f_min]; set T [expr {1.0/$f}]
    set settle [T energy leak_settle]; set win [T energy leak_window]
    set in [expr {$bit ? 0 : $vdd}]
    set c "alter @vp\[sin\] = [sp_vec [list $vo $va $f 1 0 -90]]\n"
    append c "alter @vdin\[pwl\] = [sp_vec [list 0 $in 1e-9 $in]]\n"
    # from the trough at t = 0 up to the peak over half a period (a rising
    # edge, which a flop that captures on it needs; a DC start at the peak
    # leaves a latch that holds either state, as dffdk_1's held discharged
    # node does, where the operating point puts it), then held at the peak
    # (VPH cancels VPE's motion from T/2 on), or on down to the trough and
    # held there (VPH from T on)
    append c "alter @vpe\[sin\] = [sp_vec [list $vo $va $f 0 0 -90]]\n"
    if {$level eq "peak"} {
        set t0 [expr {0.5*$T}]
        append c "alter @vph\[sin\] = [sp_vec [list $va $va $f $t0 0 -90]]\n"
    } else {
        set t0 $T
        append c "alter @vph\[sin\] = [sp_vec [list [expr {-$va}] $va $f $t0 0 90]]\n"
    }
    set a [expr {$t0 + $settle}]; set b [expr {$a + $win}]
    append c "[sp_tran [expr {$win/[T spice steps_per_period]}] $b]\n"
    append c "echo \"@@CASE $name\"\n"
    append c [en_lets]
    append c "meas tran pc integ pc from=$a to=$b\nmeas tran pv integ pv from=$a to=$b\n"
    append c "meas tran vclk find v(pclke) at=$b\nmeas tran qend find v(qe) at=$b\n"
    append c "destroy all\n"
    return $c
}
# control text of a D-Q sweep case on X1 (the energy instance parked);
# returns {text info}.  The clock: a sine's at fs, or the square clock at
# sp_clk_slew's default transition (or at SLEW when given: the reference
# flop of flow/reference.tcl has a sharp clock of its own); D edges at the
# char dict's setup at that transition (interpolated; outside the
# characterised range T char d_lead periods early).  A square-clocked flop's
# sweep runs on XI inside the energy case at fs (en_sq_case): no text here,
# and INFO holds D's PWL (pw) and the clock's transition (slew)
proc en_sweep_case {name corner d fs {slew ""}} {
    if {![dict exists $d cell]} { error "char dict without 'cell'" }
    set cell [dict get $d cell]
    set lv [sp_levels $corner]
    set vdd [dict get $lv vdd]; set d50 [dict get $lv d50]
    lassign [sp_pclk_levels $corner] vo va
    set Ts [expr {1.0/$fs}]
    set sl [sp_clk_slew $cell $fs $slew]
    set xs [dict get $d index_slew]
    if {$sl >= [lindex $xs 0]*(1-1e-6) && $sl <= [lindex $xs end]*(1+1e-6)} {
        set su [dict_at $d [dict get $d setup rise] $sl]
        set sd [dict_at $d [dict get $d setup fall] $sl]
    } else {
        set su [expr {[T char d_lead]*$Ts}]; set sd $su
    }
    set t1 [expr {[sp_ref $corner $fs 1] - $su}]
    set t2 [expr {[sp_ref $corner $fs 2] - $sd}]
    set ds [lindex [dict get $d index_dslew] 0]
    set pw [sp_pwl 0 [list [list $t1 $vdd] [list $t2 0]] $ds]
    set ph [T sim sample_phase]
    if {[sp_clocking $cell] eq "square"} {
        # the sweep rides on XI in the square session's energy cases (en_sq_case)
        return [list "" [dict create f $fs su $su sd $sd t1 $t1 t2 $t2 pw $pw slew $sl]]
    }
    set c "alter @vpe\[sin\] = [sp_vec [list $vo $va $fs 1 0 -90]]\n"
    append c "alter @vph\[sin\] = [sp_vec [list 0 0 $fs 0 0 90]]\n"
    append c "alter @vp\[sin\] = [sp_vec [sp_sin_args $corner $fs]]\n"
    append c "alter @vd\[pwl\] = [sp_vec $pw]\n"
    append c "[sp_tran [expr {$Ts/[T spice steps_per_period]}] [expr {[sp_ref $corner $fs 2] + $ph*$Ts}]]\n"
    append c "echo \"@@CASE $name\"\n"
    foreach k {0 1 2} { append c "meas tran q$k find v(q) at=[expr {[sp_ref $corner $fs $k] + $ph*$Ts}]\n" }
    append c "meas tran tqr when v(q)=$d50 rise=1 td=$t1\nmeas tran tqf when v(q)=$d50 fall=1 td=$t2\ndestroy all\n"
    return [list $c [dict create f $fs su $su sd $sd t1 $t1 t2 $t2]]
}

proc en_deck {cell corner netlist d} {
    set vdd [Tcorner $corner vdd]
    set f0 [T pclk f_nominal]
    set deck [sp_header $corner $netlist "energy $cell $corner"]
    append deck ".options [T energy spice_options]\n"
    append deck "* X1: the D-Q sweep instance\nVP PCLK 0 sin([sp_sin_args $corner $f0])\nVD D 0 pwl(0 0 1e-9 0)\n"
    append deck "[inst_line $cell]\nCL Q 0 [mid_of [dict get $d index_load]]\n"
    append deck "* XE: the energy instance, its own PCLK (VPE + VPH), VPWR/VPB (VPWE), D driver (VDRV), load ammeter (VQL)\n"
    append deck "VPE PE 0 sin([sp_sin_args $corner $f0])\nVPH PCLKE PE sin(0 0 $f0 0 0 90)\n"
    append deck "VPWE VPWRE 0 $vdd\nVDRV VDRV 0 $vdd\nVDIN DIN 0 pwl(0 $vdd 1e-9 $vdd)\n"
    append deck [en_driver DRV DIN DE VDRV]
    append deck [rs_inst $cell XE [en_map $cell]]
    append deck "VQL QE QEL 0\nCLE QEL 0 [T energy load]\n.control\n"
    return $deck
}

# --- the session deck of a square-clocked flop ----------------------------------
# the bench's clock driver, checked (T square driver)
proc en_sq_driver {} {
    set dr [T square driver]
    foreach k {stages n wn p wp l taper in_slew} { if {![dict exists $dr $k]} { error "T square driver: no '$k'" } }
    if {[dict get $dr stages] < 1} { error "T square driver: no stage" }
    return $dr
}
# the chain's lines: stages NAME_k from IN to OUT on supply SUP, stage k's
# widths taper^k times the first's
proc en_chain {name in out sup} {
    set dr [en_sq_driver]
    set n [dict get [T device [dict get $dr n]] model]
    set p [dict get [T device [dict get $dr p]] model]
    set ns [dict get $dr stages]
    set s ""; set prev $in
    for {set k 0} {$k < $ns} {incr k} {
        set m [expr {pow([dict get $dr taper], $k)}]
        set o [expr {$k == $ns - 1 ? $out : "${name}_$k"}]
        append s "X${name}N$k $o $prev 0 0 $n W=[format %.6g [expr {[dict get $dr wn]*$m}]] L=[dict get $dr l] nf=1 m=1\n"
        append s "X${name}P$k $o $prev $sup $sup $p W=[format %.6g [expr {[dict get $dr wp]*$m}]] L=[dict get $dr l] nf=1 m=1\n"
        set prev $o
    }
    return $s
}
# the chain's input level that holds its output low
proc en_sq_in_low {corner} {
    return [expr {[dict get [en_sq_driver] stages] % 2 ? [Tcorner $corner vdd] : 0}]
}
# the lines that set XI's sources for MODE at frequency F: {sweep CELL
# ?SLEW?} (the D-Q sweep: an ideal square at CELL's sharp transition, or at
# SLEW when given and not "", D the ideal PWL PW through RDX, Q loaded by
# LOAD), {square SLEW} (an ideal square of that
# transition), sine (the sine of a sine-clocked flop's PCLK), {level
# LOW|HIGH} (leakage: held low after one high pulse, or high after one
# rising edge, of a sharp square at T pclk f_min), park (clock 0); in all
# modes but sweep D comes from XI's driver through RDI and Q is loaded by T
# energy load
proc en_sq_xi {corner f mode {pw {}} {load {}}} {
    set vdd [Tcorner $corner vdd]
    set off [sp_vec {0 0 0 1e-9 1e-9 1e-9 1}]
    set sin0 "alter @vin\[sin\] = [sp_vec [list 0 0 $f 0 0 90]]\n"
    if {[lindex $mode 0] eq "sweep"} {
        set c "alter rdx = 1e-3\nalter rdi = 1e12\nalter cli = $load\n"
        append c "alter @vd\[pwl\] = [sp_vec $pw]\n"
        append c "alter @vis\[pulse\] = [sp_vec [sp_square_args $corner $f [sp_clk_slew [lindex $mode 1] $f [lindex $mode 2]]]]\n$sin0"
        return $c
    }
    set c "alter rdx = 1e12\nalter rdi = 1e-3\nalter cli = [T energy load]\nalter @vd\[pwl\] = [sp_vec {0 0 1e-9 0}]\n"
    switch -- [lindex $mode 0] {
        square { append c "alter @vis\[pulse\] = [sp_vec [sp_square_args $corner $f [lindex $mode 1]]]\n$sin0" }
        sine { append c "alter @vis\[pulse\] = $off\nalter @vin\[sin\] = [sp_vec [sp_sin_args $corner $f]]\n" }
        park { append c "alter @vis\[pulse\] = $off\n$sin0" }
        level {
            set T [expr {1.0/[T pclk f_min]}]
            set r [sp_ramp [least [T square slews]]]
            set t1 [expr {[sp_ref $corner [T pclk f_min] 0] - $r/2}]
            set w [expr {[lindex $mode 1] eq "high" ? 1 : 0.5*$T - $r}]
            append c "alter @vis\[pulse\] = [sp_vec [list 0 $vdd $t1 $r $r $w 2]]\n$sin0"
        }
        default { error "en_sq_xi: mode '$mode'" }
    }
    return $c
}
# the time the leakage clock of en_sq_xi reaches its held level
proc en_sq_level_t0 {corner level} {
    set T [expr {1.0/[T pclk f_min]}]
    set r [sp_ramp [least [T square slews]]]
    set t1 [expr {[sp_ref $corner [T pclk f_min] 0] - $r/2}]
    return [expr {$level eq "high" ? $t1 + $r : $t1 + 0.5*$T + $r}]
}
# the line that parks XE: the chain's input held, its output (the pin) low
proc en_sq_park_xe {corner} {
    set v [en_sq_in_low $corner]
    return "alter @vcin\[pulse\] = [sp_vec [list $v $v 0 1e-9 1e-9 1e-9 1]]\n"
}
# control text that sets the chain's input VCIN for frequency F: its 50 %
# crossings a period after sp_ref's rising one and half a period later,
# each advanced by the chain's delay of calibration K (the control
# variables dr_K, df_K; K "" for none), so that the pin's rising crossings
# lie at sp_ref and its falling ones half a period later
proc en_sq_cin {corner f k} {
    set vdd [Tcorner $corner vdd]
    set dr [en_sq_driver]
    set r [sp_ramp [dict get $dr in_slew]]
    set T [expr {1.0/$f}]
    if {$r >= 0.5*$T} { error "T square driver in_slew: ramp [format %.3g $r] s does not fit half the period" }
    set v1 [en_sq_in_low $corner]; set v2 [expr {$v1 == 0 ? $vdd : 0}]
    if {$k eq ""} { set xr 0; set xf 0 } else { set xr "\$dr_$k"; set xf "\$df_$k" }
    set c "let ckv = vector(7)\nlet ckv\[0\] = $v1\nlet ckv\[1\] = $v2\n"
    append c "let ckv\[2\] = [expr {[sp_ref $corner $f 1] - $r/2}] - ($xr)\n"
    append c "let ckv\[3\] = $r\nlet ckv\[4\] = $r\n"
    append c "let ckv\[5\] = [expr {0.5*$T - $r}] + ($xr) - ($xf)\n"
    append c "let ckv\[6\] = $T\nalter @vcin\[pulse\] = ckv\n"
    return $c
}
# the ideal source's clock transition: the char index's second.  Its net
# integral is a tenth of the charge the edges move; on the sharp (least)
# transition both benches step the edges too coarsely for it (at ss they
# differed by a quarter, energy runs of 2026-12-17)
proc en_ideal_slew {cell} {
    set sl [dict get [char_index $cell] slews]
    if {[llength $sl] < 2} { error "the char index of $cell has one clock transition: no second for the ideal source" }
    return [lindex $sl 1]
}
# the crossover's clock transitions (ascending, %.6g): those of the char
# dict's index and T square ramps; the least must be the sharp clock
# (sp_clk_slew's default), the driver alone
proc en_sq_ramps {d} {
    set cell [dict get $d cell]
    set l [lsort -real -unique [lmap x [concat [dict get $d index_slew] [T square ramps]] {format %.6g $x}]]
    set sharp [sp_clk_slew $cell [T pclk f_min]]
    if {abs([lindex $l 0] - $sharp) > 1e-6*$sharp} { error "crossover: the least clock transition [lindex $l 0] s is not the sharp clock's $sharp s" }
    if {[lindex $l end] > [T limit dffpg_ramp_max]*(1+1e-9)} { error "crossover: transition [lindex $l end] s beyond limit dffpg_ramp_max" }
    return $l
}
# the series resistor of a crossover transition: ramp / (ln 4 x the clock
# pin's characterised capacitance); the sharp point's (the least) 1 mOhm
proc en_sq_r {d ramp} {
    set cell [dict get $d cell]
    set ramps [en_sq_ramps $d]
    if {abs($ramp - [lindex $ramps 0]) <= 1e-6*$ramp} { return 1e-3 }
    set c [dict get $d pins [cell_get $cell clock] cap]
    if {![string is double -strict $c] || $c <= 0} { error "char dict: clock pin capacitance '$c'" }
    return [format %.6g [expr {$ramp / (log(4.0) * $c)}]]
}
# control text of a calibration case K: the chain's input not advanced,
# RCK = R, D held 0, XI parked; the pin's 50 % crossings of cycle 1
# against sp_ref's (the rising: dr_K) and half a period later (the
# falling: df_K), kept as control variables for the cases after
proc en_sq_cal {name corner k R} {
    set vdd [Tcorner $corner vdd]
    set f [T pclk f_min]; set T [expr {1.0/$f}]
    set c [en_sq_xi $corner $f park]
    append c "alter @vdin\[pwl\] = [sp_vec [list 0 $vdd 1e-9 $vdd]]\n"
    append c [en_sq_cin $corner $f ""] "alter rck = $R\n"
    set t1 [sp_ref $corner $f 1]
    append c "[sp_tran [expr {$T/[T spice steps_per_period]}] [expr {$t1 + $T}]]\n"
    append c "echo \"@@CASE $name\"\n"
    append c "meas tran tcr when v(pclke)=[expr {0.5*$vdd}] rise=1 td=$T\n"
    append c "meas tran tcf when v(pclke)=[expr {0.5*$vdd}] fall=1 td=[expr {$t1 + 0.25*$T}]\n"
    append c "let dlyr = tcr - $t1\nlet dlyf = tcf - [expr {$t1 + 0.5*$T}]\n"
    append c "set dr_$k = \"\$&dlyr\"\nset df_$k = \"\$&dlyf\"\ndestroy all\n"
    return $c
}
# the power vectors of XE (clock part: VCK less the unloaded chain's VCK0)
# and of XI (suffix i: its clock source VIN/VIS)
proc en_sq_lets_e {} {
    set c "let pk = -v(vck)*i(vck)\nlet pk0 = -v(vck0)*i(vck0)\nlet pc = pk - pk0\n"
    append c "let pcp = pk*(pk gt 0) - pk0*(pk0 gt 0)\nlet pcn = pk*(pk lt 0) - pk0*(pk0 lt 0)\n"
    append c "let pv = -v(vpwre)*i(vpwe)\nlet pt = pc + pv\nlet pd = -v(vdrv)*i(vdrv)\nlet plp = v(vpwre)*i(vql)*(i(vql) gt 0)*(v(qe) ge 0)*(v(qe) le v(vpwre))\n"
    return $c
}
proc en_sq_lets_i {} {
    set c "let pci = -v(pclki)*i(vin)\nlet pcpi = pci*(pci gt 0)\nlet pcni = pci*(pci lt 0)\nlet pvi = -v(vpwri)*i(vpwi)\n"
    append c "let pti = pci + pvi\nlet pdi = -v(vdri)*i(vdri)\nlet plpi = v(vpwri)*i(vqli)*(i(vqli) gt 0)*(v(qi) ge 0)*(v(qi) le v(vpwri))\n"
    return $c
}
# control text of one transient of the square session at frequency F: XE
# clocked by the driver through RCK = R with calibration K's delays taken
# off (K "" parks XE), its energy case printed as case NAME; XI's job XI
# ({sweep NAME INFO} for the D-Q sweep case NAME with en_sweep_case's INFO,
# its clock at INFO's transition; {energy NAME MODE} for an energy case
# NAME on en_sq_xi's MODE, or park); D of the energy instances the pattern
# through their drivers; the tran's print step T / STEPS (T spice
# steps_per_period unless given: flow/reference.tcl's 1.8 V runs)
proc en_sq_case {name cell corner f k R xi d {steps ""}} {
    set T [expr {1.0/$f}]
    set p [en_pattern]
    set n [dict get $p n]
    set ph [T sim sample_phase]
    if {$steps eq ""} { set steps [T spice steps_per_period] }
    set c ""
    if {$k eq ""} { append c [en_sq_park_xe $corner] } else { append c [en_sq_cin $corner $f $k] "alter rck = $R\n" }
    switch -- [lindex $xi 0] {
        sweep {
            set info [lindex $xi 2]
            set sl [expr {[dict exists $info slew] ? [dict get $info slew] : ""}]
            append c [en_sq_xi $corner $f [list sweep $cell $sl] [dict get $info pw] [mid_of [dict get $d index_load]]]
        }
        energy { append c [en_sq_xi $corner $f [lindex $xi 2]] }
        park { append c [en_sq_xi $corner $f park] }
        default { error "en_sq_case: XI job '$xi'" }
    }
    append c "alter @vdin\[pwl\] = [sp_vec [en_din $corner $f $p]]\n"
    append c "[sp_tran [expr {$T/$steps}] [expr {$n*$T}]]\n"
    if {$k ne ""} {
        append c "echo \"@@CASE $name\"\n" [en_sq_lets_e]
        append c [en_meas $p $T "" {pt pc pcp pcn pv pd plp pk pk0}]
        # the pin's edges in the first measured cycle
        set lv [sp_levels $corner]
        set k0 [lindex [dict get $p idle0] 0]
        set tr [expr {$k0*$T}]; set tf [expr {($k0+0.5)*$T}]
        append c "meas tran ramp_rise trig v(pclke) val=[dict get $lv lo] td=$tr rise=1 targ v(pclke) val=[dict get $lv hi] td=$tr rise=1\n"
        append c "meas tran ramp_fall trig v(pclke) val=[dict get $lv hi] td=$tf fall=1 targ v(pclke) val=[dict get $lv lo] td=$tf fall=1\n"
        append c "meas tran cross_rise when v(pclke)=[dict get $lv d50] rise=1 td=$tr\nmeas tran cross_fall when v(pclke)=[dict get $lv d50] fall=1 td=$tf\n"
        for {set j 0} {$j < $n} {incr j} { append c "meas tran q$j find v(qe) at=[expr {[sp_ref $corner $f $j] + $ph*$T}]\n" }
    }
    switch -- [lindex $xi 0] {
        sweep {
            set info [lindex $xi 2]
            set d50 [dict get [sp_levels $corner] d50]
            append c "echo \"@@CASE [lindex $xi 1]\"\n"
            foreach j {0 1 2} { append c "meas tran q$j find v(qi) at=[expr {[sp_ref $corner $f $j] + $ph*$T}]\n" }
            append c "meas tran tqr when v(qi)=$d50 rise=1 td=[dict get $info t1]\nmeas tran tqf when v(qi)=$d50 fall=1 td=[dict get $info t2]\n"
        }
        energy {
            append c "echo \"@@CASE [lindex $xi 1]\"\n" [en_sq_lets_i]
            append c [en_meas $p $T i {pt pc pcp pcn pv pd plp}]
            for {set j 0} {$j < $n} {incr j} { append c "meas tran q${j}i find v(qi) at=[expr {[sp_ref $corner $f $j] + $ph*$T}]\n" }
        }
    }
    append c "destroy all\n"
    return $c
}
# control text of a leakage case of the square session on XI: the clock
# held at LEVEL (trough: low, after one high pulse; peak: high, after one
# rising edge) by VIS, D at BIT through XI's driver; XE parked
proc en_sq_leak_case {name corner level bit} {
    set vdd [Tcorner $corner vdd]
    set f [T pclk f_min]
    set win [T energy leak_window]
    set in [expr {$bit ? 0 : $vdd}]
    set lvl [expr {$level eq "peak" ? "high" : "low"}]
    set c [en_sq_park_xe $corner]
    append c [en_sq_xi $corner $f [list level $lvl]]
    append c "alter @vdin\[pwl\] = [sp_vec [list 0 $in 1e-9 $in]]\n"
    set a [expr {[en_sq_level_t0 $corner $lvl] + [T energy leak_settle]}]; set b [expr {$a + $win}]
    append c "[sp_tran [expr {$win/[T spice steps_per_period]}] $b]\n"
    append c "echo \"@@CASE $name\"\n"
    append c "let pci = -v(pclki)*i(vin)\nlet pvi = -v(vpwri)*i(vpwi)\n"
    append c "meas tran pc integ pci from=$a to=$b\nmeas tran pv integ pvi from=$a to=$b\n"
    append c "meas tran vclk find v(pclki) at=$b\nmeas tran qend find v(qi) at=$b\n"
    append c "destroy all\n"
    return $c
}
proc en_sq_deck {cell corner netlist d} {
    set vdd [Tcorner $corner vdd]
    set f0 [T pclk f_min]
    set v1 [en_sq_in_low $corner]
    set deck [sp_header $corner $netlist "energy $cell $corner"]
    append deck ".options [T energy spice_options]\n"
    append deck "* XE: the energy instance clocked by the bench's driver: ideal input VCIN, chain on VCK, RCK to the pin; the same chain unloaded on VCK0;\n"
    append deck "* VPWR/VPB (VPWE), D driver (VDRV), load ammeter (VQL)\n"
    append deck "VCIN CKIN 0 pulse($v1 $v1 0 1e-9 1e-9 1e-9 1)\nVCK VCK 0 $vdd\nVCK0 VCK0 0 $vdd\n"
    append deck [en_chain CKE CKIN CKO VCK] "RCK CKO PCLKE 1e-3\n" [en_chain CKU CKIN CKUO VCK0]
    append deck "VPWE VPWRE 0 $vdd\nVDRV VDRV 0 $vdd\nVDIN DIN 0 pwl(0 $vdd 1e-9 $vdd)\n"
    append deck [en_driver DRV DIN DE VDRV]
    append deck [rs_inst $cell XE [en_map $cell]]
    append deck "VQL QE QEL 0\nCLE QEL 0 [T energy load]\n"
    append deck "* XI: the instance on an ideal clock source, VIS (square) in series with VIN (sine); D from the ideal PWL VD through RDX (the D-Q sweep)\n"
    append deck "* or from its driver (supply VDRI) through RDI, the other 1 TOhm; VPWR/VPB (VPWI); Q load CLI through the ammeter VQLI\n"
    append deck "VIS PI 0 pulse(0 0 0 1e-9 1e-9 1e-9 1)\nVIN PCLKI PI sin(0 0 $f0 0 0 90)\n"
    append deck "VD DX 0 pwl(0 0 1e-9 0)\nRDX DX DI 1e12\n"
    append deck "VPWI VPWRI 0 $vdd\nVDRI VDRI 0 $vdd\n"
    append deck [en_driver DRI DIN DR VDRI] "RDI DR DI 1e-3\n"
    append deck [rs_inst $cell XI [en_map $cell DI PCLKI QI VPWRI]]
    append deck "VQLI QI QIL 0\nCLI QIL 0 [T energy load]\n.control\n"
    return $deck
}
# the jobs of XI at T pclk f_min besides the sweep: {case mode}
proc en_sq_xi_jobs {cell} {
    return [list [list ideal [list square [en_ideal_slew $cell]]] [list sine sine]]
}
# the square session's cases: the calibrations; at every sweep frequency
# the energy case of XE (the driver alone) with the D-Q sweep on XI; at T
# pclk f_min the crossover cases of XE (each slower transition through its
# RCK), XI taking its jobs (en_sq_xi_jobs) in these cases in turn (in cases
# of their own, XE parked, when there are more jobs than crossover cases);
# leakage.  Returns the control text.
proc en_sq_cases {cell corner d freqs} {
    set fmin [format %.6g [T pclk f_min]]
    if {$fmin ni $freqs} { error "T pclk f_min is not a sweep frequency" }
    set ramps [en_sq_ramps $d]
    set c ""
    set k 0
    foreach rp $ramps {
        append c [en_sq_cal "cal$k" $corner $k [en_sq_r $d $rp]]
        incr k
    }
    foreach fs $freqs {
        set info [lindex [en_sweep_case "dq$fs" $corner $d $fs] 1]
        append c [en_sq_case "e$fs" $cell $corner $fs 0 1e-3 [list sweep "dq$fs" $info] $d]
    }
    set jobs [en_sq_xi_jobs $cell]
    set nx [expr {max([llength $ramps] - 1, [llength $jobs])}]
    for {set j 0} {$j < $nx} {incr j} {
        set k [expr {$j + 1}]
        if {$j < [llength $jobs]} { set xi [concat energy [lindex $jobs $j]] } else { set xi park }
        if {$k < [llength $ramps]} {
            append c [en_sq_case "x$k" $cell $corner $fmin $k [en_sq_r $d [lindex $ramps $k]] $xi $d]
        } else {
            append c [en_sq_case "xi$j" $cell $corner $fmin "" 0 $xi $d]
        }
    }
    foreach level {trough peak} {
        foreach bit {0 1} { append c [en_sq_leak_case "leak_${level}_$bit" $corner $level $bit] }
    }
    return $c
}

# --- reading the results --------------------------------------------------------
# the figures of one energy case: dict idle0|idle1|toggle -> {total pclk
# pclk_delivered pclk_returned vpwr driver load} (J per cycle), idle0|idle1
# also rise_half fall_half, toggle also rise fall (J per cycle whose Q rises
# / falls); qbits; follows (Q equals D in every cycle from the settle on).
# SFX: the instance's suffix of the measures (the square session's XI: i);
# EXTRA: more {key vector} pairs read per segment
proc en_read {res name corner {sfx ""} {extra {}}} {
    set p [en_pattern]
    set vdd [Tcorner $corner vdd]
    set out [dict create]
    foreach seg {idle0 idle1 toggle} {
        set ks [expr {$seg eq "toggle" ? [concat [dict get $p rise] [dict get $p fall]] : [dict get $p $seg]}]
        set nk [llength $ks]
        foreach {key v} [concat {total pt pclk pc pclk_delivered pcp pclk_returned pcn vpwr pv driver pd load plp} $extra] {
            set x [expr {[sp_get $res $name ${seg}_$v$sfx] / $nk}]
            if {$key eq "pclk_returned"} { set x [expr {-$x}] }
            dict set out $seg $key $x
        }
        if {$seg ne "toggle"} {
            set r {}; set f {}
            foreach k $ks { lappend r [sp_get $res $name ${seg}_r$k$sfx]; lappend f [sp_get $res $name ${seg}_f$k$sfx] }
            dict set out $seg rise_half [expr {[en_sum $r] / $nk}]
            dict set out $seg fall_half [expr {[en_sum $f] / $nk}]
        }
    }
    foreach e {rise fall} {
        set w {}
        foreach k [dict get $p $e] { lappend w [sp_get $res $name toggle_w$k$sfx] }
        dict set out toggle $e [expr {[en_sum $w] / [llength $w]}]
    }
    set qb {}
    for {set k 0} {$k < [dict get $p n]} {incr k} { lappend qb [q_bit [sp_get $res $name q$k$sfx] $vdd] }
    dict set out qbits [join $qb {}]
    set s [T energy settle]
    dict set out follows [expr {[lrange $qb $s end] eq [lrange [dict get $p bits] $s end]}]
    return $out
}
# the returned fraction of PCLK's delivered energy ("" when none delivered)
proc en_returned_frac {seg} {
    set dl [dict get $seg pclk_delivered]
    if {$dl <= 0} { return "" }
    return [expr {[dict get $seg pclk_returned] / $dl}]
}
# the greatest leakage of the held states (the datasheet's headline):
# LK is level -> bit -> {total ...}
proc en_leak_worst {lk} {
    set v {}
    dict for {lv bs} $lk { dict for {b x} $bs { lappend v [dict get $x total] } }
    return [greatest $v]
}
# the square session's clock pin: measured 20-80 % ramps and the 50 %
# crossings' offsets from their placement (first measured cycle) of case NAME
proc en_sq_pin {res name corner f} {
    set T [expr {1.0/$f}]
    set k0 [lindex [dict get [en_pattern] idle0] 0]
    set t [sp_ref $corner $f $k0]
    return [dict create ramp_rise [sp_get $res $name ramp_rise] ramp_fall [sp_get $res $name ramp_fall] \
        offset_rise [expr {[sp_get $res $name cross_rise] - $t}] offset_fall [expr {[sp_get $res $name cross_fall] - $t - 0.5*$T}]]
}
# each segment's total, clock and VPWR parts of E less those of BASE
proc en_added {e base} {
    set out {}
    foreach seg {idle0 idle1 toggle} {
        foreach k {total pclk vpwr} { dict set out $seg $k [expr {[dict get $e $seg $k] - [dict get $base $seg $k]}] }
    }
    return $out
}

proc energy_run {cell corner netlist} {
    sp_check_netlist $netlist $cell
    set bd [file join [Troot] build $cell]
    set dpath [file join $bd char_$corner.dict]
    if {![file exists $dpath]} { error "missing characterization: $dpath (run tclsh flow/char.tcl $cell $corner)" }
    set d [slurp $dpath]
    if {[catch {dict size $d}]} { error "$dpath is not a Tcl dict" }
    foreach k {cell corner index_slew index_dslew index_load setup netlist pins} { if {![dict exists $d $k]} { error "$dpath: no '$k'" } }
    if {[dict get $d corner] ne $corner} { error "$dpath is for corner [dict get $d corner], not $corner" }
    if {[dict get $d cell] ne $cell} { error "$dpath is for cell [dict get $d cell], not $cell" }
    set md5 [sp_md5 $netlist]
    set rpt [list "netlist: $netlist (md5 $md5)"]
    set ok 1
    if {[dict get $d netlist md5] ne $md5} {
        lappend rpt "char dict made on a netlist with md5 [dict get $d netlist md5], not this one: FAIL"
        set ok 0
    }
    set freqs [en_freqs $d]
    set sq [expr {[sp_clocking $cell] eq "square"}]
    set deck [expr {$sq ? [en_sq_deck $cell $corner $netlist $d] : [en_deck $cell $corner $netlist $d]}]
    set sw {}
    foreach fs $freqs {
        lassign [en_sweep_case "dq$fs" $corner $d $fs] c info
        append deck $c
        dict set sw $fs $info
    }
    if {$sq} {
        append deck [en_sq_cases $cell $corner $d $freqs]
    } else {
        foreach fs $freqs { append deck [en_case "e$fs" $corner $fs $cell] }
        foreach level {trough peak} {
            foreach bit {0 1} {
                append deck [en_leak_case "leak_${level}_$bit" $corner $level $bit]
            }
        }
    }
    append deck "echo \"@@END\"\n.endc\n.end\n"
    set t0 [clock milliseconds]
    set res [sp_parse [sp_run [file join $bd run_energy_$corner] energy_$corner $deck]]
    if {!$sq && [en_alt $cell] ne ""} {
        set res [en_res_merge $res [sp_parse [sp_run [file join $bd run_energy_$corner] alt_$corner [en_alt_deck $cell $corner $netlist]]]]
    }
    set secs [expr {([clock milliseconds]-$t0)/1000.0}]
    return [energy_report $cell $corner $netlist $d $sw $res $secs $ok $rpt]
}
# the paper's claims as a sine-clocked flop's report prints them, recomputed
# from the session, not gated: D-Q/T at each sweep frequency inside T pclk
# f_min .. f_max that captured (CLAIM: "D-Q/T at F Hz" items), and idle over
# active energy at each such frequency (CLAIM2); with no item, a line that
# says the claim was not recomputed and why, never an empty figure
proc en_claim_dq {claim} {
    set h "paper's claim (A 225 MHz Resonant Clocked ASIC Chip, section 3.2)"
    if {![llength $claim]} { return "$h, not recomputed: D-Q delay near a quarter of the period; no sweep frequency inside [T pclk f_min] .. [T pclk f_max] Hz captured" }
    return "$h, recomputed, not gated: D-Q delay near a quarter of the period; here D-Q/T (the greater of rise and fall, D at the setup) = [join $claim {, }]"
}
proc en_claim_idle {claim2} {
    set h "paper's claim (A 225 MHz Resonant Clocked ASIC Chip, section 5)"
    if {![llength $claim2]} { return "$h, not recomputed: near-zero idle energy; no sweep frequency inside [T pclk f_min] .. [T pclk f_max] Hz with a positive active energy" }
    return "$h, recomputed, not gated: near-zero idle energy; here idle energy / active energy per cycle = [join $claim2 {, }]"
}
# the sweep cases' {f su sd t1 t2} of a char dict (no ngspice)
proc en_sweep_info {corner d} {
    set sw {}
    foreach fs [en_freqs $d] { dict set sw $fs [lindex [en_sweep_case "dq$fs" $corner $d $fs] 1] }
    return $sw
}
# the report of a session's log read again (for the tests): {ok rpt dict};
# DAMAGE, when given, is a command prefix applied to the parsed results
# first (a test's damage)
proc en_replay {cell corner netlist logpath {damage ""}} {
    set d [slurp [file join [Troot] build $cell char_$corner.dict]]
    set res [sp_parse [slurp $logpath]]
    if {[sp_clocking $cell] eq "sine" && [en_alt $cell] ne ""} {
        # the alt run's log beside the session's
        set res [en_res_merge $res [sp_parse [slurp [file join [file dirname $logpath] alt_$corner.log]]]]
    }
    if {$damage ne ""} { set res [{*}$damage $res] }
    return [energy_report $cell $corner $netlist $d [en_sweep_info $corner $d] $res 0 1 {}]
}
# fJ with 4 decimals
proc en_fj {x} { return [format %.4f [expr {$x/1e-15}]] }
# TEXT when the condition COND (an expression, in the caller's frame) holds, else ""
proc en_if {cond text} {
    if {[uplevel 1 [list expr $cond]]} { return $text }
    return ""
}
# the report, verdict and dict of a session's parsed results RES (sp_parse);
# SW: the sweep cases' {f su sd t1 t2}; OK and RPT as far as energy_run got
proc energy_report {cell corner netlist d sw res secs ok rpt} {
    set bd [file join [Troot] build $cell]
    set freqs [en_freqs $d]
    set md5 [sp_md5 $netlist]
    set vdd [Tcorner $corner vdd]
    set sq [expr {[sp_clocking $cell] eq "square"}]
    set clk [cell_get $cell clock]

    # the D-Q sweep
    if {$sq} {
        set sharp [sp_clk_slew $cell [T pclk f_min]]
        lappend rpt "D-Q sweep on XI ($clk an ideal square of 20-80 % transition $sharp s, the sharp clock; D edges at the characterised setup at that transition; D-Q from D 50 % to Q 50 %):"
    } else {
        lappend rpt "D-Q sweep on X1 (D edges at the setup interpolated over PCLK slew, outside the char range [T char d_lead] T early; D-Q from D 50 % to Q 50 %):"
    }
    lappend rpt [format "  %-10s %-11s %-11s %-8s %-11s %-11s %-8s %s" f_Hz setup_r_s setup_f_s captures DQ_rise_s DQ_fall_s DQ/T in_range]
    set pairs {}; set claim {}; set dq {}
    foreach fs $freqs {
        set s [dict get $sw $fs]; set nm "dq$fs"
        set qb {}
        foreach k {0 1 2} { lappend qb [q_bit [sp_get $res $nm q$k] $vdd] }
        set cap [expr {$qb eq {0 1 0}}]
        set inr [in_frange $fs]
        set dr ""; set df ""; set frac ""
        if {$cap} {
            set dr [expr {[sp_get $res $nm tqr] - [dict get $s t1]}]
            set df [expr {[sp_get $res $nm tqf] - [dict get $s t2]}]
            set frac [format %.3f [expr {[greatest [list $dr $df]] * $fs}]]
            dict set dq $fs [list $dr $df]
            set dr [format %.4g $dr]; set df [format %.4g $df]
        }
        lappend pairs [list $fs $cap]
        if {$cap && $inr} { lappend claim "$frac at [format %g $fs] Hz" }
        lappend rpt [format "  %-10s %-11.4g %-11.4g %-8s %-11s %-11s %-8s %s" $fs [dict get $s su] [dict get $s sd] \
            [expr {$cap ? "yes" : "NO([join $qb {}])"}] $dr $df $frac [expr {$inr ? "yes" : "no"}]]
        if {$inr && !$cap} { set ok 0 }
    }
    set hf [highest_capture $pairs]
    lappend rpt "highest sweep frequency that captured: [expr {$hf eq {} ? {none} : $hf}] Hz"
    if {!$sq} {
        lappend rpt [en_claim_dq $claim]
    }

    # energy per cycle
    set p [en_pattern]
    set ld [T energy load]
    set en {}
    set extra {}
    if {$sq} {
        lassign [en_sq_report $cell $corner $d $res $freqs $ok $rpt] ok rpt en extra
    } else {
    lappend rpt "energy per cycle on XE (pattern [T energy cycles], first [T energy settle] cycles of each segment not measured; D through the bench inverter [T energy driver] on its own supply; Q load [format %g [expr {$ld/1e-15}]] fF, charged from VPWR: total and VPWR include it, Q_load = VPWR x the charge into it while it charges; fJ per cycle):"
    lappend rpt [format "  %-10s %-7s %-8s %-8s %-8s %-9s %-9s %-6s %-8s %-8s %s" f_Hz pattern total PCLK VPWR PCLK_del PCLK_ret ret% driver Q_load Q_follows_D]
    set claim2 {}
    foreach fs $freqs {
        set e [en_read $res "e$fs" $corner]
        dict set en $fs $e
        foreach seg {idle0 toggle idle1} {
            set s [dict get $e $seg]
            set rf [en_returned_frac $s]
            lappend rpt [format "  %-10s %-7s %-8.4f %-8.4f %-8.4f %-9.4f %-9.4f %-6s %-8.4f %-8.4f %s" $fs $seg \
                [expr {[dict get $s total]/1e-15}] [expr {[dict get $s pclk]/1e-15}] [expr {[dict get $s vpwr]/1e-15}] \
                [expr {[dict get $s pclk_delivered]/1e-15}] [expr {[dict get $s pclk_returned]/1e-15}] \
                [expr {$rf eq "" ? "-" : [format %.1f [expr {100*$rf}]]}] \
                [expr {[dict get $s driver]/1e-15}] [expr {[dict get $s load]/1e-15}] \
                [expr {$seg eq "toggle" ? ([dict get $e follows] ? "yes" : "NO") : ""}]]
        }
        if {[in_frange $fs] && ![dict get $e follows]} {
            set ok 0
            lappend rpt "  $fs Hz: Q of the energy instance did not follow D: Q [dict get $e qbits], D [join [dict get $p bits] {}]: FAIL"
        }
        set act [dict get $e toggle total]
        if {$act > 0 && [in_frange $fs]} {
            lappend claim2 "[format %.3f [expr {[dict get $e idle0 total]/$act}]] (D held 0), [format %.3f [expr {[dict get $e idle1 total]/$act}]] (D held 1) at [format %g $fs] Hz"
        }
    }
    lappend rpt [en_claim_idle $claim2]
    lassign [en_hold_report $cell $corner $res $freqs $ok $rpt] ok rpt hold
    if {[llength $hold]} { dict set extra hold $hold }
    if {[en_alt $cell] ne ""} {
        lassign [en_alt_report $cell $corner $res $en $ok $rpt] ok rpt alt
        dict set extra alt $alt
    }
    }

    # leakage
    set lk {}
    if {$sq} {
        lappend rpt "leakage on XI ($clk held low, after one high pulse, or high by an ideal DC level (VIS), not by the driver, whose own leakage is not charged to the flop; D held by XI's driver; mean over [T energy leak_window] s after [T energy leak_settle] s; nW):"
    } else {
        lappend rpt "leakage on XE (PCLK held, D held, mean over [T energy leak_window] s after [T energy leak_settle] s; nW):"
    }
    foreach level {trough peak} {
        foreach bit {0 1} {
            set nm "leak_${level}_$bit"
            set win [T energy leak_window]
            set pc [expr {[sp_get $res $nm pc]/$win}]; set pv [expr {[sp_get $res $nm pv]/$win}]
            set q [q_bit [sp_get $res $nm qend] $vdd]
            dict set lk $level $bit [dict create pclk $pc vpwr $pv total [expr {$pc + $pv}] q $q vclk [sp_get $res $nm vclk]]
            set good [expr {$q eq $bit}]
            if {!$good} { set ok 0 }
            if {$sq} {
                lappend rpt [format "  %s %-4s (%.3f V) D=%s: total %.4g nW (clock %.4g, VPWR %.4g); Q=%s %s" $clk [expr {$level eq "peak" ? "high" : "low"}] [sp_get $res $nm vclk] $bit \
                    [expr {($pc+$pv)/1e-9}] [expr {$pc/1e-9}] [expr {$pv/1e-9}] $q [expr {$good ? "" : "(not D: FAIL)"}]]
            } else {
            lappend rpt [format "  PCLK at %-6s (%.3f V) D=%s: total %.4g nW (PCLK %.4g, VPWR %.4g); Q=%s %s" $level [sp_get $res $nm vclk] $bit \
                [expr {($pc+$pv)/1e-9}] [expr {$pc/1e-9}] [expr {$pv/1e-9}] $q [expr {$good ? "" : "(not D: FAIL)"}]]
            }
        }
    }
    set lw [en_leak_worst $lk]
    lappend rpt "  greatest leakage of the four held states: [format %.4g [expr {$lw/1e-9}]] nW"
    lappend rpt "ngspice: $secs s, one session: [file join $bd run_energy_$corner energy_$corner.sp][expr {[sp_clocking $cell] eq {sine} && [en_alt $cell] ne {} ? "; the [en_alt $cell] clock's run beside it: [file join $bd run_energy_$corner alt_$corner.sp]" : {}}]"
    lappend rpt "corner $corner: [expr {$ok ? {PASS} : {FAIL}}]"
    set out [dict create cell $cell corner $corner vdd $vdd temp [Tcorner $corner temp] rc [Tcorner $corner rc] \
        load $ld pattern [T energy cycles] freqs $freqs energy $en dq $dq leakage $lk leak_worst $lw ok $ok \
        netlist [dict create file [file tail $netlist] md5 $md5] \
        run [dict create command "tclsh flow/energy.tcl $cell $corner" \
            date [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%SZ -gmt 1] ngspice_seconds $secs]]
    dict for {k v} $extra { dict set out $k $v }
    return [list $ok $rpt $out]
}
# the keeper-hold lines of a row's `hold` nodes: {ok rpt hold}, HOLD node ->
# frequency -> {end V min V}: the least of the node's values at the end of
# each high half-period of its idle segment, and its least anywhere there
proc en_hold_report {cell corner res freqs ok rpt} {
    set h [en_hold $cell]
    if {![llength $h]} { return [list $ok $rpt {}] }
    set vdd [Tcorner $corner vdd]
    set lim [expr {(1.0 - [T char settle_frac]) * $vdd}]
    set fmin [format %.6g [T pclk f_min]]
    set p [en_pattern]
    set hold {}
    lappend rpt "precharged nodes held by their keepers (XE, over the measured cycles of the segment in which D holds the node precharged: end = the least of its values at the clock's 50 % falling crossing, the end of each high half-period; min = its least anywhere, printed, not judged; limit on end at $fmin Hz, the longest half-period: above (1 - [T char settle_frac]) x VDD = [format %.4g $lim] V):"
    foreach {nd seg} $h {
        set l {}
        foreach fs $freqs {
            set ends [lmap k [dict get $p $seg] {sp_get $res "e$fs" hend_[string tolower $nd]_$k}]
            set e [least $ends]
            set m [sp_get $res "e$fs" hmin_[string tolower $nd]]
            dict set hold $nd $fs [dict create end $e min $m]
            lappend l "[format %.4f $e] / [format %.4f $m] V at $fs Hz"
        }
        set v [dict get $hold $nd $fmin end]
        set good [expr {$v > $lim}]
        if {!$good} { set ok 0 }
        lappend rpt "  $nd ($seg), end / min: [join $l {, }]; at $fmin Hz end [format %.4f $v] V [expr {$good ? {holds} : {does not hold: FAIL}}]"
    }
    return [list $ok $rpt $hold]
}
# the alt clock shape's lines (en_alt): {ok rpt alt}; ALT: clocking, freqs
# (the sweep frequencies it ran at), and per frequency: energy (en_read's
# figures of XA, with clock_supply and clock_unloaded), ctq {rise fall} (s),
# lower (segment -> 1 when the row's own clocking's total is the lower)
proc en_alt_report {cell corner res en ok rpt} {
    set a [en_alt $cell]
    set own [sp_clocking $cell]
    set pbits [join [dict get [en_pattern] bits] {}]
    set fs [en_alt_freqs]
    foreach f $fs { if {![dict exists $en $f]} { error "alt clock: $f Hz is not a sweep frequency" } }
    lappend rpt "the same flop on the $a clock (XA: the bench's clock driver [T square driver], its clock part the driver's supply less the same chain unloaded) beside XE on its own $own clock, the same pattern (fJ per cycle; the row's clocking must give the lower total in every segment at each frequency; clock-to-Q on XA from the pin's 50 % rising crossing, ns):"
    lappend rpt [format "  %-9s %-7s %-10s %-10s %-10s %-10s %-10s %-10s %-8s %-12s %s" f_Hz pattern ${own}_total ${own}_clock ${own}_VPWR ${a}_total ${a}_clock ${a}_VPWR lower ${a}_CtoQ_r/f Q_follows_D]
    set out [dict create clocking $a freqs $fs]
    foreach f $fs {
        set ea [en_read $res "alt$f" $corner a {clock_supply pk clock_unloaded pk0}]
        set er [dict get $en $f]
        set cq {}
        foreach e {rise fall} { lappend cq [expr {[sp_get $res "alt$f" qa_$e] - [sp_get $res "alt$f" cka_$e]}] }
        dict set out $f energy $ea
        dict set out $f ctq $cq
        foreach seg {idle0 toggle idle1} {
            set x [dict get $er $seg]; set y [dict get $ea $seg]
            set lw [expr {[dict get $x total] < [dict get $y total]}]
            dict set out $f lower $seg $lw
            if {!$lw} { set ok 0 }
            lappend rpt [format "  %-9s %-7s %-10s %-10s %-10s %-10s %-10s %-10s %-8s %-12s %s" [en_if {$seg eq "idle0"} $f] $seg [en_fj [dict get $x total]] [en_fj [dict get $x pclk]] [en_fj [dict get $x vpwr]] \
                [en_fj [dict get $y total]] [en_fj [dict get $y pclk]] [en_fj [dict get $y vpwr]] [expr {$lw ? $own : "$a: FAIL"}] \
                [en_if {$seg eq "idle0"} [format "%.3f/%.3f" [expr {[lindex $cq 0]/1e-9}] [expr {[lindex $cq 1]/1e-9}]]] \
                [expr {$seg eq "toggle" ? ([dict get $ea follows] ? "yes" : "NO") : ""}]]
        }
        if {![dict get $ea follows]} {
            set ok 0
            lappend rpt "  $f Hz, $a clock: Q of XA did not follow D: Q [dict get $ea qbits], D $pbits: FAIL"
        }
    }
    return [list $ok $rpt $out]
}
# the energy part of the square session's report: {ok rpt energy extra},
# EXTRA the dict's keys of a square-clocked flop (clocking, driver, cpin,
# delays, ideal_f, ideal_slew, ideal, crossover_f, crossover, sine_f,
# sine, method)
proc en_sq_report {cell corner d res freqs ok rpt} {
    set p [en_pattern]
    set vdd [Tcorner $corner vdd]
    set clk [cell_get $cell clock]
    set ld [T energy load]
    set fmin [format %.6g [T pclk f_min]]
    set cpin [dict get $d pins $clk cap]
    set ramps [en_sq_ramps $d]
    set sharp [lindex $ramps 0]
    set pbits [join [dict get $p bits] {}]
    # the calibrations
    set t1 [sp_ref $corner [T pclk f_min] 1]
    set delays {}
    lappend rpt "$clk from the bench's clock driver (T square driver: [T square driver]): an inverter chain on a supply of its own from an ideal square input; its delay to the pin (T pclk f_min, D held 0; taken off the input's edges in every case after):"
    set k 0
    foreach rp $ramps {
        set R [en_sq_r $d $rp]
        set dr [expr {[sp_get $res cal$k tcr] - $t1}]
        set df [expr {[sp_get $res cal$k tcf] - $t1 - 0.5/[T pclk f_min]}]
        dict set delays $rp [dict create R $R rise $dr fall $df]
        lappend rpt [format "  transition %-8s RCK %-10.6g ohm: rising %.4g s, falling %.4g s" $rp $R $dr $df]
        incr k
    }
    # energy at each frequency: XE (the driver alone)
    lappend rpt "energy per cycle on XE (pattern [T energy cycles], first [T energy settle] cycles of each segment not measured; D through the bench inverter [T energy driver] on its own supply; Q load [format %g [expr {$ld/1e-15}]] fF, charged from VPWR: total and VPWR include it, Q_load = VPWR x the charge into it while it charges; $clk from the driver alone; clock = the driver's supply less the same chain unloaded (clk_supply, unloaded: those two); fJ per cycle; pin: its 20-80 % rise and fall in ns):"
    lappend rpt [format "  %-10s %-7s %-8s %-8s %-8s %-10s %-9s %-8s %-8s %-11s %s" f_Hz pattern total clock VPWR clk_supply unloaded driver Q_load pin_r/f_ns Q_follows_D]
    set en {}
    foreach fs $freqs {
        set e [en_read $res "e$fs" $corner "" {clock_supply pk clock_unloaded pk0}]
        set e [dict merge $e [en_sq_pin $res "e$fs" $corner $fs]]
        dict set en $fs $e
        foreach seg {idle0 toggle idle1} {
            set s [dict get $e $seg]
            lappend rpt [format "  %-10s %-7s %-8s %-8s %-8s %-10s %-9s %-8s %-8s %-11s %s" $fs $seg \
                [en_fj [dict get $s total]] [en_fj [dict get $s pclk]] [en_fj [dict get $s vpwr]] \
                [en_fj [dict get $s clock_supply]] [en_fj [dict get $s clock_unloaded]] \
                [en_fj [dict get $s driver]] [en_fj [dict get $s load]] \
                [en_if {$seg eq "idle0"} [format "%.3f/%.3f" [expr {[dict get $e ramp_rise]/1e-9}] [expr {[dict get $e ramp_fall]/1e-9}]]] \
                [expr {$seg eq "toggle" ? ([dict get $e follows] ? "yes" : "NO") : ""}]]
        }
        if {[in_frange $fs] && ![dict get $e follows]} {
            set ok 0
            lappend rpt "  $fs Hz: Q of XE did not follow D: Q [dict get $e qbits], D $pbits: FAIL"
        }
    }
    set offs {}
    dict for {fs e} $en { lappend offs [dict get $e offset_rise] [dict get $e offset_fall] }
    lappend rpt "  $clk's 50 % crossings at the pin lie within [format %.3g [greatest [lmap x $offs {expr {abs($x)}}]]] s of their placement (every frequency, first measured cycle)"
    # the ideal source
    set e0 [dict get $en $fmin]
    set id [en_read $res ideal $corner i]
    set cv2 [expr {$cpin*$vdd*$vdd}]
    lappend rpt "ideal source: XI on an ideal square (VIS) of 20-80 % transition [en_ideal_slew $cell] s at $fmin Hz, the same pattern; the source's integral with returned charge counted, not what a clock driver spends; beside the driver's clock part at its own sharp edge (XE) and C V^2 = [en_fj $cv2] fJ of the clock pin's characterised [format %.4g [expr {$cpin/1e-15}]] fF (fJ per cycle):"
    lappend rpt [format "  %-7s %-8s %-9s %-9s %-9s %-6s %-8s %-12s %s" pattern total source src_del src_ret ret% VPWR driver_clock Q_follows_D]
    foreach seg {idle0 toggle idle1} {
        set s [dict get $id $seg]
        set rf [en_returned_frac $s]
        lappend rpt [format "  %-7s %-8s %-9s %-9s %-9s %-6s %-8s %-12s %s" $seg [en_fj [dict get $s total]] [en_fj [dict get $s pclk]] \
            [en_fj [dict get $s pclk_delivered]] [en_fj [dict get $s pclk_returned]] \
            [expr {$rf eq "" ? "-" : [format %.1f [expr {100*$rf}]]}] [en_fj [dict get $s vpwr]] [en_fj [dict get $e0 $seg pclk]] \
            [expr {$seg eq "toggle" ? ([dict get $id follows] ? "yes" : "NO") : ""}]]
    }
    if {![dict get $id follows]} {
        set ok 0
        lappend rpt "  ideal source: Q of XI did not follow D: Q [dict get $id qbits], D $pbits: FAIL"
    }
    # the crossover
    set cross {}
    set k 0
    foreach rp $ramps {
        if {$k == 0} {
            set e $e0
        } else {
            set e [dict merge [en_read $res "x$k" $corner "" {clock_supply pk clock_unloaded pk0}] [en_sq_pin $res "x$k" $corner $fmin]]
        }
        dict set e target $rp
        dict set e R [dict get $delays $rp R]
        dict set e delay_rise [dict get $delays $rp rise]; dict set e delay_fall [dict get $delays $rp fall]
        dict set cross $rp $e
        incr k
    }
    dict for {rp e} $cross { dict set cross $rp added [en_added $e [dict get $cross $sharp]] }
    lappend rpt "crossover at $fmin Hz against $clk's 20-80 % transition at the pin (XE: the driver through RCK = target / (ln 4 x [format %.4g [expr {$cpin/1e-15}]] fF), the least target the driver alone, the energy case at $fmin Hz; measured: the pin's rise/fall in ns; added: over the sharp point; fJ per cycle):"
    lappend rpt [format "  %-9s %-10s %-15s %-7s %-8s %-8s %-8s %-8s %-9s %-10s %s" target_s RCK_ohm measured_ns pattern total clock VPWR added added_clk added_VPWR Q_follows_D]
    dict for {rp e} $cross {
        foreach seg {idle0 toggle idle1} {
            set s [dict get $e $seg]; set a [dict get $e added $seg]
            lappend rpt [format "  %-9s %-10s %-15s %-7s %-8s %-8s %-8s %-8s %-9s %-10s %s" \
                [en_if {$seg eq "idle0"} $rp] [en_if {$seg eq "idle0"} [format %.4g [dict get $e R]]] \
                [en_if {$seg eq "idle0"} [format "%.3f/%.3f" [expr {[dict get $e ramp_rise]/1e-9}] [expr {[dict get $e ramp_fall]/1e-9}]]] \
                $seg [en_fj [dict get $s total]] [en_fj [dict get $s pclk]] [en_fj [dict get $s vpwr]] \
                [en_fj [dict get $a total]] [en_fj [dict get $a pclk]] [en_fj [dict get $a vpwr]] \
                [expr {$seg eq "toggle" ? ([dict get $e follows] ? "yes" : "NO") : ""}]]
        }
        if {![dict get $e follows]} {
            set ok 0
            lappend rpt "  transition $rp s: Q of XE did not follow D: Q [dict get $e qbits], D $pbits: FAIL"
        }
    }
    # the sine case
    set sn [en_read $res sine $corner i]
    lassign [sp_sin_args $corner $fmin] vo va
    lappend rpt "the same flop on a sine clock (XI on the sine of a sine-clocked flop's PCLK, $vo +- $va V at $fmin Hz, returned charge counted; fJ per cycle), beside the driver's sharp square at the same frequency (XE):"
    lappend rpt [format "  %-7s %-8s %-8s %-9s %-9s %-6s %-8s %-13s %-12s %s" pattern total clock clk_del clk_ret ret% VPWR square_total square_VPWR Q_follows_D]
    foreach seg {idle0 toggle idle1} {
        set s [dict get $sn $seg]
        set rf [en_returned_frac $s]
        lappend rpt [format "  %-7s %-8s %-8s %-9s %-9s %-6s %-8s %-13s %-12s %s" $seg [en_fj [dict get $s total]] [en_fj [dict get $s pclk]] \
            [en_fj [dict get $s pclk_delivered]] [en_fj [dict get $s pclk_returned]] [expr {$rf eq "" ? "-" : [format %.1f [expr {100*$rf}]]}] \
            [en_fj [dict get $s vpwr]] [en_fj [dict get $e0 $seg total]] [en_fj [dict get $e0 $seg vpwr]] [expr {$seg eq "toggle" ? ([dict get $sn follows] ? "yes" : "NO") : ""}]]
    }
    if {![dict get $sn follows]} {
        set ok 0
        lappend rpt "  sine clock: Q of XI did not follow D: Q [dict get $sn qbits], D $pbits: FAIL"
    }
    set extra [dict create clocking square driver [T square driver] cpin $cpin delays $delays \
        ideal_f $fmin ideal_slew [en_ideal_slew $cell] ideal $id crossover_f $fmin crossover $cross sine_f $fmin sine $sn \
        method "energy: XE clocked by the driver alone; pclk parts = the driver's supply less the same chain unloaded (clock_supply, clock_unloaded: each alone); ideal: XI on an ideal square of transition ideal_slew at ideal_f, the source's integral; crossover: at crossover_f, XE through R = target / (ln 4 x cpin), the least target the driver alone (the energy case at crossover_f), ramp_rise/ramp_fall the pin's measured 20-80 % transitions, added = each segment less the sharp point's; sine: XI on the sine of a sine-clocked flop's PCLK at sine_f; leakage: XI, trough = clock held low, peak = clock held high, each by an ideal DC level"]
    return [list $ok $rpt $en $extra]
}

# --- independent re-simulation ----------------------------------------------
# Written apart from the session above: PCLK from a behavioural source VO -
# VA cos(2 pi f t) through a 0 V ammeter; the pattern's segments in another
# order (D held 1, toggling starting with 0, D held 0); the waveforms written
# by wrdata and every figure computed here in Tcl: the charge through each
# source by trapezoids, interval by interval, times the source's voltage at
# the interval's middle; PCLK's delivered and returned parts from the sign of
# each interval's product.  Leakage: PCLK a behavioural source that rises
# as a cosine from the trough and holds the peak from half a period of f_min
# on, or goes on down and holds the trough from a period on (a transient,
# its mean over the same window as the session's).
proc er_pattern {} {
    set c [T energy cycles]
    set s [T energy settle]
    set n0 [dict get $c idle0]; set nt [dict get $c toggle]; set n1 [dict get $c idle1]
    # D held 1, toggling 0 1 0 1 ... (ends on 1), D held 0
    set bits {}
    for {set k 0} {$k < $n1} {incr k} { lappend bits 1 }
    for {set k 0} {$k < $nt} {incr k} { lappend bits [expr {$k % 2}] }
    for {set k 0} {$k < $n0} {incr k} { lappend bits 0 }
    # idle segments end a cycle early: the last cycle's closing trough holds a D edge
    set segs [dict create idle1 [list $s [expr {$n1 - 1}]] toggle [list [expr {$n1 + $s}] [expr {$n1 + $nt}]] idle0 [list [expr {$n1 + $nt + $s}] [expr {$n1 + $nt + $n0 - 1}]]]
    return [dict create bits $bits segs $segs]
}
# integrals of one window [a, b] of columns ts (time), v (source voltage),
# i (current into its + terminal): {net positive negative} of -v*i
proc er_energy {ts vs is a b} {
    set n [llength $ts]
    set i0 [lsearch -real -sorted -bisect $ts $a]
    set i1 [lsearch -real -sorted -bisect $ts $b]
    if {$i0 < 0 || $i1 >= $n - 1} { error "window $a..$b outside the waveform" }
    set pts [list [list $a [rs_at $ts $vs $a] [rs_at $ts $is $a]]]
    for {set k [expr {$i0 + 1}]} {$k <= $i1} {incr k} { lappend pts [list [lindex $ts $k] [lindex $vs $k] [lindex $is $k]] }
    lappend pts [list $b [rs_at $ts $vs $b] [rs_at $ts $is $b]]
    set pos 0.0; set neg 0.0
    for {set k 1} {$k < [llength $pts]} {incr k} {
        lassign [lindex $pts $k-1] ta va ia
        lassign [lindex $pts $k] tb vb ib
        set dq [expr {-0.5*($ia + $ib)*($tb - $ta)}]
        set e [expr {0.5*($va + $vb)*$dq}]
        if {$e > 0} { set pos [expr {$pos + $e}] } else { set neg [expr {$neg + $e}] }
    }
    return [list [expr {$pos + $neg}] $pos $neg]
}
# run DECK (the netlist part of a re-simulation bench) as NAME in DIR with a
# transient of STEP to STOP whose vectors VECS are written by wrdata to
# DIR/WNAME.txt; returns its columns (time first)
proc er_wave {dir name wname deck step stop vecs} {
    set wave [file join $dir $wname.txt]
    file delete -force $wave
    append deck ".control\nset wr_singlescale\n[sp_tran $step $stop]\n"
    append deck "wrdata $wave [join $vecs { }]\necho \"@@CASE w\"\necho \"@@END\"\n.endc\n.end\n"
    rs_run $dir $name $deck
    return [rs_columns $wave [expr {[llength $vecs] + 1}]]
}
proc er_options {} { return ".options [T energy spice_options]\n" }
# LOAD: the Q load (T energy load when not given; the test of the load's
# part runs it at 0, tests/t_energy.tcl)
proc er_case {cell corner netlist dir f {load ""}} {
    if {$load eq ""} { set load [T energy load] }
    set vdd [Tcorner $corner vdd]
    lassign [sp_pclk_levels $corner] vo va
    set T [expr {1.0/$f}]
    set pat [er_pattern]
    set bits [dict get $pat bits]; set n [llength $bits]
    # the 50 % rising crossing of VO - VA cos: its phase from the trough
    set x [expr {(0.5*$vdd - $vo)/$va}]
    set phx [expr {acos(-$x)/(2*acos(-1))}]
    set ramp [sp_ramp [lindex [T char dslews] 0]]
    set pts [list 0 [expr {[lindex $bits 0] ? 0 : $vdd}]]
    for {set k 1} {$k < $n} {incr k} {
        if {[lindex $bits $k] == [lindex $bits $k-1]} continue
        set tc [expr {($k + $phx - [T char d_lead])*$T}]
        lappend pts [expr {$tc - $ramp/2}] [expr {[lindex $bits $k-1] ? 0 : $vdd}] [expr {$tc + $ramp/2}] [expr {[lindex $bits $k] ? 0 : $vdd}]
    }
    set deck [sp_header $corner $netlist "eresim $cell $corner f $f"][er_options]
    append deck [rs_clk_line $cell $corner $f [sp_sine_slew $f] PB]
    append deck "VMP PB PCLKE 0\nVPWE VPWRE 0 $vdd\nVDRV VDRV 0 $vdd\nVDIN DIN 0 pwl([join [lmap v $pts {format %.9g $v}] { }])\n"
    append deck [en_driver R DIN DE VDRV]
    append deck [rs_inst $cell XR [en_map $cell]]
    append deck "VQL QE QEL 0\nCLE QEL 0 $load\n"
    set hold [en_hold $cell]
    set hv [lmap {nd seg} $hold {string cat "v(xr." [string tolower $nd] ")"}]
    set cols [er_wave $dir eresim_$f ewave_$f $deck [expr {$T/[T energy resim_steps_per_period]}] [expr {$n*$T}] [concat {v(pclke) i(vmp) i(vpwe) i(vdrv) v(qe) i(vql)} $hv]]
    lassign $cols ts vc ic iv id vq il
    # VMP runs from the source to the cell: the current into the cell is i(vmp),
    # the source's power is v * i(vmp) (the er_energy sign: i into + of a source)
    set icell [lmap x $ic {expr {-$x}}]
    set vv [lmap x $ts {expr {$vdd}}]
    set out [er_figs $ts [list [list $vc $icell 1]] $vv $iv $id $vq $il $pat $T {} $phx]
    # the keeper-held nodes: the least sample over their segment's cycles,
    # and the least of their values at the end of each high half-period
    # (the cosine's 50 % falling crossing, half a period after the rising)
    set j 7
    foreach {nd seg} $hold {
        lassign [dict get $pat segs $seg] k0 k1
        set vs [lindex $cols $j]; incr j
        set m ""
        foreach t $ts v $vs {
            if {$t >= $k0*$T && $t <= $k1*$T && ($m eq "" || $v < $m)} { set m $v }
        }
        if {$m eq ""} { error "eresim: no sample of $nd between cycles $k0 and $k1" }
        set ends {}
        for {set k $k0} {$k < $k1} {incr k} { lappend ends [rs_at $ts $vs [expr {($k + $phx + 0.5)*$T}]] }
        dict set out hold $nd [dict create end [least $ends] min $m]
    }
    return $out
}
proc er_leak {cell corner netlist dir} {
    set vdd [Tcorner $corner vdd]
    lassign [sp_pclk_levels $corner] vo va
    set f [T pclk f_min]; set T [expr {1.0/$f}]
    set w [expr {2*acos(-1)*$f}]
    set out [dict create]
    foreach bit {0 1} {
        set in [expr {$bit ? 0 : $vdd}]
        foreach level {peak trough} {
            # a behavioural PCLK: a cosine up from the trough, held at the
            # peak from T/2 on (peak), or through the peak down to the
            # trough and held there from T on (trough); a transient, its mean
            # over the window after the settle
            set t1 [expr {$level eq "peak" ? 0.5*$T : $T}]
            set hold [expr {$level eq "peak" ? $vo + $va : $vo - $va}]
            set a [expr {$t1 + [T energy leak_settle]}]; set b [expr {$a + [T energy leak_window]}]
            set deck [sp_header $corner $netlist "eresim $cell $corner leakage $level D=$bit"][er_options]
            append deck "BPC PB 0 V = time < $t1 ? $vo - $va * cos($w * time) : $hold\n"
            append deck "VMP PB PCLKE 0\nVPWE VPWRE 0 $vdd\nVDRV VDRV 0 $vdd\nVDIN DIN 0 $in\n"
            append deck [en_driver R DIN DE VDRV][rs_inst $cell XR [en_map $cell]]
            append deck "CLE QE 0 [T energy load]\n"
            lassign [er_wave $dir eleak_${level}_$bit eleak_${level}_$bit $deck [expr {[T energy leak_window]/200.0}] $b {v(pclke) i(vmp) i(vpwe) v(qe)}] ts vc ic iv vq
            set pc [expr {[lindex [er_energy $ts $vc [lmap x $ic {expr {-$x}}] $a $b] 0] / ($b - $a)}]
            set pv [expr {[lindex [er_energy $ts [lmap x $ts {expr {$vdd}}] $iv $a $b] 0] / ($b - $a)}]
            dict set out $level $bit [dict create pclk $pc vpwr $pv total [expr {$pc + $pv}] q [q_bit [rs_at $ts $vq [lindex $ts end-1]] $vdd]]
        }
    }
    return $out
}
proc eresim_run {cell corner netlist freqs} {
    sp_check_netlist $netlist $cell
    set dir [file join [Troot] build $cell run_eresim_$corner]
    set t0 [clock milliseconds]
    set ::rs_ngspice_ms 0
    set en [dict create]
    foreach f $freqs { dict set en $f [er_case $cell $corner $netlist $dir $f] }
    set lk [er_leak $cell $corner $netlist $dir]
    set more {}
    if {[en_alt $cell] ne ""} {
        # the alt square clock: the square re-simulation's driver bench at
        # the session's alt frequencies, no resistor, the input's crossings
        # not advanced (as the session's XA)
        foreach f [en_alt_freqs] {
            dict set more alt $f [dict get [er_sq_case $cell $corner $netlist $dir alt$f $f {0 0 0} "" 1] xe]
        }
    }
    return [dict create cell $cell corner $corner load [T energy load] freqs $freqs energy $en leakage $lk {*}$more \
        netlist [dict create file [file tail $netlist] md5 [sp_md5 $netlist]] \
        command "tclsh flow/energy.tcl $cell $corner -resim" \
        date [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%SZ -gmt 1] \
        seconds [expr {([clock milliseconds]-$t0)/1000.0}] ngspice_seconds [expr {$::rs_ngspice_ms/1000.0}]]
}


# --- independent re-simulation of a square-clocked flop -------------------------
# Benches of its own, written apart from the session's: the clock driver's
# chain written again here (er_sq_chain) from T square driver, its input a
# behavioural trapezoid (er_sq_wave) whose 50 % crossings are advanced by
# the chain's delay measured here (er_sq_delays: one bench holding, for
# every crossover transition, a chain, its series resistor and a flop with
# D held 0; crossings read from the waveform in Tcl); the resistor R =
# target / (ln 4 x the char dict's clock pin capacitance), computed here,
# none for the least target (the driver alone); the unloaded chain beside
# it; the ideal square a behavioural trapezoid and the sine a behavioural
# cosine, each through a 0 V ammeter; a PULSE source on a resistor of its
# own beside each trapezoid marks its corners as time-step break points
# (er_sq_marks); the pattern in er_pattern's order; waveforms written by
# wrdata at T energy resim_steps_per_period and every figure integrated here
# in Tcl (er_energy).  One bench per sweep frequency (the driver alone),
# one per slower crossover transition at T pclk f_min, each also holding a
# second instance on an ideal clock (the sine first, then the ideal square
# of en_ideal_slew's transition; in benches of their own when the transitions run
# out), one for leakage (a flop per held state, each clock a behavioural
# source through an ammeter, low after one high pulse or high after one
# rising edge, D held through its own inverter; the mean over one window
# after the last edge).
# the behavioural trapezoid between 0 and VDD of period T, 50 % crossings
# at TR (rising) and TF (falling) modulo T, full ramps R; INV: its complement
proc er_sq_wave {vdd T r tr tf {inv 0}} {
    set c [expr {0.5*($tr + $tf)}]; set h [expr {0.5*($tf - $tr)}]
    if {$h <= 0.5*$r || $h >= 0.5*$T - 0.5*$r} { error "square wave: crossings $tr $tf leave no room for ramps of $r s in $T s" }
    set u "((time - [format %.10g $c]) - [format %.10g $T] * floor((time - [format %.10g $c]) / [format %.10g $T] + 0.5))"
    set w "$vdd * min(1, max(0, 0.5 + ([format %.10g $h] - abs($u)) / [format %.10g $r]))"
    return [expr {$inv ? "$vdd - $w" : $w}]
}
# a PULSE source of its own on a resistor, whose corners at those of the
# trapezoid er_sq_wave (period T, full ramps R, 50 % crossings TR and TF)
# make them break points of ngspice's time steps (a behavioural source's
# corners are not): lines of marker NAME
proc er_sq_marks {name T r tr tf} {
    set td [expr {$tr - 0.5*$r}]
    set td [expr {$td - $T*floor($td/$T)}]
    return "V$name $name 0 pulse(0 1 [format %.10g $td] [format %.10g $r] [format %.10g $r] [format %.10g [expr {$tf - $tr - $r}]] [format %.10g $T])\nR$name $name 0 1e6\n"
}
# the clock driver's chain, written here again: NAME's stages from IN to OUT on SUP
proc er_sq_chain {name in out sup} {
    set dr [T square driver]
    set ns [dict get $dr stages]
    set lines ""
    set node $in
    for {set k 0} {$k < $ns} {incr k} {
        set scale [expr {[dict get $dr taper] ** $k}]
        set next [expr {$k + 1 == $ns ? $out : "${name}s[expr {$k + 1}]"}]
        foreach {t w rail} [list n [dict get $dr wn] 0 p [dict get $dr wp] $sup] {
            set model [dict get [T device [dict get $dr $t]] model]
            append lines "X${name}$t$k $next $node $rail $rail $model W=[format %.6g [expr {$w * $scale}]] L=[dict get $dr l] nf=1 m=1\n"
        }
        set node $next
    }
    return $lines
}
# the chain's input: the complement of the clock when the stage count is odd
proc er_sq_inv {} { return [expr {[dict get [T square driver] stages] % 2}] }
# the series resistors of the crossover's targets RAMPS: the least none (the
# driver alone), the others target / (ln 4 x the clock pin's capacitance of
# the char dict D)
proc er_sq_rs {cell d ramps} {
    set cp [dict get $d pins [cell_get $cell clock] cap]
    set out {}
    foreach rp $ramps { lappend out [expr {$rp == [lindex $ramps 0] ? 0 : $rp / (2.0 * log(2.0) * $cp)}] }
    return $out
}
# the chain's delays to the pin for each resistor of RS: {rise fall} each,
# the pin's 50 % crossings of cycle 1 at T pclk f_min less a quarter and
# three quarters of that cycle
proc er_sq_delays {cell corner netlist dir rs} {
    set vdd [Tcorner $corner vdd]
    set f [T pclk f_min]; set T [expr {1.0/$f}]
    set rin [sp_ramp [dict get [T square driver] in_slew]]
    set deck [sp_header $corner $netlist "eresim $cell $corner chain delays"][er_options]
    append deck "VCK VCK 0 $vdd\nVDZ DZ 0 0\nBCI CKIN 0 V = [er_sq_wave $vdd $T $rin [expr {0.25*$T}] [expr {0.75*$T}] [er_sq_inv]]\n"
    append deck [er_sq_marks MKC $T $rin [expr {0.25*$T}] [expr {0.75*$T}]]
    set vecs {}
    set i 0
    foreach r $rs {
        append deck [er_sq_chain C$i CKIN CO$i VCK]
        if {$r > 0} { append deck "RC$i CO$i P$i $r\n" } else { append deck "VC$i CO$i P$i 0\n" }
        append deck [rs_inst $cell XC$i [en_map $cell DZ P$i QC$i VPWR]] "CC$i QC$i 0 [T energy load]\n"
        lappend vecs v(p$i)
        incr i
    }
    set cols [er_wave $dir edelay edelay $deck [expr {$T/[T energy resim_steps_per_period]}] [expr {2.25*$T}] $vecs]
    set ts [lindex $cols 0]
    set out {}
    foreach v [lrange $cols 1 end] {
        set tr [crossing $ts $v [expr {0.5*$vdd}] rise $T]
        set tf [crossing $ts $v [expr {0.5*$vdd}] fall $tr]
        lappend out [list [expr {$tr - 1.25*$T}] [expr {$tf - 1.75*$T}]]
    }
    return $out
}
# {net positive negative} of a clock part over [a, b]: the sum of COEF x
# er_energy over its terms {v i coef}
proc er_sq_part {ts terms a b} {
    set s {0.0 0.0 0.0}
    foreach t $terms {
        lassign $t v i k
        set s [lmap x $s y [er_energy $ts $v $i $a $b] { expr {$x + $k*$y} }]
    }
    return $s
}
# the figures of one instance of either clocking: CLOCK the clock part's terms,
# VV VDD at every point, IV IDR its VPWR's and its D driver's currents, VQ
# IL its Q and load ammeter (the load figure: VV times the positive part of
# IL while VQ lies between 0 and VV, integrated here), EXTRA {key terms} figures of more clock parts,
# PHX the clock's 50 % rising crossing in periods into each cycle (Q is
# read T sim sample_phase periods after it)
proc er_figs {ts clock vv iv idr vq il pat T extra {phx 0.25}} {
    set vdd [lindex $vv 0]
    set ph [T energy window_phase]
    set bits [dict get $pat bits]
    set ilc [lmap x $il {expr {-$x}}]
    # the load figure: the charge into the load while Q lies between the
    # rails (a PMOS from VPWR charges it only there), times VPWR
    set ilr [lmap x $ilc q $vq {expr {$q >= 0 && $q <= $vdd ? $x : 0.0}}]
    set out [dict create]
    dict for {seg ab} [dict get $pat segs] {
        lassign $ab k0 k1
        set off [expr {$seg eq "toggle" ? $ph : 0.0}]
        set a [expr {($k0 - $off)*$T}]; set b [expr {($k1 - $off)*$T}]
        set nk [expr {$k1 - $k0}]
        lassign [er_sq_part $ts $clock $a $b] pcn pcp pcm
        lassign [er_energy $ts $vv $iv $a $b] pv
        lassign [er_energy $ts $vv $idr $a $b] pd
        lassign [er_energy $ts $vv $ilr $a $b] - plp
        dict set out $seg [dict create total [expr {($pcn + $pv)/$nk}] pclk [expr {$pcn/$nk}] \
            pclk_delivered [expr {$pcp/$nk}] pclk_returned [expr {-$pcm/$nk}] vpwr [expr {$pv/$nk}] \
            driver [expr {$pd/$nk}] load [expr {$plp/$nk}]]
        foreach {key terms} $extra { dict set out $seg $key [expr {[lindex [er_sq_part $ts $terms $a $b] 0]/$nk}] }
        set tot [list]
        for {set k $k0} {$k < $k1} {incr k} {
            if {$seg eq "toggle"} {
                set wins [list w [expr {($k-$ph)*$T}] [expr {($k+1-$ph)*$T}]]
            } else {
                set wins [list r [expr {$k*$T}] [expr {($k+0.5)*$T}] f [expr {($k+0.5)*$T}] [expr {($k+1)*$T}]]
            }
            foreach {h t0 t1} $wins {
                lappend tot $h [lindex $bits $k] [expr {[lindex [er_sq_part $ts $clock $t0 $t1] 0] + [lindex [er_energy $ts $vv $iv $t0 $t1] 0]}]
            }
        }
        if {$seg eq "toggle"} {
            set r {}; set fl {}
            foreach {h bit e} $tot { if {$bit} { lappend r $e } else { lappend fl $e } }
            dict set out toggle rise [expr {[en_sum $r]/[llength $r]}]
            dict set out toggle fall [expr {[en_sum $fl]/[llength $fl]}]
        } else {
            set r 0.0; set fl 0.0
            foreach {h bit e} $tot { if {$h eq "r"} { set r [expr {$r + $e}] } else { set fl [expr {$fl + $e}] } }
            dict set out $seg rise_half [expr {$r/$nk}]
            dict set out $seg fall_half [expr {$fl/$nk}]
        }
    }
    set qb {}; set want {}
    dict for {seg ab} [dict get $pat segs] {
        lassign $ab k0 k1
        for {set k $k0} {$k < $k1} {incr k} {
            lappend qb [q_bit [rs_at $ts $vq [expr {($k + $phx + [T sim sample_phase])*$T}]] $vdd]
            lappend want [lindex $bits $k]
        }
    }
    dict set out follows [expr {$qb eq $want}]
    return $out
}
# one bench at frequency F: XE, when DRV is {R delay_rise delay_fall},
# clocked by the chain (through R, none when 0) with its input's crossings
# advanced by the delays; XI, when IDEAL is {square SLEW} or sine, on a
# behavioural source of its own; LOAD: XR's Q load (T energy load when not
# given).  Returns dict xe {...} xi {...}
proc er_sq_case {cell corner netlist dir name f drv ideal {ctq 0} {load ""}} {
    if {$load eq ""} { set load [T energy load] }
    set vdd [Tcorner $corner vdd]
    set T [expr {1.0/$f}]
    set pat [er_pattern]
    set bits [dict get $pat bits]; set n [llength $bits]
    set ramp [sp_ramp [lindex [T char dslews] 0]]
    set pts [list 0 [expr {[lindex $bits 0] ? 0 : $vdd}]]
    for {set k 1} {$k < $n} {incr k} {
        if {[lindex $bits $k] == [lindex $bits $k-1]} continue
        set tc [expr {($k + 0.25 - [T char d_lead])*$T}]
        lappend pts [expr {$tc - $ramp/2}] [expr {[lindex $bits $k-1] ? 0 : $vdd}] [expr {$tc + $ramp/2}] [expr {[lindex $bits $k] ? 0 : $vdd}]
    }
    set deck [sp_header $corner $netlist "eresim $cell $corner $name f $f"][er_options]
    append deck "VDIN DIN 0 pwl([join [lmap v $pts {format %.9g $v}] { }])\n"
    set vecs {}
    if {$drv ne ""} {
        lassign $drv R dr df
        set rin [sp_ramp [dict get [T square driver] in_slew]]
        append deck "VCK VCK 0 $vdd\nVCK0 VCK0 0 $vdd\n"
        append deck "BCI CKIN 0 V = [er_sq_wave $vdd $T $rin [expr {0.25*$T - $dr}] [expr {0.75*$T - $df}] [er_sq_inv]]\n"
        append deck [er_sq_marks MKC $T $rin [expr {0.25*$T - $dr}] [expr {0.75*$T - $df}]]
        append deck [er_sq_chain E CKIN CKO VCK] [er_sq_chain U CKIN CKU VCK0]
        if {$R > 0} { append deck "RCK CKO PCLKE $R\n" } else { append deck "VCKW CKO PCLKE 0\n" }
        append deck "VPWE VPWRE 0 $vdd\nVDRV VDRV 0 $vdd\n" [en_driver R DIN DE VDRV]
        append deck [rs_inst $cell XR [en_map $cell]] "VQL QE QEL 0\nCLE QEL 0 $load\n"
        lappend vecs v(pclke) i(vck) i(vck0) i(vpwe) i(vdrv) v(qe) i(vql)
    }
    if {$ideal ne ""} {
        if {[lindex $ideal 0] eq "square"} {
            append deck "BIS PBI 0 V = [er_sq_wave $vdd $T [sp_ramp [lindex $ideal 1]] [expr {0.25*$T}] [expr {0.75*$T}]]\n"
            append deck [er_sq_marks MKI $T [sp_ramp [lindex $ideal 1]] [expr {0.25*$T}] [expr {0.75*$T}]]
        } elseif {$ideal eq "sine"} {
            lassign [sp_pclk_levels $corner] vo va
            append deck "BIS PBI 0 V = $vo - $va * cos(2 * [expr {acos(-1)}] * $f * time)\n"
        } else { error "er_sq_case: ideal clock '$ideal'" }
        append deck "VMI PBI PCLKI 0\nVPWI VPWRI 0 $vdd\nVDRI VDRI 0 $vdd\n" [en_driver S DIN DI VDRI]
        append deck [rs_inst $cell XS [en_map $cell DI PCLKI QI VPWRI]] "VQLI QI QIL 0\nCLI QIL 0 [T energy load]\n"
        lappend vecs v(pclki) i(vmi) i(vpwi) i(vdri) v(qi) i(vqli)
    }
    set cols [er_wave $dir eresim_$name ewave_$name $deck [expr {$T/[T energy resim_steps_per_period]}] [expr {$n*$T}] $vecs]
    set ts [lindex $cols 0]; set cols [lrange $cols 1 end]
    set vv [lmap x $ts {expr {$vdd}}]
    set out [dict create]
    if {$drv ne ""} {
        lassign $cols vc ik ik0 iv id vq il
        set cols [lrange $cols 7 end]
        set e [er_figs $ts [list [list $vv $ik 1] [list $vv $ik0 -1]] $vv $iv $id $vq $il $pat $T \
            [list clock_supply [list [list $vv $ik 1]] clock_unloaded [list [list $vv $ik0 1]]]]
        # the pin's edges in the first measured cycle
        set k0 [lindex [dict get $pat segs idle1] 0]
        set lv [sp_levels $corner]
        set r20 [crossing $ts $vc [dict get $lv lo] rise [expr {$k0*$T}]]
        set r80 [crossing $ts $vc [dict get $lv hi] rise $r20]
        set r50 [crossing $ts $vc [dict get $lv d50] rise [expr {$k0*$T}]]
        set f80 [crossing $ts $vc [dict get $lv hi] fall [expr {($k0+0.5)*$T}]]
        set f20 [crossing $ts $vc [dict get $lv lo] fall $f80]
        set f50 [crossing $ts $vc [dict get $lv d50] fall [expr {($k0+0.5)*$T}]]
        dict set e ramp_rise [expr {$r80 - $r20}]
        dict set e ramp_fall [expr {$f20 - $f80}]
        dict set e offset_rise [expr {$r50 - ($k0 + 0.25)*$T}]
        dict set e offset_fall [expr {$f50 - ($k0 + 0.75)*$T}]
        if {$ctq} {
            # clock-to-Q in the first rising and falling toggling cycle: the
            # pin's 50 % rising crossing to Q's, both after that cycle's D edge
            lassign [dict get $pat segs toggle] t0 t1
            set cq {}
            foreach edge {rise fall} want {1 0} {
                set k ""
                for {set j $t0} {$j < $t1} {incr j} {
                    if {[lindex $bits $j] == $want && [lindex $bits $j-1] != $want} { set k $j; break }
                }
                if {$k eq ""} { error "eresim $name: no toggling cycle whose Q should $edge" }
                set td [expr {($k + 0.25 - [T char d_lead])*$T}]
                lappend cq [expr {[crossing $ts $vq [dict get $lv d50] $edge $td] - [crossing $ts $vc [dict get $lv d50] rise $td]}]
            }
            dict set e ctq $cq
        }
        dict set out xe $e
    }
    if {$ideal ne ""} {
        lassign $cols vc im iv id vq il
        # VMI runs from the source to the cell: the source's power is v * i(vmi)
        dict set out xi [er_figs $ts [list [list $vc [lmap x $im {expr {-$x}}] 1]] $vv $iv $id $vq $il $pat $T {}]
    }
    return $out
}
# leakage: one bench, a flop per held state {level bit}
proc er_sq_leak {cell corner netlist dir} {
    set vdd [Tcorner $corner vdd]
    set f [T pclk f_min]; set T [expr {1.0/$f}]
    set r [sp_ramp [least [T square slews]]]
    set t1 [expr {0.25*$T - 0.5*$r}]
    set t2 [expr {$t1 + 0.5*$T}]
    set a [expr {$t2 + $r + [T energy leak_settle]}]; set b [expr {$a + [T energy leak_window]}]
    set deck [sp_header $corner $netlist "eresim $cell $corner leakage"][er_options]
    append deck "VDRV VDRV 0 $vdd\n"
    set states {}; set vecs {}
    set j 0
    foreach level {trough peak} {
        foreach bit {0 1} {
            set up "min(1, max(0, (time - $t1) / $r))"
            set dn "min(1, max(0, (time - $t2) / $r))"
            append deck "BL$j PL$j 0 V = $vdd * [expr {$level eq "peak" ? $up : "($up - $dn)"}]\n"
            append deck "VML$j PL$j PC$j 0\nVPL$j VP$j 0 $vdd\nVDL$j DL$j 0 [expr {$bit ? 0 : $vdd}]\n"
            append deck [en_driver L$j DL$j DD$j VDRV]
            append deck [rs_inst $cell XL$j [en_map $cell DD$j PC$j QL$j VP$j]] "CL$j QL$j 0 [T energy load]\n"
            lappend states [list $level $bit]
            lappend vecs v(pc$j) i(vml$j) i(vpl$j) v(ql$j)
            incr j
        }
    }
    set cols [er_wave $dir eleak eleak $deck [expr {[T energy leak_window]/200.0}] $b $vecs]
    set ts [lindex $cols 0]
    set vv [lmap x $ts {expr {$vdd}}]
    set out [dict create]
    set j 0
    foreach st $states {
        lassign $st level bit
        lassign [lrange $cols [expr {1 + 4*$j}] [expr {4 + 4*$j}]] vc ic iv vq
        set pc [expr {[lindex [er_energy $ts $vc [lmap x $ic {expr {-$x}}] $a $b] 0] / ($b - $a)}]
        set pv [expr {[lindex [er_energy $ts $vv $iv $a $b] 0] / ($b - $a)}]
        dict set out $level $bit [dict create pclk $pc vpwr $pv total [expr {$pc + $pv}] q [q_bit [rs_at $ts $vq [lindex $ts end-1]] $vdd]]
        incr j
    }
    return $out
}
proc eresim_sq_run {cell corner netlist freqs ramps} {
    sp_check_netlist $netlist $cell
    set dir [file join [Troot] build $cell run_eresim_$corner]
    set t0 [clock milliseconds]
    set ::rs_ngspice_ms 0
    set d [slurp [file join [Troot] build $cell char_$corner.dict]]
    set ramps [lsort -real $ramps]
    set fmin [format %.6g [T pclk f_min]]
    if {$fmin ni $freqs} { error "T pclk f_min is not among the frequencies $freqs" }
    set rs [er_sq_rs $cell $d $ramps]
    set dl [er_sq_delays $cell $corner $netlist $dir $rs]
    set delays {}
    foreach rp $ramps r $rs x $dl { dict set delays $rp [dict create R $r rise [lindex $x 0] fall [lindex $x 1]] }
    set sharp [lindex $ramps 0]
    # the driver alone at every frequency
    set en {}
    foreach f $freqs { dict set en $f [dict get [er_sq_case $cell $corner $netlist $dir e$f $f [list 0 {*}[lindex $dl 0]] ""] xe] }
    # the slower transitions at f_min, each bench also holding one of the
    # ideal clocks on a second instance (the sine first, then the ideal
    # square of en_ideal_slew's transition; in benches of their own when the
    # transitions run out)
    set cross [dict create $sharp [dict get $en $fmin]]
    set jobs [list sine [list square [en_ideal_slew $cell]]]
    set xi {}
    set nx [expr {max([llength $ramps] - 1, [llength $jobs])}]
    for {set j 0} {$j < $nx} {incr j} {
        set k [expr {$j + 1}]
        set job ""; set drv ""
        if {$j < [llength $jobs]} { set job [lindex $jobs $j] }
        if {$k < [llength $ramps]} { set drv [list [lindex $rs $k] {*}[lindex $dl $k]] }
        set y [er_sq_case $cell $corner $netlist $dir x$k $fmin $drv $job]
        if {$drv ne ""} { dict set cross [lindex $ramps $k] [dict get $y xe] }
        if {$job ne ""} { dict set xi [lindex $job 0] [dict get $y xi] }
    }
    dict for {rp e} $cross {
        dict set cross $rp R [dict get $delays $rp R]
        # the part each transition adds over the sharp point
        set a {}
        foreach seg {idle0 idle1 toggle} {
            foreach key {total pclk vpwr} { dict set a $seg $key [expr {[dict get $e $seg $key] - [dict get $cross $sharp $seg $key]}] }
        }
        dict set cross $rp added $a
    }
    set lk [er_sq_leak $cell $corner $netlist $dir]
    return [dict create cell $cell corner $corner clocking square load [T energy load] freqs $freqs energy $en \
        ideal_f $fmin ideal_slew [en_ideal_slew $cell] ideal [dict get $xi square] crossover_f $fmin crossover $cross delays $delays \
        sine_f $fmin sine [dict get $xi sine] leakage $lk \
        netlist [dict create file [file tail $netlist] md5 [sp_md5 $netlist]] \
        command "tclsh flow/energy.tcl $cell $corner -resim" \
        date [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%SZ -gmt 1] \
        seconds [expr {([clock milliseconds]-$t0)/1000.0}] ngspice_seconds [expr {$::rs_ngspice_ms/1000.0}]]
}

# --- main ----------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set args $argv
    set resim [expr {[lsearch -exact $args -resim] >= 0}]
    set gname [expr {$resim ? "eresim" : "energy"}]
    gate $gname {
        if {[llength $args] < 2} { error "usage: tclsh flow/energy.tcl CELL CORNER ?-resim? ?-netlist PATH?" }
        lassign $args cell corner
        set args [lrange $args 2 end]
        set netlist ""
        while {[llength $args]} {
            set a [lindex $args 0]; set args [lrange $args 1 end]
            switch -- $a {
                -resim {}
                -netlist { set netlist [file normalize [lindex $args 0]]; set args [lrange $args 1 end] }
                default { error "unknown option $a" }
            }
        }
        if {$corner ni [T corners]} { error "unknown corner '$corner'" }
        if {![dict exists [T cell] $cell]} { error "unknown cell '$cell'" }
        if {[cell_get $cell kind] ne "flop"} { error "$cell is not a flop" }
        if {$netlist eq ""} { set netlist [sp_pex $cell $corner] }
        set bd [bdir $cell]
        if {$resim} {
            # the frequencies (and a square-clocked flop's crossover
            # transitions) of the main session's dict
            set out [file join $bd eresim_$corner.dict]
            file delete -force $out
            set ed [slurp [file join $bd energy_$corner.dict]]
            if {[catch {dict get $ed freqs} freqs] || ![llength $freqs]} { error "energy_$corner.dict holds no frequencies" }
            if {[sp_clocking $cell] eq "square"} {
                if {[catch {dict keys [dict get $ed crossover]} ramps] || ![llength $ramps]} { error "energy_$corner.dict holds no crossover transitions" }
                set r [eresim_sq_run $cell $corner $netlist $freqs $ramps]
            } else {
                set r [eresim_run $cell $corner $netlist $freqs]
            }
            set stage [stage_dir $cell eresim_$corner]
            spit [file join $stage eresim_$corner.dict] "$r\n"
            stage_commit $stage [list eresim_$corner.dict]
            puts "  wrote $out (ngspice [dict get $r ngspice_seconds] s of [dict get $r seconds] s); compared by tclsh flow/writers.tcl check-energy $cell $corner"
            exit 0
        }
        set out [file join $bd energy_$corner.dict]
        file delete -force $out
        lassign [energy_run $cell $corner $netlist] ok rpt d
        # written whatever the verdict (the figures were measured; a FAIL
        # stays in the report, which the tests read), through a stage folder
        set stage [stage_dir $cell energy_$corner]
        spit_dict [file join $stage energy_$corner.dict] $d
        stage_commit $stage [list energy_$corner.dict]
        lappend rpt "wrote $out"
        gate_end energy $ok $rpt
    }
}
