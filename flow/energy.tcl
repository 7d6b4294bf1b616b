# The acceptance session of a sine-clocked flop (use case 1 of the joulatch
# specification): energy per cycle with returned charge counted, leakage,
# and the D-Q delay against frequency.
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
# The session holds two instances of the cell on sources of their own:
#  - X1, the D-Q sweep (moved here from the simulation gate): an ideal PWL D,
#    D 0,1,0 at each frequency of the sweep (T sim f_sweep_extra and the char
#    index), edges at the characterised setup interpolated over PCLK slew
#    (outside the characterised range: T char d_lead periods early); captures
#    and D-Q delay (D 50 % to Q 50 %).
#  - XE, the energy instance: PCLK from its own sine source (VPE, in series
#    with VPH, a second sine that is zero but in the trough-leakage cases),
#    VPWR and VPB from one source of their own (VPWE; a tap ties the n-well to
#    VPWR), D from a bench inverter (T energy driver) on a supply of its own
#    (VDRV) whose input is an ideal PWL, Q loaded by T energy load through a
#    0 V ammeter (VQL).  At each sweep frequency the pattern T energy cycles
#    (D held 0, D toggling every cycle, D held 1), D edges at the PCLK trough.
#    Power of a source: p = -v * i (ngspice's i runs into the + terminal);
#    PCLK: pc on VPE/VPH, delivered = integral of its positive part, returned
#    = of its negative part; VPWR: pv on VPWE; driver: on VDRV; load: the
#    positive part of v(q) * i(VQL).  Energies are .meas integrals over
#    whole PCLK periods (idle: trough to trough, also split into the rising
#    and the falling half, from the settle on but not the segment's last
#    cycle, whose closing trough holds the next D edge; toggling: from T
#    energy window_phase periods before the trough, so that each window holds
#    its own D edge), per cycle.
#  - Leakage, on XE: PCLK held at its peak (VPE's delay past the end of the
#    run, phase +90), or taken from the peak down to its trough over half a
#    period of T pclk f_min and held there (VPH's delayed sine cancels VPE's
#    from the trough on); D held by the driver; the mean of pc and pv over
#    T energy leak_window after T energy leak_settle.
# Verdict (a gate): PASS when every sweep frequency from T pclk f_min to
# f_max captures (X1), Q of XE follows D from the settle on over the energy pattern at
# those frequencies, Q equals D in each leakage case, and every measure was
# read.  The energy and leakage figures themselves are printed scores, not
# limits; the paper's claims ("A 225 MHz Resonant Clocked ASIC Chip",
# sections 3.2 and 5) are recomputed and printed, never gated.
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
# the sweep frequencies of a char dict: T sim f_sweep_extra and the index
proc en_freqs {d} {
    set fl [T sim f_sweep_extra]
    foreach sl [dict get $d index_slew] { lappend fl [sp_slew_freq $sl] }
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
# the ports of CELL mapped for the energy instance
proc en_map {cell args} {
    set m [dict create [cell_get $cell data] DE [cell_get $cell clock] PCLKE [cell_get $cell out] QE VPWR VPWRE VPB VPWRE]
    foreach {k v} $args { dict set m $k $v }
    return $m
}

# --- the session deck --------------------------------------------------------
# control text of one energy case at frequency f: the pattern's D through
# the driver, X1 held (its PCLK parked at its trough)
proc en_case {name corner f} {
    set vdd [Tcorner $corner vdd]
    lassign [sp_pclk_levels $corner] vo va
    set T [expr {1.0/$f}]
    set p [en_pattern]
    set bits [dict get $p bits]; set n [dict get $p n]
    set ds [lindex [T char dslews] 0]
    # the driver's input is the complement of D; edges at the trough
    set edges {}
    for {set k 1} {$k < $n} {incr k} {
        if {[lindex $bits $k] != [lindex $bits $k-1]} {
            lappend edges [list [expr {[sp_ref $corner $f $k] - [T char d_lead]*$T}] [expr {[lindex $bits $k] ? 0 : $vdd}]]
        }
    }
    set in0 [expr {[lindex $bits 0] ? 0 : $vdd}]
    set ph [T energy window_phase]
    set c "alter @vp\[sin\] = [sp_vec [list $vo $va $f 1 0 -90]]\n"
    append c "alter @vpe\[sin\] = [sp_vec [sp_sin_args $corner $f]]\n"
    append c "alter @vph\[sin\] = [sp_vec [list 0 0 $f 0 0 90]]\n"
    append c "alter @vdin\[pwl\] = [sp_vec [sp_pwl $in0 $edges $ds]]\n"
    append c "[sp_tran [expr {$T/[T spice steps_per_period]}] [expr {$n*$T}]]\n"
    append c "echo \"@@CASE $name\"\n"
    append c [en_lets]
    # idle: whole segment, and each cycle's rising and falling half
    foreach seg {idle0 idle1} {
        set ks [dict get $p $seg]
        set a [expr {[lindex $ks 0]*$T}]; set b [expr {([lindex $ks end]+1)*$T}]
        foreach v {pt pc pcp pcn pv pd plp} { append c "meas tran ${seg}_$v integ $v from=$a to=$b\n" }
        foreach k $ks {
            append c "meas tran ${seg}_r$k integ pt from=[expr {$k*$T}] to=[expr {($k+0.5)*$T}]\n"
            append c "meas tran ${seg}_f$k integ pt from=[expr {($k+0.5)*$T}] to=[expr {($k+1)*$T}]\n"
        }
    }
    # toggling: each window's total, the segment's parts
    set ks [lsort -integer [concat [dict get $p rise] [dict get $p fall]]]
    set a [expr {([lindex $ks 0]-$ph)*$T}]; set b [expr {([lindex $ks end]+1-$ph)*$T}]
    foreach v {pt pc pcp pcn pv pd plp} { append c "meas tran toggle_$v integ $v from=$a to=$b\n" }
    foreach k $ks { append c "meas tran toggle_w$k integ pt from=[expr {($k-$ph)*$T}] to=[expr {($k+1-$ph)*$T}]\n" }
    # Q of every cycle at the sample
    for {set k 0} {$k < $n} {incr k} {
        append c "meas tran q$k find v(qe) at=[expr {[sp_ref $corner $f $k] + [T sim sample_phase]*$T}]\n"
    }
    append c "destroy all\n"
    return $c
}
# the power vectors of the energy instance
proc en_lets {} {
    return "let pc = -v(pclke)*i(vph)\nlet pcp = pc*(pc gt 0)\nlet pcn = pc*(pc lt 0)\nlet pv = -v(vpwre)*i(vpwe)\nlet pt = pc + pv\nlet pd = -v(vdrv)*i(vdrv)\nlet pl = v(qe)*i(vql)\nlet plp = pl*(pl gt 0)\n"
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
    if {$level eq "peak"} {
        # held at the peak from t = 0 (the sine's delay lies past the run)
        set t0 0.0
        append c "alter @vpe\[sin\] = [sp_vec [list $vo $va $f 1 0 90]]\n"
        append c "alter @vph\[sin\] = [sp_vec [list 0 0 $f 0 0 90]]\n"
    } else {
        # at the peak for one period, down to the trough over half a period, held there
        set td1 $T; set t0 [expr {$td1 + 0.5*$T}]
        append c "alter @vpe\[sin\] = [sp_vec [list $vo $va $f $td1 0 90]]\n"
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
# control text of a D-Q sweep case on X1 (XE parked); returns {text info}
proc en_sweep_case {name corner d fs} {
    set lv [sp_levels $corner]
    set vdd [dict get $lv vdd]; set d50 [dict get $lv d50]
    lassign [sp_pclk_levels $corner] vo va
    set Ts [expr {1.0/$fs}]
    set sl [sp_sine_slew $fs]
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

# --- reading the results --------------------------------------------------------
# the figures of one energy case: dict idle0|idle1|toggle -> {total pclk
# pclk_delivered pclk_returned vpwr driver load} (J per cycle), idle0|idle1
# also rise_half fall_half, toggle also rise fall (J per cycle whose Q rises
# / falls); qbits; follows (Q equals D in every cycle from the settle on)
proc en_read {res name corner} {
    set p [en_pattern]
    set vdd [Tcorner $corner vdd]
    set out [dict create]
    foreach seg {idle0 idle1 toggle} {
        set ks [expr {$seg eq "toggle" ? [concat [dict get $p rise] [dict get $p fall]] : [dict get $p $seg]}]
        set nk [llength $ks]
        foreach {key v} {total pt pclk pc pclk_delivered pcp pclk_returned pcn vpwr pv driver pd load plp} {
            set x [expr {[sp_get $res $name ${seg}_$v] / $nk}]
            if {$key eq "pclk_returned"} { set x [expr {-$x}] }
            dict set out $seg $key $x
        }
        if {$seg ne "toggle"} {
            set r {}; set f {}
            foreach k $ks { lappend r [sp_get $res $name ${seg}_r$k]; lappend f [sp_get $res $name ${seg}_f$k] }
            dict set out $seg rise_half [expr {[en_sum $r] / $nk}]
            dict set out $seg fall_half [expr {[en_sum $f] / $nk}]
        }
    }
    foreach e {rise fall} {
        set w {}
        foreach k [dict get $p $e] { lappend w [sp_get $res $name toggle_w$k] }
        dict set out toggle $e [expr {[en_sum $w] / [llength $w]}]
    }
    set qb {}
    for {set k 0} {$k < [dict get $p n]} {incr k} { lappend qb [q_bit [sp_get $res $name q$k] $vdd] }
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

proc energy_run {cell corner netlist} {
    sp_check_netlist $netlist $cell
    set bd [file join [Troot] build $cell]
    set dpath [file join $bd char_$corner.dict]
    if {![file exists $dpath]} { error "missing characterization: $dpath (run tclsh flow/char.tcl $cell $corner)" }
    set d [slurp $dpath]
    if {[catch {dict size $d}]} { error "$dpath is not a Tcl dict" }
    foreach k {corner index_slew index_dslew index_load setup netlist} { if {![dict exists $d $k]} { error "$dpath: no '$k'" } }
    if {[dict get $d corner] ne $corner} { error "$dpath is for corner [dict get $d corner], not $corner" }
    set md5 [sp_md5 $netlist]
    set rpt [list "netlist: $netlist (md5 $md5)"]
    set ok 1
    if {[dict get $d netlist md5] ne $md5} {
        lappend rpt "char dict made on a netlist with md5 [dict get $d netlist md5], not this one: FAIL"
        set ok 0
    }
    set freqs [en_freqs $d]
    set deck [en_deck $cell $corner $netlist $d]
    set sw {}
    foreach fs $freqs {
        lassign [en_sweep_case "dq$fs" $corner $d $fs] c info
        append deck $c
        dict set sw $fs $info
    }
    foreach fs $freqs { append deck [en_case "e$fs" $corner $fs] }
    foreach level {trough peak} {
        foreach bit {0 1} {
            append deck [en_leak_case "leak_${level}_$bit" $corner $level $bit]
        }
    }
    append deck "echo \"@@END\"\n.endc\n.end\n"
    set t0 [clock milliseconds]
    set res [sp_parse [sp_run [file join $bd run_energy_$corner] energy_$corner $deck]]
    set secs [expr {([clock milliseconds]-$t0)/1000.0}]
    return [energy_report $cell $corner $netlist $d $sw $res $secs $ok $rpt]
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
    if {$damage ne ""} { set res [{*}$damage $res] }
    return [energy_report $cell $corner $netlist $d [en_sweep_info $corner $d] $res 0 1 {}]
}
# the report, verdict and dict of a session's parsed results RES (sp_parse);
# SW: the sweep cases' {f su sd t1 t2}; OK and RPT as far as energy_run got
proc energy_report {cell corner netlist d sw res secs ok rpt} {
    set bd [file join [Troot] build $cell]
    set freqs [en_freqs $d]
    set md5 [sp_md5 $netlist]
    set vdd [Tcorner $corner vdd]

    # the D-Q sweep
    lappend rpt "D-Q sweep on X1 (D edges at the setup interpolated over PCLK slew, outside the char range [T char d_lead] T early; D-Q from D 50 % to Q 50 %):"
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
    lappend rpt "paper's claim (A 225 MHz Resonant Clocked ASIC Chip, section 3.2), recomputed, not gated: D-Q delay near a quarter of the period; here D-Q/T (the greater of rise and fall, D at the setup) = [join $claim {, }]"

    # energy per cycle
    set p [en_pattern]
    set ld [T energy load]
    lappend rpt "energy per cycle on XE (pattern [T energy cycles], first [T energy settle] cycles of each segment not measured; D through the bench inverter [T energy driver] on its own supply; Q load [format %g [expr {$ld/1e-15}]] fF; fJ per cycle):"
    lappend rpt [format "  %-10s %-7s %-8s %-8s %-8s %-9s %-9s %-6s %-8s %-8s %s" f_Hz pattern total PCLK VPWR PCLK_del PCLK_ret ret% driver Q_load Q_follows_D]
    set en {}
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
    lappend rpt "paper's claim (A 225 MHz Resonant Clocked ASIC Chip, section 5), recomputed, not gated: near-zero idle energy; here idle energy / active energy per cycle = [join $claim2 {, }]"

    # leakage
    set lk {}
    lappend rpt "leakage on XE (PCLK held, D held, mean over [T energy leak_window] s after [T energy leak_settle] s; nW):"
    foreach level {trough peak} {
        foreach bit {0 1} {
            set nm "leak_${level}_$bit"
            set win [T energy leak_window]
            set pc [expr {[sp_get $res $nm pc]/$win}]; set pv [expr {[sp_get $res $nm pv]/$win}]
            set q [q_bit [sp_get $res $nm qend] $vdd]
            dict set lk $level $bit [dict create pclk $pc vpwr $pv total [expr {$pc + $pv}] q $q vclk [sp_get $res $nm vclk]]
            set good [expr {$q eq $bit}]
            if {!$good} { set ok 0 }
            lappend rpt [format "  PCLK at %-6s (%.3f V) D=%s: total %.4g nW (PCLK %.4g, VPWR %.4g); Q=%s %s" $level [sp_get $res $nm vclk] $bit \
                [expr {($pc+$pv)/1e-9}] [expr {$pc/1e-9}] [expr {$pv/1e-9}] $q [expr {$good ? "" : "(not D: FAIL)"}]]
        }
    }
    set lw [en_leak_worst $lk]
    lappend rpt "  greatest leakage of the four held states: [format %.4g [expr {$lw/1e-9}]] nW"
    lappend rpt "ngspice: $secs s, one session: [file join $bd run_energy_$corner energy_$corner.sp]"
    lappend rpt "corner $corner: [expr {$ok ? {PASS} : {FAIL}}]"
    set out [dict create cell $cell corner $corner vdd $vdd temp [Tcorner $corner temp] rc [Tcorner $corner rc] \
        load $ld pattern [T energy cycles] freqs $freqs energy $en dq $dq leakage $lk leak_worst $lw ok $ok \
        netlist [dict create file [file tail $netlist] md5 $md5] \
        run [dict create command "tclsh flow/energy.tcl $cell $corner" \
            date [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%SZ -gmt 1] ngspice_seconds $secs]]
    return [list $ok $rpt $out]
}

# --- independent re-simulation ----------------------------------------------
# Written apart from the session above: PCLK from a behavioural source VO -
# VA cos(2 pi f t) through a 0 V ammeter; the pattern's segments in another
# order (D held 1, toggling starting with 0, D held 0); the waveforms written
# by wrdata and every figure computed here in Tcl: the charge through each
# source by trapezoids, interval by interval, times the source's voltage at
# the interval's middle; PCLK's delivered and returned parts from the sign of
# each interval's product.  Leakage: PCLK at its peak by a DC source (an
# operating point, its currents read), at its trough by a behavioural source
# that holds the peak, falls as a cosine over half a period of f_min and
# holds the trough (a transient, its mean over the same window).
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
proc er_options {} { return ".options [T energy spice_options]\n" }
proc er_case {cell corner netlist dir f} {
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
    append deck [rs_pclk_line $corner $f PB]
    append deck "VMP PB PCLKE 0\nVPWE VPWRE 0 $vdd\nVDRV VDRV 0 $vdd\nVDIN DIN 0 pwl([join [lmap v $pts {format %.9g $v}] { }])\n"
    append deck [en_driver R DIN DE VDRV]
    append deck [rs_inst $cell XR [en_map $cell]]
    append deck "VQL QE QEL 0\nCLE QEL 0 [T energy load]\n"
    set wave [file join $dir ewave_$f.txt]
    file delete -force $wave
    append deck ".control\nset wr_singlescale\n[sp_tran [expr {$T/[T energy resim_steps_per_period]}] [expr {$n*$T}]]\n"
    append deck "wrdata $wave v(pclke) i(vmp) i(vpwe) i(vdrv) v(qe) i(vql)\necho \"@@CASE w\"\necho \"@@END\"\n.endc\n.end\n"
    rs_run $dir eresim_$f $deck
    lassign [rs_columns $wave 7] ts vc ic iv id vq il
    # VMP runs from the source to the cell: the current into the cell is i(vmp),
    # the source's power is v * i(vmp) (the er_energy sign: i into + of a source)
    set icell [lmap x $ic {expr {-$x}}]
    set vv [lmap x $ts {expr {$vdd}}]
    set ph [T energy window_phase]
    set out [dict create]
    dict for {seg ab} [dict get $pat segs] {
        lassign $ab k0 k1
        set off [expr {$seg eq "toggle" ? $ph : 0.0}]
        set a [expr {($k0 - $off)*$T}]; set b [expr {($k1 - $off)*$T}]
        set nk [expr {$k1 - $k0}]
        lassign [er_energy $ts $vc $icell $a $b] pcn pcp pcm
        lassign [er_energy $ts $vv $iv $a $b] pv
        lassign [er_energy $ts $vv $id $a $b] pd
        # the load: power into the capacitor, v(q) * i(VQL), positive part
        lassign [er_energy $ts $vq [lmap x $il {expr {-$x}}] $a $b] - plp
        dict set out $seg [dict create total [expr {($pcn + $pv)/$nk}] pclk [expr {$pcn/$nk}] \
            pclk_delivered [expr {$pcp/$nk}] pclk_returned [expr {-$pcm/$nk}] vpwr [expr {$pv/$nk}] \
            driver [expr {$pd/$nk}] load [expr {$plp/$nk}]]
        if {$seg ne "toggle"} {
            set r 0.0; set fl 0.0
            for {set k $k0} {$k < $k1} {incr k} {
                foreach {h t0 t1} [list r [expr {$k*$T}] [expr {($k+0.5)*$T}] fl [expr {($k+0.5)*$T}] [expr {($k+1)*$T}]] {
                    set e [expr {[lindex [er_energy $ts $vc $icell $t0 $t1] 0] + [lindex [er_energy $ts $vv $iv $t0 $t1] 0]}]
                    set $h [expr {[set $h] + $e}]
                }
            }
            dict set out $seg rise_half [expr {$r/$nk}]
            dict set out $seg fall_half [expr {$fl/$nk}]
        } else {
            set r {}; set fl {}
            for {set k $k0} {$k < $k1} {incr k} {
                set e [expr {[lindex [er_energy $ts $vc $icell [expr {($k-$ph)*$T}] [expr {($k+1-$ph)*$T}]] 0] + [lindex [er_energy $ts $vv $iv [expr {($k-$ph)*$T}] [expr {($k+1-$ph)*$T}]] 0]}]
                if {[lindex $bits $k]} { lappend r $e } else { lappend fl $e }
            }
            dict set out toggle rise [expr {[en_sum $r]/[llength $r]}]
            dict set out toggle fall [expr {[en_sum $fl]/[llength $fl]}]
        }
    }
    # Q follows D: at the middle of each measured cycle's last quarter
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
proc er_leak {cell corner netlist dir} {
    set vdd [Tcorner $corner vdd]
    lassign [sp_pclk_levels $corner] vo va
    set f [T pclk f_min]; set T [expr {1.0/$f}]
    set out [dict create]
    foreach bit {0 1} {
        set in [expr {$bit ? 0 : $vdd}]
        # peak: an operating point with PCLK a DC source at the peak
        set deck [sp_header $corner $netlist "eresim $cell $corner leakage peak D=$bit"][er_options]
        append deck "VPC PCLKE 0 [expr {$vo + $va}]\nVPWE VPWRE 0 $vdd\nVDRV VDRV 0 $vdd\nVDIN DIN 0 $in\n"
        append deck [en_driver R DIN DE VDRV][rs_inst $cell XR [en_map $cell]]
        append deck "CLE QE 0 [T energy load]\n.control\nop\nlet ic = i(vpc)\nlet iv = i(vpwe)\nlet vq = v(qe)\necho \"@@CASE op\"\necho \"@@L \$&ic \$&iv \$&vq\"\necho \"@@END\"\n.endc\n.end\n"
        set res [sp_parse [rs_run $dir eleak_peak_$bit $deck]]
        set l [lsearch -inline -index 0 [dict get $res op @lines] L]
        if {[llength $l] != 4} { error "leakage peak D=$bit: unparsed line '$l'" }
        lassign $l - ic iv vq
        foreach x [list $ic $iv $vq] { if {![string is double -strict $x]} { error "leakage peak D=$bit: unparsed line '$l'" } }
        set pc [expr {-($vo + $va)*$ic}]; set pv [expr {-$vdd*$iv}]
        dict set out peak $bit [dict create pclk $pc vpwr $pv total [expr {$pc + $pv}] q [q_bit $vq $vdd]]
        # trough: the behavioural PCLK, a transient
        set t1 $T; set t2 [expr {$t1 + 0.5*$T}]
        set a [expr {$t2 + [T energy leak_settle]}]; set b [expr {$a + [T energy leak_window]}]
        set w [expr {2*acos(-1)*$f}]
        set deck [sp_header $corner $netlist "eresim $cell $corner leakage trough D=$bit"][er_options]
        append deck "BPC PB 0 V = time < $t1 ? [expr {$vo + $va}] : (time < $t2 ? $vo + $va * cos($w * (time - $t1)) : [expr {$vo - $va}])\n"
        append deck "VMP PB PCLKE 0\nVPWE VPWRE 0 $vdd\nVDRV VDRV 0 $vdd\nVDIN DIN 0 $in\n"
        append deck [en_driver R DIN DE VDRV][rs_inst $cell XR [en_map $cell]]
        set wave [file join $dir eleak_trough_$bit.txt]
        file delete -force $wave
        append deck "CLE QE 0 [T energy load]\n.control\nset wr_singlescale\n[sp_tran [expr {[T energy leak_window]/200.0}] $b]\n"
        append deck "wrdata $wave v(pclke) i(vmp) i(vpwe) v(qe)\necho \"@@CASE w\"\necho \"@@END\"\n.endc\n.end\n"
        rs_run $dir eleak_trough_$bit $deck
        lassign [rs_columns $wave 5] ts vc ic iv vq
        set pc [expr {[lindex [er_energy $ts $vc [lmap x $ic {expr {-$x}}] $a $b] 0] / ($b - $a)}]
        set pv [expr {[lindex [er_energy $ts [lmap x $ts {expr {$vdd}}] $iv $a $b] 0] / ($b - $a)}]
        dict set out trough $bit [dict create pclk $pc vpwr $pv total [expr {$pc + $pv}] q [q_bit [rs_at $ts $vq [lindex $ts end-1]] $vdd]]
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
    return [dict create cell $cell corner $corner load [T energy load] freqs $freqs energy $en leakage $lk \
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
            # the frequencies of the main session's dict
            set out [file join $bd eresim_$corner.dict]
            file delete -force $out
            set ed [slurp [file join $bd energy_$corner.dict]]
            if {[catch {dict get $ed freqs} freqs] || ![llength $freqs]} { error "energy_$corner.dict holds no frequencies" }
            set r [eresim_run $cell $corner $netlist $freqs]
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
