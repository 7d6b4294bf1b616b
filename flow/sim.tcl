# The simulation gate of a flop:
#   tclsh flow/sim.tcl CELL ?CORNER? ?-netlist PATTERN? ?-model PATH?
#   tclsh flow/sim.tcl sweep ?CELL ...?   (the supply sweep of the flops named,
#       default every flop, build/CELL/sweep.rpt; see supply_sweep and
#       sweep_claims: the paper's minimum-supply claim from the run's rows)
#   tclsh flow/sim.tcl vmin CELL ?CORNER?   (the minimum working supply,
#       build/CELL/vmin_CORNER.rpt; see vmin_corner)
#   tclsh flow/sim.tcl vmin-check CELL ?CORNER? ?-only PLACEMENT F?   (the
#       re-simulation of that report's figures; see vmin_check)
# For each corner of the template (or the one named), one ngspice session on the extracted
# netlist build/CELL/CELL.pex_CORNER.spice (PATTERN: another file, %c for
# the corner; for development only, the report names the file used) with a
# sine PCLK biased at half supply, holding these cases:
#   late  - the D bits of T sim bits at T pclk f_nominal; every D edge lands
#           exactly the characterized setup (build/CELL/char_CORNER.dict, the
#           table point of this PCLK slew and the first D transition, rise or
#           fall as the edge) before the PCLK 50 % rising crossing;
#   early - the same bits; every D edge lands exactly the characterized hold
#           after the crossing of the cycle before (D leaves as early as the
#           hold allows);
# (The D-Q sweep over frequency, with the energy per cycle, is the
# acceptance session of flow/energy.tcl.)
# Both cases open with one warm-up cycle (bit 0 held through one more
# crossing, its Q not compared), so no compared capture is the run's first
# clock edge.
# Q is sampled T sim sample_phase periods after each crossing; a bit is 1
# above (1 - settle_frac) VDD, 0 below settle_frac VDD, else X.  The bits
# of late and early are compared with what the Verilog model
# (build/CELL/CELL.v, or -model PATH) gives in Icarus for the same bits.
# PASS when, at every corner, both sequences equal Icarus's bits, Q took
# both 0 and 1 and both edges, and the char dict was made on this netlist.
# Writes build/CELL/sim_CORNER.rpt.
# The bench holds VNB at VGND's 0 V and VPB at VPWR's VDD (sp_supplies), so
# a layout that swaps VGND and VNB (or VPWR and VPB) simulates the same and
# passes here: that is expected, and LVS (flow/lvs.tcl) is what catches it.
source [file join [file dirname [file normalize [info script]]] spice.tcl]
# vmin: the interactive ngspice session (rs_open, rs_cmd, rs_close) and the
# datasheet's setup and hold (char_read, char_table, constraint_at_point);
# both files only define procs when sourced
source [file join [file dirname [file normalize [info script]]] char.tcl]
source [file join [file dirname [file normalize [info script]]] writers.tcl]

# --- procs (tested in tests/t_sim.tcl) --------------------------------
# sampled voltage -> bit
proc q_bit {v vdd} {
    set fr [T char settle_frac]
    if {$v > (1.0-$fr)*$vdd} { return 1 }
    if {$v < $fr*$vdd} { return 0 }
    return X
}
# the highest frequency of a sweep that captured: pairs {f ok}
proc highest_capture {pairs} {
    set best ""
    foreach p $pairs {
        lassign $p f ok
        if {$ok && ($best eq "" || $f > $best)} { set best $f }
    }
    return $best
}
# a table value at (PCLK slew, D slew index): rows over index_slew;
# outside the slew range the nearest row is scaled with the period
proc dict_at {d tab slew {col 0}} {
    set xs [dict get $d index_slew]
    set ys {}
    foreach row $tab { lappend ys [lindex $row $col] }
    return [interp1 $xs $ys $slew 1]
}
# a sweep frequency lies in the gated range T pclk f_min .. f_max
proc in_frange {f} {
    return [expr {$f >= [T pclk f_min]*(1-1e-9) && $f <= [T pclk f_max]*(1+1e-9)}]
}
# Q saw both values and both edges
proc both_edges {bits} {
    set r 0; set f 0
    for {set i 1} {$i < [llength $bits]} {incr i} {
        set a [lindex $bits $i-1]; set b [lindex $bits $i]
        if {$a eq "0" && $b eq "1"} { set r 1 }
        if {$a eq "1" && $b eq "0"} { set f 1 }
    }
    return [expr {$r && $f}]
}
# edges of a bit sequence: list of {k dir}, k the cycle whose bit is new
proc bit_edges {bits} {
    set out {}
    for {set k 1} {$k < [llength $bits]} {incr k} {
        set a [lindex $bits $k-1]; set b [lindex $bits $k]
        if {$a != $b} { lappend out [list $k [expr {$b ? "rise" : "fall"}]] }
    }
    return $out
}

# --- Icarus ------------------------------------------------------------
# bits of the model for each sequence: seqs is a list of {name bits};
# PCLK rises at each reference time, D of bit k is applied at ck(k)
proc icarus_bits {cell model dir f corner seqs dchange} {
    need_tool iverilog; need_tool vvp
    if {![file exists $model]} { error "missing Verilog model: $model" }
    set T [expr {1.0/$f}]
    set ph [T sim sample_phase]
    set n [llength [lindex $seqs 0 1]]
    set ns 1e9
    set v "`timescale 1ns/1ps\nmodule tb;\nreg PCLK;\n"
    foreach s $seqs {
        lassign $s nm bits
        append v "reg D_$nm; wire Q_$nm;\n$cell dut_$nm (.[cell_get $cell data](D_$nm), .[cell_get $cell clock](PCLK), .[cell_get $cell out](Q_$nm));\n"
    }
    # PCLK
    append v "initial begin\n  PCLK = 0;\n"
    set now 0
    for {set k 0} {$k <= $n} {incr k} {
        set tr [sp_ref $corner $f $k]
        append v "  #[format %.4f [expr {($tr-$now)*$ns}]] PCLK = 1;\n"
        append v "  #[format %.4f [expr {0.5*$T*$ns}]] PCLK = 0;\n"
        set now [expr {$tr + 0.5*$T}]
    }
    append v "end\n"
    # D per sequence
    foreach s $seqs {
        lassign $s nm bits
        append v "initial begin\n  D_$nm = 1'b[lindex $bits 0];\n"
        set now 0
        for {set k 1} {$k < $n} {incr k} {
            set tc [lindex $dchange $k]
            append v "  #[format %.4f [expr {($tc-$now)*$ns}]] D_$nm = 1'b[lindex $bits $k];\n"
            set now $tc
        }
        append v "end\n"
    }
    # samples
    append v "initial begin\n"
    set now 0
    for {set k 0} {$k < $n} {incr k} {
        set tsm [expr {[sp_ref $corner $f $k] + $ph*$T}]
        append v "  #[format %.4f [expr {($tsm-$now)*$ns}]]"
        foreach s $seqs {
            set nm [lindex $s 0]
            append v " \$display(\"@@S $nm $k %b\", Q_$nm);"
        }
        append v "\n"
        set now $tsm
    }
    append v "  \$finish;\nend\nendmodule\n"
    file mkdir $dir
    set tb [file join $dir tb.v]
    spit $tb $v
    set exe [file join $dir tb.vvp]
    file delete -force $exe
    run_logged [file join $dir iverilog.log] iverilog -gspecify -o $exe $tb $model
    set out [run_logged [file join $dir vvp.log] vvp -n $exe]
    set res [dict create]
    foreach s $seqs { dict set res [lindex $s 0] {} }
    foreach line [split $out \n] {
        if {[regexp {^@@S (\S+) (\d+) (\S+)$} [string trim $line] -> nm k b]} {
            if {![dict exists $res $nm]} { error "Icarus printed an unknown sequence $nm" }
            set b [string map {x X z X} [string tolower $b]]
            dict lappend res $nm $b
        }
    }
    foreach s $seqs {
        set got [dict get $res [lindex $s 0]]
        if {[llength $got] != $n} { error "Icarus gave [llength $got] samples of [lindex $s 0], expected $n" }
    }
    return $res
}

# the times at which Icarus's D takes bit k of n (the dchange list of
# icarus_bits): 0 for the first bit, then midway between the hold HMAX after
# PCLK crossing k-1 and the setup SMAX before crossing k (s)
proc icarus_d_times {corner f smax hmax n} {
    set dch [list 0]
    for {set k 1} {$k < $n} {incr k} {
        set a [expr {[sp_ref $corner $f [expr {$k-1}]] + $hmax}]
        set b [expr {[sp_ref $corner $f $k] - $smax}]
        if {$b <= $a} { error "setup $smax + hold $hmax leave no time to change D in a period" }
        lappend dch [expr {($a+$b)/2.0}]
    }
    return $dch
}

# --- one corner ----------------------------------------------------------
proc sim_corner {cell corner netlist model} {
    set rpt {}
    set ok 1
    set bd [file join [Troot] build $cell]
    set dir [file join $bd run_sim_$corner]
    sp_check_netlist $netlist $cell
    if {![file exists $model]} { error "missing Verilog model: $model" }
    set md5 [sp_md5 $netlist]
    lappend rpt "netlist: $netlist (md5 $md5)"
    set dpath [file join $bd char_$corner.dict]
    if {![file exists $dpath]} { error "missing characterization: $dpath (run tclsh flow/char.tcl $cell $corner)" }
    set d [slurp $dpath]
    if {[catch {dict size $d}]} { error "$dpath is not a Tcl dict" }
    foreach k {corner index_slew index_dslew index_load setup hold netlist} {
        if {![dict exists $d $k]} { error "$dpath: no '$k'" }
    }
    if {[dict get $d corner] ne $corner} { error "$dpath is for corner [dict get $d corner], not $corner" }
    set dmd5 [dict get $d netlist md5]
    if {$dmd5 ne $md5} {
        lappend rpt "char dict made on a netlist with md5 $dmd5, not this one: FAIL"
        set ok 0
    } else {
        lappend rpt "char dict: $dpath, made on this netlist"
    }
    set lv [sp_levels $corner]
    set vdd [dict get $lv vdd]; set d50 [dict get $lv d50]
    set f [T pclk f_nominal]
    set T [expr {1.0/$f}]
    set ph [T sim sample_phase]
    set slew [sp_clk_slew $cell $f]
    set ds [lindex [dict get $d index_dslew] 0]
    set load [lindex [dict get $d index_load] [expr {[llength [dict get $d index_load]]/2}]]
    # the table point of this PCLK slew must be on the index
    set si -1
    set i 0
    foreach s [dict get $d index_slew] {
        if {abs($s-$slew) <= 1e-6*$slew} { set si $i }
        incr i
    }
    if {$si < 0} { error "clock slew $slew of f_nominal is not on the char index [dict get $d index_slew]" }
    foreach kind {setup hold} {
        foreach e {rise fall} {
            set c($kind,$e) [lindex [dict get $d $kind $e] $si 0]
            if {![string is double -strict $c($kind,$e)]} { error "$dpath: $kind $e at slew $slew is '$c($kind,$e)'" }
        }
    }
    lappend rpt "f_nominal $f Hz, clock ([sp_clocking $cell]) slew $slew s, D transition $ds s, load $load F"
    lappend rpt "setup rise $c(setup,rise) fall $c(setup,fall); hold rise $c(hold,rise) fall $c(hold,fall) (s; from the dict)"
    set bits [T sim bits]
    set n [llength $bits]
    if {$n < 8} { error "T sim bits has fewer than 8 bits" }
    foreach need {{0 1} {1 0} {0 0} {1 1}} {
        set has 0
        for {set k 1} {$k < $n} {incr k} {
            if {[list [lindex $bits $k-1] [lindex $bits $k]] eq $need} { set has 1 }
        }
        if {!$has} { error "T sim bits lacks the transition [join $need ->]" }
    }
    # one clock cycle of warm-up first: bit 0 is held through an extra
    # crossing whose Q is not compared, so that no compared capture is the
    # run's first clock edge (a flop's inner nodes start from the operating
    # point at t = 0, not from a clock cycle: dffdk_1's foot node starts
    # charged, and its first evaluation is slower than the characterised
    # hold allows; tt run of 2026-12-17)
    set bits [concat [lindex $bits 0] $bits]
    set n [llength $bits]
    # D edges of the two sequences
    set late {}; set early {}
    foreach e [bit_edges $bits] {
        lassign $e k edge
        set v [expr {$edge eq "rise" ? $vdd : 0}]
        lappend late [list [expr {[sp_ref $corner $f $k] - $c(setup,$edge)}] $v]
        lappend early [list [expr {[sp_ref $corner $f [expr {$k-1}]] + $c(hold,$edge)}] $v]
    }
    set v0 [expr {[lindex $bits 0] ? $vdd : 0}]
    set tstep [expr {$T/[T spice steps_per_period]}]
    set tstop [expr {[sp_ref $corner $f [expr {$n-1}]] + $ph*$T}]
    set deck [sp_header $corner $netlist "sim $cell $corner"]
    append deck [sp_clk_src $cell $corner $f $slew] "VD D 0 pwl(0 $v0 1e-9 $v0)\n"
    append deck "[inst_line $cell]\nCL Q 0 $load\n.control\n"
    foreach nm {late early} {
        append deck "alter @vd\[pwl\] = [sp_vec [sp_pwl $v0 [set $nm] $ds]]\n"
        append deck "[sp_tran $tstep $tstop]\necho \"@@CASE $nm\"\n"
        for {set k 0} {$k < $n} {incr k} {
            append deck "meas tran q$k find v(q) at=[expr {[sp_ref $corner $f $k] + $ph*$T}]\n"
        }
        append deck "destroy all\n"
    }
    append deck "echo \"@@END\"\n.endc\n.end\n"
    set t0 [clock milliseconds]
    set res [sp_parse [sp_run $dir sim_$corner $deck]]
    set secs [expr {([clock milliseconds]-$t0)/1000.0}]

    # sequences against Icarus
    # Icarus gets the same bits; D of bit k changes midway between the
    # hold after crossing k-1 and the setup before crossing k
    set hmax [greatest [list $c(hold,rise) $c(hold,fall)]]
    set smax [greatest [list $c(setup,rise) $c(setup,fall)]]
    set dch [icarus_d_times $corner $f $smax $hmax $n]
    set ib [icarus_bits $cell $model [file join $dir icarus] $f $corner \
        [list [list late $bits] [list early $bits]] $dch]
    lappend rpt "Verilog model: $model (Icarus, -gspecify)"
    foreach nm {late early} {
        set sb {}
        for {set k 0} {$k < $n} {incr k} { lappend sb [q_bit [sp_get $res $nm q$k] $vdd] }
        set icb [dict get $ib $nm]
        # the warm-up cycle's Q is not compared (see above)
        set bits [lrange $bits 1 end]; set sb [lrange $sb 1 end]; set icb [lrange $icb 1 end]
        set eq [expr {$sb eq $icb}]
        set caps [both_edges $sb]
        lappend rpt "$nm: D bits    [join $bits {}]"
        lappend rpt "$nm: ngspice Q [join $sb {}]"
        lappend rpt "$nm: Icarus Q  [join $icb {}]"
        lappend rpt "$nm: [expr {$eq ? {equal} : {DIFFERENT}}]; Q took 0 and 1 and both edges: [expr {$caps ? {yes} : {NO}}]"
        if {!$eq || !$caps} { set ok 0 }
    }
    lappend rpt "not run here: the D-Q sweep over frequency, energy per cycle and leakage (tclsh flow/energy.tcl $cell $corner)"
    lappend rpt "ngspice: $secs s, one session: $dir/sim_$corner.sp"
    lappend rpt "corner $corner: [expr {$ok ? {PASS} : {FAIL}}]"
    return [list $ok $rpt]
}

# --- the DC test of a cell with no logic ----------------------------------
# tclsh flow/sim.tcl CELL ?CORNER? for a cell whose template row has a dc
# entry (tap_1, fill_1): one ngspice `op` per corner on the placement's
# extracted netlist build/CELL/CELL.dc_CORNER.spice (tclsh flow/extract.tcl
# dc CELL CORNER) with the corner's model section and temperature; VPWR
# at the corner's VDD and VGND at 0 V, applied at the drive ports only;
# each probe port pulled toward the other rail (VPWR probes toward 0 V,
# VGND probes toward VDD) through T dc pull.  A probe passes when
# |V(probe) - V(its rail)| <= T dc tol x VDD.  Writes build/CELL/sim_CORNER.rpt.
source [file join [file dirname [file normalize [info script]]] extract.tcl]

# check the placement netlist: one .subckt CELL_dc whose ports are the dc
# entry's, in order, and an .ends; returns the path
proc dc_check_netlist {path cell} {
    if {![file exists $path]} { error "missing netlist: $path (run tclsh flow/extract.tcl dc $cell CORNER)" }
    set d [spice_read $path ${cell}_dc]
    set want [dc_ports $cell]
    if {[dict get $d ports] ne $want} { error "$path: .subckt ${cell}_dc ports are {[dict get $d ports]}, the dc entry's are {$want}" }
    return $d
}
# the deck of the DC test
proc dc_deck {cell corner netlist} {
    set e [dc_entry $cell]
    set vdd [Tcorner $corner vdd]
    set lib [file join [pdk_tech] combined sky130.lib.spice]
    if {![file exists $lib]} { error "missing model library: $lib" }
    set s "* dc $cell $corner\n.lib $lib [Tcorner $corner spice]\n.include $netlist\n.temp [Tcorner $corner temp]\n"
    append s "Xdc [join [dc_ports $cell] { }] ${cell}_dc\n"
    append s "Vdc_VPWR VPWR 0 $vdd\nVdc_VGND VGND 0 0\nVdc_hi dc_hi 0 $vdd\n"
    dict for {p v} [dict get $e probes] {
        set to [expr {[lindex $v 2] eq "VPWR" ? 0 : "dc_hi"}]
        append s "Rpull_$p $p $to [T dc pull]\n"
    }
    append s ".control\nop\necho \"@@CASE op\"\n"
    foreach n [concat VPWR VGND [dict keys [dict get $e probes]]] {
        append s "let dcv_[string tolower $n] = v([string tolower $n])\nprint dcv_[string tolower $n]\n"
    }
    append s "echo \"@@END\"\n.endc\n.end\n"
    return $s
}
# the verdict of one corner from the op results: {ok lines}; RES the
# parsed log (sp_parse) holding case op and dcv_NODE per node
proc dc_judge {cell corner res} {
    set e [dc_entry $cell]
    set vdd [Tcorner $corner vdd]
    set lim [expr {[T dc tol] * $vdd}]
    set pull [T dc pull]
    set ok 1
    set rail(VPWR) [sp_get $res op dcv_vpwr]
    set rail(VGND) [sp_get $res op dcv_vgnd]
    set lines [list [format "rails: V(VPWR) %.6g V (driven at %g V), V(VGND) %.6g V (driven at 0 V)" $rail(VPWR) $vdd $rail(VGND)]]
    lappend lines [format "limit: |V(probe) - V(rail)| <= %g x VDD = %.4g V (T dc tol); pull %g ohm toward the other rail (T dc pull)" [T dc tol] $lim $pull]
    set place [dict get $e place]
    dict for {p v} [dict get $e probes] {
        lassign $v i lab r
        set vp [sp_get $res op dcv_$p]
        set dev [expr {abs($vp - $rail($r))}]
        # the path resistance the deviation stands for (the pull and the
        # path divide VDD); an open path: the deviation reaches VDD
        set span [expr {$vdd - $dev}]
        set rpath [expr {$span > 1e-9 * $vdd ? [format "%.4g ohm" [expr {$pull * $dev / $span}]] : "open"}]
        set pok [expr {$dev <= $lim}]
        if {!$pok} { set ok 0 }
        lappend lines [format "probe %s (%s #%d %s, rail %s): V %.6g V, deviation %.4g V (limit %.4g V; path %s): %s" \
            $p [lindex $place $i] $i $lab $r $vp $dev $lim $rpath [expr {$pok ? "PASS" : "FAIL"}]]
    }
    return [list $ok $lines]
}
proc dc_corner {cell corner netlist} {
    set d [dc_check_netlist $netlist $cell]
    set e [dc_entry $cell]
    set rpt [list "netlist: $netlist (md5 [sp_md5 $netlist]; [dict get $d r] R, [dict get $d c] C)"]
    lappend rpt "placement: [join [dict get $e place] { | }] (tclsh flow/extract.tcl dc $cell $corner, Magic style [Tcorner $corner magic], C only)"
    set drv {}
    dict for {p v} [dict get $e drive] { lappend drv "$p at [lindex [dict get $e place] [lindex $v 0]] #[lindex $v 0] [lindex $v 1]" }
    lappend rpt "drive: [join $drv {; }]; models [Tcorner $corner spice], [Tcorner $corner temp] C"
    set dir [file join [Troot] build $cell run_dc_$corner]
    set res [sp_parse [sp_run $dir dc_$corner [dc_deck $cell $corner $netlist]]]
    lassign [dc_judge $cell $corner $res] ok lines
    lappend rpt {*}$lines "ngspice: $dir/dc_$corner.sp"
    lappend rpt "corner $corner: [expr {$ok ? {PASS} : {FAIL}}]"
    return [list $ok $rpt]
}

# --- the supply sweep (make sweep; not a CI gate) ------------------------
# least supply that captured at every frequency: pairs {V ok}
proc least_working {pairs} {
    set best ""
    foreach p $pairs {
        lassign $p v ok
        if {$ok && ($best eq "" || $v < $best)} { set best $v }
    }
    return $best
}
# The sweep's grid: {CORNER VS FS STEP}: the template's first corner, the
# supplies of T supply sweep {from to step} ascending by count, the
# frequencies T pclk f_nominal and f_min, and the step.
proc sweep_grid {} {
    lassign [T supply sweep] v0 v1 dv
    foreach {nm x} [list from $v0 to $v1 step $dv] {
        if {![string is double -strict $x]} { error "T supply sweep: $nm '$x' is not a number" }
    }
    if {$dv <= 0 || $v1 < $v0} { error "T supply sweep {$v0 $v1 $dv}: no supplies" }
    set vs {}
    for {set i 0} {$v0 + $i*$dv <= $v1 + 1e-9} {incr i} { lappend vs [format %.3g [expr {$v0 + $i*$dv}]] }
    return [list [lindex [T corners] 0] $vs [list [T pclk f_nominal] [T pclk f_min]] $dv]
}
# one row of the sweep's table: supply V, frequency F, the Q bits QB at the
# three samples (D 0,1,0: captured when 0 1 0), clock-to-Q rise and fall
# (s; "" when not captured)
proc sweep_row {v f qb cr cf} {
    return [format "%-6s %-8g %-9s %-12s %-12s" $v $f [expr {$qb eq {0 1 0} ? "yes" : "NO([join $qb {}])"}] $cr $cf]
}
# The captures of ROWS (the table's lines, sweep_row) on the grid VS x FS:
# a dict V -> F -> 1|0, V and F as the grid writes them.  An error (the
# rows are garbled) on a line that is not such a row (V, f, then "yes" with
# its two clock-to-Q figures or NO(three Q bits) with none), on a V or f off
# the grid, and on a grid point with no row or with two.
proc sweep_captures {rows vs fs} {
    set out [dict create]
    foreach l $rows {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] < 3} { error "row '$l': [llength $w] fields, not a row of the table" }
        lassign $w v f cap
        set vi [expr {[string is double -strict $v] ? [vmin_index $vs $v] : -1}]
        if {$vi < 0} { error "row '$l': supply '$v' is not one of the sweep's [join $vs {, }] V" }
        set fk ""
        if {[string is double -strict $f]} { foreach g $fs { if {abs($f - $g) <= 1e-9*$g} { set fk $g } } }
        if {$fk eq ""} { error "row '$l': frequency '$f' is not one of the sweep's [join $fs {, }] Hz" }
        if {$cap eq "yes"} {
            if {[llength $w] != 5} { error "row '$l': captured without its two clock-to-Q figures" }
            foreach x [lrange $w 3 4] {
                if {![string is double -strict $x] || [string match -nocase *n* $x]} { error "row '$l': clock-to-Q '$x' is not a number" }
            }
            set ok 1
        } elseif {[regexp {^NO\([01X]{3}\)$} $cap]} {
            if {[llength $w] != 3} { error "row '$l': not captured, yet with clock-to-Q figures" }
            set ok 0
        } else {
            error "row '$l': captures '$cap' is neither yes nor NO(three Q bits)"
        }
        set v [lindex $vs $vi]
        if {[dict exists $out $v $fk]} { error "two rows at $v V, [format %g $fk] Hz" }
        dict set out $v $fk $ok
    }
    foreach v $vs { foreach f $fs { if {![dict exists $out $v $f]} { error "no row at $v V, [format %g $f] Hz" } } }
    return $out
}
# The least working supply of ROWS on the grid VS x FS: {LEAST ABOVE},
# LEAST the least supply at which every frequency captured ("" when none
# did; every supply of the grid below it failed at some frequency), ABOVE
# the supplies above LEAST at which some frequency did not capture.  An
# error when the rows are garbled (sweep_captures).
proc sweep_least {rows vs fs} {
    set caps [sweep_captures $rows $vs $fs]
    set pairs {}
    foreach v $vs {
        set all 1
        foreach f $fs { if {![dict get $caps $v $f]} { set all 0 } }
        lappend pairs [list $v $all]
    }
    set lw [least_working $pairs]
    set above {}
    if {$lw ne ""} { foreach p $pairs { lassign $p v all; if {$v > $lw && !$all} { lappend above $v } } }
    return [list $lw $above]
}
# The paper's claim recomputed from the rows of one run of the sweep: its
# lines, the same in every report of the run.  ROWS: dict flop -> its table
# lines (sweep_row), one entry for each flop swept in this run; ERRS: dict
# flop -> the error of a flop whose sweep did not run to the end; the grid
# as sweep_grid gives it.  Each pair of vmin_sides over the template's flops
# is compared (vmin_claim, on the sweep's step) when both flops' rows are
# whole and each captured at both frequencies at some supply; else its line
# says that it was not compared and why.
proc sweep_claims {rows errs corner vs fs dv} {
    set flops [lmap c [cells] { if {[cell_get $c kind] ne "flop"} continue; set c }]
    foreach c [concat [dict keys $rows] [dict keys $errs]] {
        if {$c ni $flops} { error "sweep claim: $c is not a flop of the template" }
    }
    foreach c $flops {
        if {[dict exists $errs $c]} { set why($c) "$c's sweep did not run to the end ([dict get $errs $c])"; continue }
        if {![dict exists $rows $c]} { set why($c) "$c was not swept in this run"; continue }
        if {[catch {sweep_least [dict get $rows $c] $vs $fs} r]} { set why($c) "$c's rows are garbled ($r)"; continue }
        set lw [lindex $r 0]
        if {$lw eq ""} { set why($c) "$c captured at both frequencies at no supply of the sweep ([lindex $vs 0] to [lindex $vs end] V)"; continue }
        set least($c) $lw
    }
    set swept [dict keys $rows]
    set other [lrange [T corners] 1 end]
    set fl [join [lmap f $fs { vmin_mhz $f }] " and "]
    set out [list "paper's claim, minimum supply no worse than conventional (A 225 MHz Resonant Clocked ASIC Chip, section 5), recomputed from the rows of this run of the sweep, not gated: swept in this run [expr {[llength $swept] ? [join $swept {, }] : {none}}][expr {[dict size $errs] ? "; stopped before its rows: [join [dict keys $errs] {, }]" : ""}]; at $corner only[expr {[llength $other] ? " ([join $other {, }] not swept)" : ""}]; a supply works when both $fl captured; supplies [lindex $vs 0] to [lindex $vs end] V in [format %g $dv] V steps, so each least working supply is the least step at which the flop captured, known to one step, and equal figures decide nothing; the vmin search's figures ([T vmin step] V steps, tclsh flow/sim.tcl vmin CELL) are not read here:"]
    set gap [vmin_sides_gap $flops]
    if {$gap ne ""} { lappend out "  $corner, minimum supply no worse than conventional: not compared, $gap" }
    lassign [vmin_sides $flops] erf conv
    foreach c $erf {
        foreach q $conv {
            set w {}
            foreach x [list $c $q] { if {[info exists why($x)]} { lappend w $why($x) } }
            if {[llength $w]} {
                lappend out "  $corner, [vmin_claim_not $c $q [join $w {; }]]"
            } else {
                lappend out "  $corner, [vmin_claim $c $least($c) $q $least($q) [vmin_claim_how] $dv]"
            }
        }
    }
    set ref [dict get [T reference row] cell]
    lappend out "  not compared here: the kit's flop $ref (the comparison report's reference; the sweep does not run it)"
    return $out
}
# One ngspice session on the extracted netlist of the first corner of the
# template (its models, temperature and RC), the supply (VPWR, VPB, the
# PCLK swing and the D levels) stepped over T supply sweep; at each supply
# and at f_nominal and f_min: D 0,1,0 with edges T char d_lead periods
# before the PCLK crossings; captures and clock-to-Q.  Returns {HEAD ROWS}:
# the report's lines above the table's rows, and the rows (sweep_row).
proc supply_sweep {cell} {
    lassign [sweep_grid] corner vs fs dv
    set netlist [sp_pex $cell $corner]
    sp_check_netlist $netlist $cell
    set ds [lindex [T char dslews] 0]
    set load [lindex [lsort -real [T char loads]] [expr {[llength [T char loads]]/2}]]
    set ph [T sim sample_phase]
    set deck [sp_header $corner $netlist "supply sweep $cell $corner"]
    append deck [sp_clk_src $cell $corner [lindex $fs 0]] "VD D 0 pwl(0 0 1e-9 0)\n"
    append deck "[inst_line $cell]\nCL Q 0 $load\n.control\n"
    foreach v $vs {
        lassign [sp_pclk_levels $corner $v] vo va
        foreach f $fs {
            set T [expr {1.0/$f}]
            set lead [expr {[T char d_lead]*$T}]
            set r1 [sp_ref $corner $f 1]; set r2 [sp_ref $corner $f 2]
            set pw [sp_pwl 0 [list [list [expr {$r1-$lead}] $v] [list [expr {$r2-$lead}] 0]] $ds]
            set nm "v${v}_f$f"
            foreach n {VPWR VPB} { append deck "alter vsup_[string tolower $n] = $v\n" }
            append deck [sp_clk_alter $cell $corner $f "" vp $v]
            append deck "alter @vd\[pwl\] = [sp_vec $pw]\n"
            append deck "[sp_tran [expr {$T/[T spice steps_per_period]}] [expr {$r2 + $ph*$T}]]\necho \"@@CASE $nm\"\n"
            foreach k {0 1 2} { append deck "meas tran q$k find v(q) at=[expr {[sp_ref $corner $f $k] + $ph*$T}]\n" }
            append deck "meas tran tqr when v(q)=[expr {0.5*$v}] rise=1 td=[expr {$r1-$lead}]\n"
            append deck "meas tran tqf when v(q)=[expr {0.5*$v}] fall=1 td=[expr {$r2-$lead}]\n"
            append deck "destroy all\n"
        }
    }
    append deck "echo \"@@END\"\n.endc\n.end\n"
    set res [sp_parse [sp_run [file join [bdir $cell] run_sweep] sweep $deck]]
    set head [list "netlist: $netlist (corner $corner: models [Tcorner $corner spice], [Tcorner $corner temp] C, RC [Tcorner $corner rc]); supply stepped from [lindex $vs 0] to [lindex $vs end] V in [format %g $dv] V steps (T supply sweep); frequencies [join [lmap f $fs { vmin_mhz $f }] {, }]" \
        "D 0,1,0 with edges [T char d_lead] T before the PCLK 50 % rising crossings; clock-to-Q from that crossing to Q 50 %; load $load F" \
        [format "%-6s %-8s %-9s %-12s %-12s" V f_Hz captures clk-Q_rise_s clk-Q_fall_s]]
    set rows {}
    foreach v $vs {
        foreach f $fs {
            set nm "v${v}_f$f"
            set qb {}
            foreach k {0 1 2} { lappend qb [q_bit [sp_get $res $nm q$k] $v] }
            set cr ""; set cf ""
            if {$qb eq {0 1 0}} {
                set cr [format %.4g [expr {[sp_get $res $nm tqr] - [sp_ref $corner $f 1]}]]
                set cf [format %.4g [expr {[sp_get $res $nm tqf] - [sp_ref $corner $f 2]}]]
            }
            lappend rows [sweep_row $v $f $qb $cr $cf]
        }
    }
    return [list $head $rows]
}
# The report of CELL in one run of the sweep: {OK LINES}.  HEAD and ROWS as
# supply_sweep gives them, or ERR (not "") when its sweep did not run to
# the end; CLAIMS the run's claim lines (sweep_claims); VS FS the grid.  Its
# least working supply is read back from ROWS.  OK when the rows are whole
# (a report of figures, not a limit).
proc sweep_report {cell head rows err claims vs fs} {
    if {$err ne ""} {
        return [list 0 [list "error: $err" {*}$claims "sweep ran: FAIL (the sweep of $cell did not run to the end: no rows)"]]
    }
    set rpt [concat $head $rows]
    if {[catch {sweep_least $rows $vs $fs} r]} {
        lappend rpt "least supply that captured at every frequency above: not read, the rows are garbled ($r)"
        set ok 0
    } else {
        lassign $r lw above
        lappend rpt "least supply that captured at every frequency above: [expr {$lw eq {} ? {none} : "$lw V"}][expr {[llength $above] ? "; above it some frequency did not capture at [join $above {, }] V" : ""}]"
        set ok 1
    }
    lappend rpt {*}$claims
    lappend rpt "sweep ran: [expr {$ok ? {PASS} : {FAIL}}] ([expr {$ok ? {every supply and frequency of the grid has one row, read back whole} : {its rows are not whole}}]; a report of figures, not a limit)"
    return [list $ok $rpt]
}

# --- the minimum working supply (tclsh flow/sim.tcl vmin CELL ?CORNER?) ----
# The least supply, on a grid of T vmin step by count, at which the capture
# test passes at T pclk f_min and at T pclk f_nominal, on the extracted
# netlist of the corner (its models and temperature).  A run at supply V:
# the supply nets the corner holds at its VDD (VPWR, VPB) at V; PCLK a sine
# biased at T limit pclk_bias x V with the full swing V allows; D the bits
# of T sim bits at levels 0 and V, with the first D transition of the char
# index, each D edge placed before the PCLK 50 % rising crossing in one of
# two ways (vmin_placements), one search each:
#   setup  - the datasheet's setup (flow/writers.tcl constraint_at_point: the
#            greatest over both D edges and every D transition of the char
#            dict at this frequency's PCLK slew); Icarus's D changes midway
#            between the hold and the setup (icarus_d_times);
#   trough - T char d_lead periods (the PCLK trough at a bias of half the
#            supply), as flow/energy.tcl and the supply sweep place D;
#            Icarus's D changes there too (vmin_lead_times, which fails when
#            that lies inside the setup or hold window);
# Q loaded with the middle load of the index and sampled T sim
# sample_phase periods after each crossing (q_bit at V).  A run passes when
# its Q bits equal the Verilog model's in Icarus and Q took 0 and 1 and
# both edges.  One interactive ngspice session (flow/char.tcl rs_open) holds
# every run of both searches, in build/CELL/run_vmin_CORNER.  The figures
# are printed, not gated against a limit: the step passes when every answer
# of both searches is decided (vmin_answer) and fails on anything undecided
# or any run that cannot run.  The procs are tested in tests/t_vmin.tcl.

# the supply grid, ascending, by count: VDD - i x STEP for i = n .. 0, n the
# greatest count that keeps the lowest point at or above FLOOR
proc vmin_grid {floor vdd step} {
    foreach {nm x} [list floor $floor VDD $vdd step $step] {
        if {![string is double -strict $x]} { error "vmin grid: $nm '$x' is not a number" }
    }
    if {$step <= 0} { error "vmin grid: step $step is not positive" }
    set n [expr {int(floor(($vdd - $floor)/double($step) + 1e-6))}]
    if {$n < 1} { error "vmin grid: floor $floor V leaves no grid point below VDD $vdd V (step $step V)" }
    set g {}
    for {set i $n} {$i >= 0} {incr i -1} { lappend g [format %.6g [expr {$vdd - $i*$step}]] }
    return $g
}
# the index of supply V on GRID, -1 when V is not a grid point
proc vmin_index {grid v} {
    set i 0
    foreach g $grid {
        if {abs($g - $v) <= 1e-9} { return $i }
        incr i
    }
    return -1
}
# The search on GRID (ascending) with RUN, a command prefix: RUN V gives 1
# when the capture test passes at V, 0 when it does not.  Runs the grid's
# top point (the corner's VDD), then its lowest point, then at most STEPS
# bisection steps between the greatest failing and the least passing point.
# Bisection assumes capture is monotonic in supply; vmin_answer checks the
# runs against that.  Returns the runs {V ok} in the order run.
proc vmin_search {grid steps run} {
    set lo 0
    set hi [expr {[llength $grid] - 1}]
    set runs {}
    foreach i [list $hi $lo] {
        set ok [{*}$run [lindex $grid $i]]
        if {$ok ni {0 1}} { error "vmin run at [lindex $grid $i] V gave '$ok', not 0 or 1" }
        lappend runs [list [lindex $grid $i] $ok]
        if {($i == $hi && !$ok) || ($i == $lo && $ok)} { return $runs }
    }
    for {set s 0} {$s < $steps && $hi - $lo > 1} {incr s} {
        set mid [expr {($lo + $hi) / 2}]
        set ok [{*}$run [lindex $grid $mid]]
        if {$ok ni {0 1}} { error "vmin run at [lindex $grid $mid] V gave '$ok', not 0 or 1" }
        lappend runs [list [lindex $grid $mid] $ok]
        if {$ok} { set hi $mid } else { set lo $mid }
    }
    return $runs
}
# The answer of a search: RUNS {V ok} in any order on GRID (ascending).
# Returns a dict: least (the least passing supply), below (the grid point
# under it, run and failing), why ("" when decided; else the reason, and
# least and below are "").  Decided when the grid's top point (the corner's
# VDD) was run and passes, no run fails at or above a passing one, the
# least passing point is above the grid's lowest point, and the grid point
# just under it was run and fails.
proc vmin_answer {grid runs} {
    set out [dict create least "" below "" why ""]
    set pass {}; set fail {}
    foreach r $runs {
        lassign $r v ok
        set i [vmin_index $grid $v]
        if {$i < 0} { dict set out why "a run at $v V is not on the grid"; return $out }
        if {$ok} { lappend pass $i } else { lappend fail $i }
    }
    set top [expr {[llength $grid] - 1}]
    if {$top in $fail} { dict set out why "the corner's supply [lindex $grid $top] V does not capture"; return $out }
    if {$top ni $pass} { dict set out why "the corner's supply [lindex $grid $top] V was not run"; return $out }
    set lp [least $pass]
    if {[llength $fail] && [greatest $fail] >= $lp} {
        dict set out why "not monotonic in supply: [lindex $grid [greatest $fail]] V fails, [lindex $grid $lp] V passes"
        return $out
    }
    if {$lp == 0} {
        dict set out why "the lowest grid point [lindex $grid 0] V passes: the least working supply is not bracketed (T vmin floor too high)"
        return $out
    }
    if {($lp - 1) ni $fail} {
        dict set out why "[lindex $grid $lp] V passes but [lindex $grid $lp-1] V was not run: the bracket is open (T vmin bisect_steps too few for the grid)"
        return $out
    }
    dict set out least [lindex $grid $lp]
    dict set out below [lindex $grid $lp-1]
    return $out
}
proc vmin_mhz {f} { return "[format %g [expr {$f/1e6}]] MHz" }

# The D placements of the step, in the order run and reported.  setup: each
# D edge the datasheet's setup before the PCLK 50 % rising crossing (the
# capture test of the issue; that setup is the char bisection's least passing
# time at the corner's VDD, so the answer measures the setup's margin against
# supply); trough: each D edge T char d_lead periods before the crossing (the
# PCLK trough when PCLK is biased at half the supply), as flow/energy.tcl and
# the supply sweep place D (the supply at which the flop runs).
proc vmin_placements {} { return {setup trough} }
proc vmin_label {pl} {
    switch -- $pl {
        setup { return "D at the datasheet setup" }
        trough { return "D at the PCLK trough" }
        default { error "vmin: no D placement '$pl'" }
    }
}
# --- the paper's claim "minimum supply no worse than conventional" ----------
# (A 225 MHz Resonant Clocked ASIC Chip, section 5), shared by the
# comparison report (flow/compare.tcl, from the vmin reports), the supply
# sweep (sweep_claims, from the sweep's own rows) and the vmin
# report's note on where its figures are compared (vmin_compared_where).
# The sides of the claim among FLOPS: {ERF CONV}, the energy-recovering
# flops (a sine-clocked row without `alt`: its sine clock pin is its
# power-clock; a row with `alt`, dffdk_1, only drives gates from its sine)
# and the conventional ones (every other flop of FLOPS).
proc vmin_sides {flops} {
    set erf [lmap c $flops { if {[sp_clocking $c] ne "sine" || [dict exists [T cell $c] alt]} continue; set c }]
    set conv [lmap c $flops { if {$c in $erf} continue; set c }]
    return [list $erf $conv]
}
# why the claim has no pair among FLOPS ("" when it has one)
proc vmin_sides_gap {flops} {
    lassign [vmin_sides $flops] erf conv
    if {![llength $erf]} { return "no energy-recovering flop (a sine-clocked row without `alt`) among [join $flops {, }]" }
    if {![llength $conv]} { return "no conventional flop (a square-clocked row or a sine row with `alt`) among [join $flops {, }]" }
    return ""
}
# how the placement of D is named in the claim's lines (the vmin search's
# trough placement and the sweep's: T char d_lead periods before the clock)
proc vmin_claim_how {} { return "D a quarter period before the clock" }
# one pair of the claim: energy-recovering flop C with least working supply
# A (V) against conventional flop Q with B, each the least passing point of
# supply steps STEP apart with every step below it failing (or not run), so
# equal figures decide nothing at that step; HOW names the placement of D
proc vmin_claim {c a q b how step} {
    foreach {nm x} [list "$c's supply" $a "$q's supply" $b step $step] {
        if {![string is double -strict $x]} { error "vmin claim: $nm '$x' is not a number" }
    }
    set d [expr {$a - $b}]
    if {abs($d) < 0.5*$step} {
        set v "equal on the [format %g $step] V steps: not decided at that step"
    } else {
        set v "[expr {$d < 0 ? {no worse} : {worse}}] by [format %+.3g $d] V"
    }
    return "minimum supply no worse than conventional: $c [format %.3g $a] V against $q [format %.3g $b] V ($how): $v"
}
# a pair of the claim that was not compared, and why
proc vmin_claim_not {c q why} {
    return "minimum supply no worse than conventional: $c against $q: not compared, $why"
}
# the vmin report's note on where its figures of CELL at CORNER are compared
# with the other flops' (flow/compare.tcl reads the first corner's vmin
# reports and holds each energy-recovering flop against each conventional
# one of the template, vmin_sides)
proc vmin_compared_where {cell corner} {
    set flops [lmap c [cells] { if {[cell_get $c kind] ne "flop"} continue; set c }]
    set s "not compared with another flop in this report, which runs $cell alone"
    set c0 [lindex [T corners] 0]
    if {$corner ne $c0} { return "$s; the comparison report (tclsh flow/compare.tcl) reads the $c0 vmin reports only, not this $corner one" }
    set gap [vmin_sides_gap $flops]
    if {$gap ne ""} { return "$s; the comparison report (tclsh flow/compare.tcl) pairs no flops for this claim: $gap" }
    lassign [vmin_sides $flops] erf conv
    set other [expr {$cell in $erf ? $conv : $erf}]
    return "$s; the comparison report (tclsh flow/compare.tcl, build/compare.rpt) reads its figure with [vmin_label trough] and holds it against the same figure of [join $other {, }]"
}
# The times at which Icarus's D takes bit k of N (the dchange list of
# icarus_bits) when each D edge lies LEAD s before the PCLK 50 % rising
# crossing at frequency F: 0 for the first bit, then crossing k less LEAD.
# Each must lie after the hold HOLD of crossing k-1 and before the setup
# SETUP of crossing k (outside the model's timing-check windows), else an
# error.
proc vmin_lead_times {corner f lead setup hold n} {
    set dch [list 0]
    for {set k 1} {$k < $n} {incr k} {
        set rk [sp_ref $corner $f $k]
        set a [expr {[sp_ref $corner $f [expr {$k-1}]] + $hold}]
        set b [expr {$rk - $setup}]
        set t [expr {$rk - $lead}]
        if {$t <= $a || $t >= $b} {
            error "a D change [format %.4g $lead] s before the PCLK crossing at [vmin_mhz $f] lies inside the setup ([format %.4g $setup] s) or the hold ([format %.4g $hold] s) window"
        }
        lappend dch $t
    }
    return $dch
}
# The least supply at which every frequency captures: ANS a dict f -> an
# answer of vmin_answer.  The greatest of the answers' least supplies; ""
# when ANS is empty or any answer is undecided.
proc vmin_both {ans} {
    set l {}
    dict for {f a} $ans {
        if {[dict get $a least] eq ""} { return "" }
        lappend l [dict get $a least]
    }
    if {![llength $l]} { return "" }
    return [greatest $l]
}

# one run of the capture test with D placement PL at frequency F and supply
# V in the open session ::vmin::sess (D lead times, Icarus bits and the rest
# in ::vmin::ctx; its optional keys: slew, the square clock's transition,
# sp_clk_slew's default when absent; steps, the tran's print steps per
# period, T spice steps_per_period when absent); appends its row to
# ::vmin::rows(PL,F); returns 1 (passes) or 0
namespace eval ::vmin {}
proc vmin_point {pl f v} {
    upvar #0 ::vmin::ctx ctx
    set corner [dict get $ctx corner]
    set bits [T sim bits]
    set n [llength $bits]
    set T [expr {1.0/$f}]
    set ph [T sim sample_phase]
    set lead [dict get $ctx place $pl $f lead]
    set cmds ""
    dict for {net x} [sp_supplies $corner] {
        if {$x != 0} { append cmds "alter vsup_[string tolower $net] = $v\n" }
    }
    append cmds [sp_clk_alter [dict get $ctx cell] $corner $f [expr {[dict exists $ctx slew] ? [dict get $ctx slew] : ""}] vp $v]
    # the crossings of 50 % of V: sp_ref's at the corner's VDD, the PCLK
    # levels being fractions of the supply
    set edges {}
    foreach e [bit_edges $bits] {
        lassign $e k edge
        lappend edges [list [expr {[sp_ref $corner $f $k] - $lead}] [expr {$edge eq "rise" ? $v : 0}]]
    }
    set v0 [expr {[lindex $bits 0] ? $v : 0}]
    append cmds "alter @vd\[pwl\] = [sp_vec [sp_pwl $v0 $edges [dict get $ctx dslew]]]\n"
    set steps [expr {[dict exists $ctx steps] ? [dict get $ctx steps] : [T spice steps_per_period]}]
    append cmds "[sp_tran [expr {$T/$steps}] [expr {[sp_ref $corner $f [expr {$n-1}]] + $ph*$T}]]\n"
    set nm "${pl}_f[format %g $f]_v$v"
    append cmds "echo \"@@CASE $nm\"\n"
    for {set k 0} {$k < $n} {incr k} {
        append cmds "meas tran q$k find v(q) at=[expr {[sp_ref $corner $f $k] + $ph*$T}]\n"
    }
    append cmds "destroy all"
    set res [sp_parse [join [rs_cmd ::vmin::sess $cmds] \n]]
    set sb {}
    for {set k 0} {$k < $n} {incr k} { lappend sb [q_bit [sp_get $res $nm q$k] $v] }
    set icb [dict get $ctx place $pl $f icarus]
    set eq [expr {$sb eq $icb}]
    set edges2 [both_edges $sb]
    set ok [expr {$eq && $edges2}]
    lappend ::vmin::rows($pl,$f) [format "  %-4s %-7s %-14s %-6s %-11s %s" [incr ::vmin::nrun] $v [join $sb {}] \
        [expr {$eq ? "yes" : "NO"}] [expr {$edges2 ? "yes" : "NO"}] [expr {$ok ? "passes" : "fails"}]]
    return $ok
}

# the search with D placement PL at every frequency FS on GRID; returns a
# dict f -> {runs answer}.  The least supply at which both capture (the
# greater answer) is run at the other frequency too when its search did not
# run it.
proc vmin_place_search {pl fs grid steps} {
    set ans [dict create]
    foreach f $fs {
        set ::vmin::rows($pl,$f) {}
        dict set ans $f runs [vmin_search $grid $steps [list vmin_point $pl $f]]
        dict set ans $f answer [vmin_answer $grid [dict get $ans $f runs]]
    }
    set both [vmin_both [dict map {f a} $ans { dict get $a answer }]]
    if {$both ne ""} {
        foreach f $fs {
            if {[vmin_index [lmap r [dict get $ans $f runs] {lindex $r 0}] $both] < 0} {
                dict set ans $f runs [linsert [dict get $ans $f runs] end [list $both [vmin_point $pl $f $both]]]
                dict set ans $f answer [vmin_answer $grid [dict get $ans $f runs]]
            }
        }
    }
    return $ans
}

# the inputs of the search and of its check, each checked: {netlist md5
# model char-dict-path char-dict}; the char dict must be made on the netlist
proc vmin_inputs {cell corner} {
    set netlist [sp_pex $cell $corner]
    sp_check_netlist $netlist $cell
    set md5 [sp_md5 $netlist]
    set model [file join [Troot] build $cell $cell.v]
    if {![file exists $model]} { error "missing Verilog model: $model (run tclsh flow/writers.tcl verilog $cell)" }
    set dpath [char_path $cell $corner]
    if {![file exists $dpath]} { error "missing characterization: $dpath (run tclsh flow/char.tcl $cell $corner)" }
    set d [char_read $cell $corner]
    if {![dict exists $d netlist md5]} { error "$dpath: no netlist md5 (which netlist was it made on?)" }
    if {[dict get $d netlist md5] ne $md5} {
        error "$dpath was made on a netlist with md5 [dict get $d netlist md5], not this one (md5 $md5)"
    }
    return [list $netlist $md5 $model $dpath $d]
}
# the search at both frequencies and with both D placements for CELL at
# CORNER; returns {ok report-lines}
proc vmin_corner {cell corner} {
    set bd [file join [Troot] build $cell]
    set dir [file join $bd run_vmin_$corner]
    lassign [vmin_inputs $cell $corner] netlist md5 model dpath d
    set vdd [Tcorner $corner vdd]
    set grid [vmin_grid [T vmin floor] $vdd [T vmin step]]
    set steps [T vmin bisect_steps]
    set bits [T sim bits]
    if {![both_edges $bits]} { error "T sim bits [join $bits {}] lacks a rising or a falling D edge" }
    set ds [lindex [dict get $d index_dslew] 0]
    set loads [dict get $d index_load]
    set load [lindex $loads [expr {[llength $loads]/2}]]
    set fs [lsort -real -unique [list [T pclk f_min] [T pclk f_nominal]]]
    set dl [T char d_lead]
    set rpt [list "netlist: $netlist (md5 $md5); models [Tcorner $corner spice] of the kit, [Tcorner $corner temp] C, RC [Tcorner $corner rc]" \
        "char dict: $dpath, made on this netlist" \
        "Verilog model: $model (Icarus, -gspecify)" \
        "supply grid: [lindex $grid 0] .. [lindex $grid end] V, [llength $grid] points [T vmin step] V apart, counted down from the corner's VDD to T vmin floor [T vmin floor] V" \
        "search: the corner's VDD, the lowest grid point, then at most T vmin bisect_steps = $steps bisection steps (bisection assumes capture is monotonic in supply; the run one grid step below each answer is shown failing)" \
        "each run: VPWR = VPB = V, PCLK a sine biased at [T limit pclk_bias] x V with full swing, D bits [join $bits {}] at levels 0 and V with D transition $ds s, Q load $load F, Q sampled [T sim sample_phase] T after each PCLK 50 % rising crossing"]
    # the second search's lines, printed after the first search's
    set rpt2 [list "second search, [vmin_label trough] (T char d_lead T before the crossing): the same grid, search and runs with each D edge T char d_lead = $dl T before the PCLK 50 % rising crossing, as flow/energy.tcl and the supply sweep (tclsh flow/sim.tcl sweep) place D; a printed score, not a limit"]
    # setup and hold of the datasheet at each frequency's PCLK slew, the D
    # lead of each placement and Icarus's bits (they do not depend on the
    # supply)
    set ctx [dict create corner $corner cell $cell dslew $ds place {}]
    foreach f $fs {
        set slew [sp_clk_slew $cell $f]
        set on 0
        foreach s [dict get $d index_slew] { if {abs($s - $slew) <= 1e-6*$slew} { set on 1 } }
        if {!$on} { error "clock slew $slew s of [vmin_mhz $f] is not on the char index [dict get $d index_slew]" }
        foreach c {setup hold} {
            set x($c) [constraint_at_point [char_table $d [dict get $d $c rise] dslew] [char_table $d [dict get $d $c fall] dslew] $slew]
        }
        # D at the datasheet setup; Icarus's D midway between hold and setup
        dict set ctx place setup $f lead $x(setup)
        set ib [icarus_bits $cell $model [file join $dir icarus_[format %g $f]] $f $corner \
            [list [list q $bits]] [icarus_d_times $corner $f $x(setup) $x(hold) [llength $bits]]]
        dict set ctx place setup $f icarus [dict get $ib q]
        lappend rpt "[vmin_mhz $f]: PCLK slew [format %.4g $slew] s; the datasheet's setup there [format %.4g $x(setup)] s (greatest over both D edges and every D transition of the char dict), each D edge that long before the crossing; Icarus Q [join [dict get $ib q] {}]"
        # D at the trough; Icarus's D changes there too
        set lead [expr {$dl/$f}]
        dict set ctx place trough $f lead $lead
        set ib [icarus_bits $cell $model [file join $dir icarus_trough_[format %g $f]] $f $corner \
            [list [list q $bits]] [vmin_lead_times $corner $f $lead $x(setup) $x(hold) [llength $bits]]]
        dict set ctx place trough $f icarus [dict get $ib q]
        lappend rpt2 "[vmin_mhz $f]: each D edge [format %.4g $lead] s before the crossing (the PCLK trough lies [format %.4g [sp_ref $corner $f 0]] s before it); Icarus's D changes there too, outside the datasheet's setup [format %.4g $x(setup)] s and hold [format %.4g $x(hold)] s there; Icarus Q [join [dict get $ib q] {}]"
    }
    # the session: the corner's deck, every run by alter
    set deck [sp_header $corner $netlist "vmin $cell $corner"]
    append deck [sp_clk_src $cell $corner [lindex $fs 0]] "VD D 0 pwl(0 0 1e-9 0)\n"
    append deck "[inst_line $cell]\nCL Q 0 $load\n.end\n"
    set ::vmin::ctx $ctx
    set ::vmin::nrun 0
    array unset ::vmin::rows
    set t0 [clock milliseconds]
    set ::vmin::sess [rs_open $dir vmin_$corner $deck]
    set ans [dict create]
    if {[catch {
        foreach pl [vmin_placements] {
            dict set ans $pl [vmin_place_search $pl $fs $grid $steps]
        }
    } err]} {
        catch {rs_close ::vmin::sess}
        error "ngspice session [file join $dir vmin_$corner.sp], run [expr {$::vmin::nrun + 1}]: $err"
    }
    rs_close ::vmin::sess
    set secs [expr {([clock milliseconds] - $t0)/1000.0}]
    set ok 1
    # the two searches' lines: the first (D at the datasheet setup) without a
    # label, as the report had them before the second; the second (D at the
    # PCLK trough) after its own header lines, each line naming it
    foreach pl [vmin_placements] {
        if {$pl eq "setup"} { set sfx ""; set sfx2 "" } else {
            lappend rpt {*}$rpt2
            set sfx ", [vmin_label $pl]"; set sfx2 "$sfx,"
        }
        foreach f $fs {
            lappend rpt "runs at [vmin_mhz $f]$sfx (in the order run):" [format "  %-4s %-7s %-14s %-6s %-11s %s" run V ngspice_Q equal both_edges verdict]
            lappend rpt {*}$::vmin::rows($pl,$f)
            set a [dict get $ans $pl $f answer]
            if {[dict get $a why] eq ""} {
                lappend rpt "least working supply$sfx: [dict get $a least] V at [vmin_mhz $f] ([dict get $a below] V run below it: fails)"
            } else {
                lappend rpt "least working supply$sfx2 at [vmin_mhz $f]: undecided, [dict get $a why]"
                set ok 0
            }
        }
        set both($pl) [vmin_both [dict map {f a} [dict get $ans $pl] { dict get $a answer }]]
        if {$both($pl) ne ""} {
            lappend rpt "least working supply at both frequencies$sfx: $both($pl) V"
        } else {
            set ok 0
            lappend rpt "least working supply at both frequencies$sfx: undecided"
        }
    }
    set lab [vmin_label trough]
    # the paper's claim: both figures, each named
    set say(trough) "[expr {$both(trough) eq {} ? {undecided} : "$both(trough) V"}] at both frequencies with $lab (the supply at which the flop runs with D settled well before the clock: the figure to hold against a conventional flop's minimum supply)"
    set say(setup) "[expr {$both(setup) eq {} ? {undecided} : "$both(setup) V"}] at both frequencies with [vmin_label setup] (a measure of the setup's margin against supply: that setup is the char bisection's least passing time at the corner's $vdd V)"
    set conv [vmin_compared_where $cell $corner]
    lappend rpt "paper's claim: minimum supply no worse than conventional (A 225 MHz Resonant Clocked ASIC Chip, section 5): $cell's two figures printed above, $say(trough); and $say(setup); $conv"
    lappend rpt "ngspice: $::vmin::nrun runs, $secs s, one session: [file join $dir vmin_$corner.sp]"
    return [list $ok $rpt]
}

# --- the re-simulation of the minimum working supply ----------------------
# tclsh flow/sim.tcl vmin-check CELL ?CORNER? ?-only PLACEMENT F?
# (the gate vmin-check; make keeps its output as build/CELL/vmincheck_CORNER.rpt).
# The figures of build/CELL/vmin_CORNER.rpt (vmin_report_figures) against
# runs of a bench written here (vc_deck, vc_run), not vmin_point's session:
# for each D placement (vmin_placements) and frequency (T pclk f_min and
# f_nominal), one ngspice batch run at the reported least supply V, which
# must capture, and one at V less T vmin step, which must not.  A run's deck:
# the corner's models and temperature, the extracted netlist, each supply net
# at the corner's level scaled by V over the corner's VDD, PCLK a behavioural
# source VO - VA cos(2 pi f t) (VO = T limit pclk_bias x V, VA the full swing
# V allows), D a PWL written by vc_d_pwl with the bits of T sim bits at 0 and
# V and the first D transition of the char index, each D edge the
# placement's lead (as the vmin step places it: the datasheet's setup, or T
# char d_lead periods) before the PCLK crossing of V/2 that vc_cross_time
# computes, Q loaded with the middle load of the index.  ngspice writes t,
# PCLK, D and Q with wrdata; here the PCLK and D crossings of V/2 in the
# waveform are checked against the times the deck was written for (a bench
# that is off is an error: the check fails), Q is read T sim sample_phase
# periods after each PCLK crossing found in the waveform (vc_bit), and a run
# captures when those bits equal the Verilog model's bits in Icarus (with the
# vmin step's D-time procs: the model's timing, not the bench) and Q crossed
# V/2 both ways in the waveform between the first and the last sample.  PASS
# when every checked placement and frequency agrees with the report on both
# sides.  -only PLACEMENT F checks one placement and frequency (the tests'
# short runs; the report says so); the default, and make's rule, check all.

# a regexp that matches the text S literally
proc vc_re {s} { return [regsub -all {[][{}()*+?.\\^$|]} $s {\\&}] }

# The figures of a vmin report's text TXT for CELL at CORNER, frequencies
# FS, supply GRID (ascending).  Returns a dict: md5 (the netlist's), cond
# {bits dslew load phase} (the "each run" line), lead PL F (the printed time
# of each D edge before the crossing), PL F {least below} and PL both for
# each placement PL.  Each line of these forms, and the title line, must
# appear exactly once; an error when one is missing or repeated, when a line
# beginning "least working supply" is of none of these forms, when the last
# line is not "GATE vmin: PASS" or another GATE line comes before it, when a
# number does not read as one, when a least supply is not on GRID above its
# lowest point or its "below" is not the grid point under it, and when a
# both-frequency figure is not the greater of its placement's two.
proc vmin_report_figures {txt cell corner fs grid} {
    set lines {}
    foreach l [split $txt \n] {
        set l [string trim $l]
        if {$l ne ""} { lappend lines $l }
    }
    if {![llength $lines]} { error "the report is empty" }
    if {[lindex $lines end] ne "GATE vmin: PASS"} { error "the last line is '[lindex $lines end]', not 'GATE vmin: PASS'" }
    foreach l [lrange $lines 0 end-1] {
        if {[string match "GATE *" $l]} { error "a verdict line before the last: '$l'" }
    }
    set num {(\S+)}
    set forms [dict create]
    dict set forms title "^[vc_re "vmin $cell $corner (tclsh flow/sim.tcl vmin $cell $corner)"]\$"
    dict set forms md5 {^netlist: \S+ \(md5 ([0-9a-f]{32})\); }
    dict set forms cond "^each run: .*, D bits (\\S+) at levels 0 and V with D transition $num s, Q load $num F, Q sampled $num T after each PCLK 50 % rising crossing\$"
    foreach f $fs {
        set m [vc_re [vmin_mhz $f]]
        dict set forms [list lead setup $f] "^$m: PCLK slew $num s; the datasheet's setup there $num s \\(greatest over both D edges and every D transition of the char dict\\), "
        dict set forms [list lead trough $f] "^$m: each D edge $num s before the crossing \\(the PCLK trough lies "
    }
    foreach pl [vmin_placements] {
        set tag [expr {$pl eq "setup" ? "" : ", [vmin_label $pl]"}]
        foreach f $fs {
            dict set forms [list fig $pl $f] "^[vc_re "least working supply$tag: "]$num V at [vc_re [vmin_mhz $f]] \\($num V run below it: fails\\)\$"
        }
        dict set forms [list both $pl] "^[vc_re "least working supply at both frequencies$tag: "]$num V\$"
    }
    set got [dict create]
    foreach l $lines {
        set hit ""
        dict for {k re} $forms {
            if {[regexp $re $l]} { set hit $k; break }
        }
        if {$hit eq ""} {
            if {[string match "least working supply*" $l]} { error "unparsed figure line '$l'" }
            continue
        }
        if {[dict exists $got $hit]} { error "a second line of the form {$hit}: '$l'" }
        set vals [lrange [regexp -inline $re $l] 1 end]
        foreach x $vals {
            if {$hit ni {title md5} && [lindex $hit 0] ne "cond" && ![string is double -strict $x]} { error "'$x' is not a number in '$l'" }
        }
        dict set got $hit $vals
    }
    dict for {k re} $forms {
        if {![dict exists $got $k]} { error "no line of the form {$k} (/$re/)" }
    }
    set out [dict create md5 [lindex [dict get $got md5] 0]]
    lassign [dict get $got cond] b ds load ph
    foreach x [list $ds $load $ph] {
        if {![string is double -strict $x]} { error "'$x' is not a number in the 'each run' line" }
    }
    dict set out cond [list $b $ds $load $ph]
    foreach pl [vmin_placements] {
        set leasts {}
        foreach f $fs {
            dict set out lead $pl $f [lindex [dict get $got [list lead $pl $f]] end]
            lassign [dict get $got [list fig $pl $f]] least below
            set i [vmin_index $grid $least]
            if {$i < 1} { error "[vmin_label $pl] at [vmin_mhz $f]: $least V is not a grid point above the lowest, [lindex $grid 0] V" }
            if {abs($below - [lindex $grid $i-1]) > 1e-9} { error "[vmin_label $pl] at [vmin_mhz $f]: the run below $least V is said to be $below V, not the grid point [lindex $grid $i-1] V" }
            dict set out $pl $f [list $least [lindex $grid $i-1]]
            lappend leasts $least
        }
        set both [lindex [dict get $got [list both $pl]] 0]
        if {abs($both - [greatest $leasts]) > 1e-9} { error "[vmin_label $pl]: the figure at both frequencies is $both V, the greater of [join $leasts { and }] V is [greatest $leasts] V" }
        dict set out $pl both $both
    }
    return $out
}

# the time of the K-th rising crossing of V/2 (T liberty delay_pct) by the
# bench's PCLK VO - VA cos(2 pi F t)
# the crossing of a square clock (flow/char.tcl rs_clk_line): a quarter
# period into cycle k at every supply
proc vc_cross {cell vo va f v k} {
    if {[sp_clocking $cell] eq "square"} { return [expr {($k + 0.25)/$f}] }
    return [vc_cross_time $vo $va $f $v $k]
}
proc vc_cross_time {vo va f v k} {
    set x [expr {($vo - [T liberty delay_pct]/100.0*$v)/double($va)}]
    if {abs($x) >= 1} { error "PCLK $vo - $va cos(2 pi f t) never crosses [T liberty delay_pct] % of $v V" }
    return [expr {($k + acos($x)/(2*acos(-1)))/$f}]
}
# the PWL points of D: bit k of BITS (0 or 1) at levels 0 and V; bit 0 from
# t = 0, bit k from its edge, which crosses V/2 at TIMES(k) (k >= 1; unused
# where the bit does not change) and ramps linearly over RAMP s
proc vc_d_pwl {bits v times ramp} {
    set lvl [expr {[lindex $bits 0] ? $v : 0}]
    set pts [list 0 $lvl]
    set last 0.0
    for {set k 1} {$k < [llength $bits]} {incr k} {
        set nl [expr {[lindex $bits $k] ? $v : 0}]
        if {$nl == $lvl} continue
        set t [lindex $times $k]
        set t0 [expr {$t - $ramp/2.0}]; set t1 [expr {$t + $ramp/2.0}]
        if {$t0 <= $last} { error "D edge of bit $k at $t s starts before the one before ends" }
        lappend pts [format %.9g $t0] $lvl [format %.9g $t1] $nl
        set last $t1
        set lvl $nl
    }
    return $pts
}
# a sampled Q voltage at supply V: 1, 0 or X
proc vc_bit {q v} {
    set fr [T char settle_frac]
    if {$q > (1.0 - $fr)*$v} { return 1 }
    if {$q < $fr*$v} { return 0 }
    return X
}
# the deck of one run: CELL on NETLIST at CORNER's models and temperature,
# supply V, PCLK at F, D edges LEAD s before each crossing, D transition DS
# (20-80 %), Q load LOAD; t, PCLK, D and Q to WAVE; BITS the D bits (T sim
# bits when empty).  Returns {deck times tstop tstep}: times the D change of
# bit k (k >= 1).
proc vc_deck {cell corner netlist f v lead ds load wave {bits ""}} {
    set lib [file join [pdk_tech] combined sky130.lib.spice]
    if {![file exists $lib]} { error "missing model library: $lib" }
    if {![llength $bits]} { set bits [T sim bits] }
    set n [llength $bits]
    set T [expr {1.0/$f}]
    set vdd [Tcorner $corner vdd]
    set vo [expr {[T limit pclk_bias]*$v}]
    set va [expr {min($vo, $v - $vo)}]
    set times [list 0]
    for {set k 1} {$k < $n} {incr k} { lappend times [expr {[vc_cross $cell $vo $va $f $v $k] - $lead}] }
    lassign [T liberty slew_pct] plo phi
    set ramp [expr {$ds*100.0/($phi - $plo)}]
    set tstep [expr {$T/[T spice steps_per_period]}]
    set tstop [expr {[vc_cross $cell $vo $va $f $v [expr {$n-1}]] + [T sim sample_phase]*$T + 10*$tstep}]
    set deck "* vmin-check $cell $corner: supply $v V, PCLK $f Hz, D edges $lead s before the PCLK crossings\n"
    append deck ".lib $lib [Tcorner $corner spice]\n.include $netlist\n.temp [Tcorner $corner temp]\n.options method=gear\n"
    dict for {net x} [sp_supplies $corner] {
        append deck "VS$net $net 0 [format %.6g [expr {$x*$v/$vdd}]]\n"
    }
    if {[sp_clocking $cell] eq "sine"} {
        append deck "BP PCLK 0 V = [format %.6g $vo] - [format %.6g $va] * cos(2 * [expr {acos(-1)}] * $f * time)\n"
    } else {
        append deck [rs_clk_line $cell $corner $f [sp_clk_slew $cell $f] PCLK $v]
    }
    append deck "VD D 0 pwl([join [vc_d_pwl $bits $v $times $ramp] { }])\n"
    append deck [rs_inst $cell X1 {}]
    append deck "CL Q 0 $load\n"
    append deck ".control\nset wr_singlescale\ntran $tstep $tstop\nwrdata $wave v(pclk) v(d) v(q)\necho \"@@CASE w\"\necho \"@@END\"\n.endc\n.end\n"
    return [list $deck $times $tstop $tstep]
}
# one run in DIR named NAME; ICB the model's Q bits; BITS the D bits (T sim
# bits when empty).  Returns a dict: q (the bits read), captures (0/1),
# equal, edges {Q rising and falling crossings of V/2 between the first and
# the last sample}.  An error when the PCLK or D crossings in the waveform
# are not where the deck put them.
proc vc_run {cell corner netlist dir name f v lead ds load icb {bits ""}} {
    if {![llength $bits]} { set bits [T sim bits] }
    set wave [file join $dir $name.txt]
    file delete -force $wave
    lassign [vc_deck $cell $corner $netlist $f $v $lead $ds $load $wave $bits] deck times tstop tstep
    rs_run $dir $name $deck
    lassign [rs_columns $wave 4] ts pc dw qw
    set n [llength $bits]
    set T [expr {1.0/$f}]
    set half [expr {[T liberty delay_pct]/100.0*$v}]
    set vo [expr {[T limit pclk_bias]*$v}]
    set va [expr {min($vo, $v - $vo)}]
    set tol [expr {2*$tstep}]
    # PCLK: one rising crossing of V/2 near each computed one
    set tps {}
    for {set k 0} {$k < $n} {incr k} {
        set tc [vc_cross $cell $vo $va $f $v $k]
        set c [rs_cross $ts $pc $half rise [expr {$tc - 0.25*$T}] [expr {$tc + 0.25*$T}]]
        if {$c eq "" || abs([lindex $c 0] - $tc) > $tol} { error "$name: PCLK crossing $k of $half V at [expr {$c eq {} ? {none} : [lindex $c 0]}], the deck's is $tc s" }
        lappend tps [lindex $c 0]
    }
    # D: its crossings of V/2 are the bit edges, in direction and time
    set want {}
    for {set k 1} {$k < $n} {incr k} {
        set a [lindex $bits $k-1]; set b [lindex $bits $k]
        if {$a != $b} { lappend want [list [lindex $times $k] [expr {$b ? "rise" : "fall"}]] }
    }
    set seen {}
    set t0 [lindex $ts 0]
    while {[set c [rs_cross $ts $dw $half any $t0]] ne ""} {
        lappend seen $c
        set t0 [expr {[lindex $c 0] + $tstep/10.0}]
    }
    if {[llength $seen] != [llength $want]} { error "$name: D crosses $half V [llength $seen] times, the bits have [llength $want] edges" }
    foreach s $seen w $want {
        if {[lindex $s 1] ne [lindex $w 1] || abs([lindex $s 0] - [lindex $w 0]) > $tol} { error "$name: D edge $s, the deck's is $w" }
    }
    # Q at the samples, and its crossings between the first and the last
    set q {}
    foreach tp $tps { lappend q [vc_bit [rs_at $ts $qw [expr {$tp + [T sim sample_phase]*$T}]] $v] }
    set ta [expr {[lindex $tps 0] + [T sim sample_phase]*$T}]
    set tb [expr {[lindex $tps end] + [T sim sample_phase]*$T}]
    set up 0; set down 0
    set t0 $ta
    while {[set c [rs_cross $ts $qw $half any $t0 $tb]] ne ""} {
        if {[lindex $c 1] eq "rise"} { incr up } else { incr down }
        set t0 [expr {[lindex $c 0] + $tstep/10.0}]
    }
    set equal [expr {$q eq $icb}]
    return [dict create q $q equal $equal edges [list $up $down] captures [expr {$equal && $up > 0 && $down > 0}]]
}

# the check of CELL's vmin report at CORNER; ONLY "" or {PLACEMENT F}.
# Returns {ok report-lines}.
proc vmin_check {cell corner only} {
    set fs [lsort -real -unique [list [T pclk f_min] [T pclk f_nominal]]]
    # which placements and frequencies
    set todo {}
    foreach pl [vmin_placements] { foreach f $fs { lappend todo [list $pl $f] } }
    if {$only ne ""} {
        lassign $only opl of
        if {$opl ni [vmin_placements]} { error "-only: no placement '$opl' (one of [vmin_placements])" }
        set hit ""
        foreach f $fs { if {[string is double -strict $of] && abs($f - $of) <= 1e-9*$f} { set hit $f } }
        if {$hit eq ""} { error "-only: frequency '$of' is not one of $fs" }
        set todo [list [list $opl $hit]]
    }
    set bd [file join [Troot] build $cell]
    set dir [file join $bd run_vmin_check_$corner]
    set rp [file join $bd vmin_$corner.rpt]
    lassign [vmin_inputs $cell $corner] netlist md5 model dpath d
    set vdd [Tcorner $corner vdd]
    set step [T vmin step]
    set grid [vmin_grid [T vmin floor] $vdd $step]
    if {![file exists $rp]} { error "missing vmin report: $rp (run tclsh flow/sim.tcl vmin $cell $corner)" }
    if {[catch {vmin_report_figures [slurp $rp] $cell $corner $fs $grid} fig]} { error "$rp: $fig" }
    if {[dict get $fig md5] ne $md5} { error "$rp was made on a netlist with md5 [dict get $fig md5], not this one (md5 $md5): stale" }
    # the conditions of the report's runs are this check's
    set bits [T sim bits]
    set ds [lindex [dict get $d index_dslew] 0]
    set loads [dict get $d index_load]
    set load [lindex $loads [expr {[llength $loads]/2}]]
    lassign [dict get $fig cond] rb rds rload rph
    if {$rb ne [join $bits {}] || abs($rds - $ds) > 1e-9*$ds || abs($rload - $load) > 1e-9*$load || abs($rph - [T sim sample_phase]) > 1e-9} {
        error "$rp: runs with D bits $rb, D transition $rds s, load $rload F, sample at $rph T; this check's are [join $bits {}], $ds s, $load F, [T sim sample_phase] T"
    }
    set rpt [list "vmin report: $rp (GATE vmin: PASS; made on this netlist, md5 $md5)" \
        "netlist: $netlist; models [Tcorner $corner spice] of the kit, [Tcorner $corner temp] C, RC [Tcorner $corner rc]" \
        "char dict: $dpath, made on this netlist; Verilog model: $model (Icarus, -gspecify: the reference bits)" \
        "checked: [expr {$only eq {} ? {every placement and frequency of the report} : "[vmin_label [lindex $todo 0 0]] at [vmin_mhz [lindex $todo 0 1]] only (-only; the default checks every placement and frequency)"}]" \
        "each run: one ngspice batch run of a deck written by vmin-check (flow/sim.tcl vc_deck; not the vmin step's session): supply nets scaled to V, PCLK a behavioural source VO - VA cos(2 pi f t), VO = [T limit pclk_bias] x V, VA = min(VO, V - VO), D a PWL of bits [join $bits {}] at 0 and V with D transition $ds s, Q load $load F; t, PCLK, D, Q written by wrdata; Q read [T sim sample_phase] T after each PCLK crossing of V/2 found in the waveform, 1 above [expr {1 - [T char settle_frac]}] x V, 0 below [T char settle_frac] x V, else X; captures: Q equals Icarus's bits and crossed V/2 both ways" \
        "expected: captures at the reported least supply, does not capture one grid step ([T vmin step] V) below it"]
    # the D lead and Icarus's bits of each placement and frequency
    foreach f $fs {
        set slew [sp_clk_slew $cell $f]
        foreach c {setup hold} {
            set x($c) [constraint_at_point [char_table $d [dict get $d $c rise] dslew] [char_table $d [dict get $d $c fall] dslew] $slew]
        }
        set n [llength $bits]
        set lead(setup,$f) $x(setup)
        set lead(trough,$f) [expr {[T char d_lead]/$f}]
        set dch(setup) [icarus_d_times $corner $f $x(setup) $x(hold) $n]
        set dch(trough) [vmin_lead_times $corner $f $lead(trough,$f) $x(setup) $x(hold) $n]
        foreach pl [vmin_placements] {
            set said [dict get $fig lead $pl $f]
            if {abs($said - [format %.4g $lead($pl,$f)]) > 1e-9*abs($said)} {
                error "$rp: [vmin_label $pl] at [vmin_mhz $f], D [format %.4g $lead($pl,$f)] s before the crossing here, $said s in the report"
            }
        }
        foreach pl [vmin_placements] {
            if {[lsearch -exact $todo [list $pl $f]] < 0} continue
            set ib [icarus_bits $cell $model [file join $dir icarus_${pl}_[format %g $f]] $f $corner [list [list q $bits]] $dch($pl)]
            set icb($pl,$f) [dict get $ib q]
        }
    }
    lappend rpt [format "  %-9s %-6s %-6s %-16s %-13s %-13s %-9s %-9s %s" placement f V role ngspice_Q Icarus_Q captures expected agrees]
    set ok 1
    set nrun 0
    set verdicts {}
    set t0 [clock milliseconds]
    foreach pf $todo {
        lassign $pf pl f
        lassign [dict get $fig $pl $f] least below
        set agree 1
        foreach v [list $least $below] want {1 0} role {"reported least" "one step below"} {
            set name "vc_${pl}_[format %g [expr {$f/1e6}]]MHz_v$v"
            incr nrun
            if {[catch {vc_run $cell $corner $netlist $dir $name $f $v $lead($pl,$f) $ds $load $icb($pl,$f)} r]} {
                error "run $nrun ([file join $dir $name.sp]): $r"
            }
            set cap [dict get $r captures]
            set ag [expr {$cap == $want}]
            if {!$ag} { set agree 0 }
            lappend rpt [format "  %-9s %-6s %-6s %-16s %-13s %-13s %-9s %-9s %s" $pl [vmin_mhz $f] $v $role \
                [join [dict get $r q] {}] [join $icb($pl,$f) {}] [expr {$cap ? "yes" : "NO"}] [expr {$want ? "yes" : "NO"}] [expr {$ag ? "yes" : "NO"}]]
        }
        if {!$agree} { set ok 0 }
        lappend verdicts "[vmin_label $pl] at [vmin_mhz $f]: reported least working supply $least V ($below V below it): [expr {$agree ? {agrees} : {DISAGREES}}] with the re-simulation"
    }
    set secs [expr {([clock milliseconds] - $t0)/1000.0}]
    lappend rpt {*}$verdicts
    lappend rpt "ngspice: $nrun runs, $secs s, one thread each: $dir"
    return [list $ok $rpt]
}

# --- main ----------------------------------------------------------------

# the simulation gate over CORNERS of CELL: at each corner the netlist
# [{*}NLCMD CORNER] is run by [{*}RUNCMD CORNER NETLIST], which returns
# {ok report-lines} (an error fails that corner); each corner's report goes
# to build/CELL/sim_CORNER.rpt headed "TAG CELL CORNER" with its own GATE
# line; the verdict: every corner passed
proc sim_corners {cell corners tag nlcmd runcmd} {
    set bd [bdir $cell]
    set all 1
    set lines {}
    foreach corner $corners {
        set nl [{*}$nlcmd $corner]
        if {[catch {{*}$runcmd $corner $nl} r]} {
            set ok 0
            set rpt [list "netlist: $nl" "error: $r" "corner $corner: FAIL"]
        } else {
            lassign $r ok rpt
        }
        spit [file join $bd sim_$corner.rpt] "$tag $cell $corner\n[join $rpt \n]\nGATE sim: [expr {$ok ? {PASS} : {FAIL}}]\n"
        lappend lines "== $corner ([file join $bd sim_$corner.rpt])"
        foreach l $rpt { lappend lines "  $l" }
        if {!$ok} { set all 0 }
    }
    gate_end sim $all $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    gate [expr {[lindex $argv 0] in {sweep vmin vmin-check} ? [lindex $argv 0] : "sim"}] {
        set args $argv
        if {![llength $args]} { error "usage: tclsh flow/sim.tcl CELL ?CORNER? ?-netlist PATTERN? ?-model PATH?  |  tclsh flow/sim.tcl sweep ?CELL ...?  |  tclsh flow/sim.tcl vmin CELL ?CORNER?  |  tclsh flow/sim.tcl vmin-check CELL ?CORNER? ?-only PLACEMENT F?" }
        if {[lindex $args 0] eq "vmin-check"} {
            set use "usage: tclsh flow/sim.tcl vmin-check CELL ?CORNER? ?-only PLACEMENT F?"
            set rest [lrange $args 1 end]
            set only ""
            set i [lsearch -exact $rest -only]
            if {$i >= 0} {
                if {[llength $rest] != $i + 3} { error $use }
                set only [lrange $rest $i+1 $i+2]
                set rest [lrange $rest 0 $i-1]
            }
            if {[llength $rest] < 1 || [llength $rest] > 2} { error $use }
            set cell [lindex $rest 0]
            set corner [expr {[llength $rest] == 2 ? [lindex $rest 1] : [lindex [T corners] 0]}]
            if {$corner ni [T corners]} { error "unknown corner '$corner'" }
            T cell $cell
            if {[cell_get $cell kind] ne "flop"} { error "$cell is not a flop" }
            lassign [vmin_check $cell $corner $only] ok rpt
            gate_end vmin-check $ok [list "vmin-check $cell $corner (tclsh flow/sim.tcl $args)" {*}$rpt]
        }
        if {[lindex $args 0] eq "vmin"} {
            if {[llength $args] < 2 || [llength $args] > 3} { error "usage: tclsh flow/sim.tcl vmin CELL ?CORNER?" }
            set cell [lindex $args 1]
            set corner [expr {[llength $args] == 3 ? [lindex $args 2] : [lindex [T corners] 0]}]
            if {$corner ni [T corners]} { error "unknown corner '$corner'" }
            T cell $cell
            if {[cell_get $cell kind] ne "flop"} { error "$cell is not a flop" }
            set rp [file join [bdir $cell] vmin_$corner.rpt]
            if {[catch {vmin_corner $cell $corner} r]} {
                set ok 0
                set rpt [list "error: $r"]
            } else {
                lassign $r ok rpt
            }
            set rpt [linsert $rpt 0 "vmin $cell $corner (tclsh flow/sim.tcl vmin $cell $corner)"]
            spit $rp "[join $rpt \n]\nGATE vmin: [expr {$ok ? {PASS} : {FAIL}}]\n"
            gate_end vmin $ok [list "== $rp" {*}$rpt]
        }
        if {[lindex $args 0] eq "sweep"} {
            set cells [lrange $args 1 end]
            if {![llength $cells]} { set cells [lmap c [cells] { if {[cell_get $c kind] ne "flop"} continue; set c }] }
            foreach cell $cells {
                T cell $cell
                if {[cell_get $cell kind] ne "flop"} { error "$cell is not a flop" }
            }
            set cells [lsort -unique $cells]
            # every flop's rows first, then the claim from all of them, then
            # each flop's report (a flop whose sweep stops gets a report
            # saying so, so no older report of it stays behind)
            lassign [sweep_grid] corner vs fs dv
            set heads {}; set rows {}; set errs {}
            foreach cell $cells {
                if {[catch {supply_sweep $cell} r]} { dict set errs $cell $r; continue }
                dict set heads $cell [lindex $r 0]
                dict set rows $cell [lindex $r 1]
            }
            set claims [sweep_claims $rows $errs $corner $vs $fs $dv]
            set all 1; set lines {}
            foreach cell $cells {
                set err [expr {[dict exists $errs $cell] ? [dict get $errs $cell] : ""}]
                set hd [expr {$err eq "" ? [dict get $heads $cell] : {}}]
                set rw [expr {$err eq "" ? [dict get $rows $cell] : {}}]
                lassign [sweep_report $cell $hd $rw $err $claims $vs $fs] ok rpt
                set rpt [linsert $rpt 0 "sweep $cell (tclsh flow/sim.tcl $args)"]
                spit [file join [bdir $cell] sweep.rpt] "[join $rpt \n]\n"
                lappend lines "== $cell ([file join [bdir $cell] sweep.rpt])"
                foreach l $rpt { lappend lines "  $l" }
                if {!$ok} { set all 0 }
            }
            gate_end sweep $all $lines
        }
        set cell [lindex $args 0]; set args [lrange $args 1 end]
        set corners [T corners]
        if {[llength $args] && [string index [lindex $args 0] 0] ne "-"} {
            set corners [list [lindex $args 0]]; set args [lrange $args 1 end]
            if {[lindex $corners 0] ni [T corners]} { error "unknown corner '[lindex $corners 0]'" }
        }
        set pat ""; set model ""
        while {[llength $args]} {
            set a [lindex $args 0]
            switch -- $a {
                -netlist { set pat [file normalize [lindex $args 1]] }
                -model { set model [file normalize [lindex $args 1]] }
                default { error "unknown option $a" }
            }
            set args [lrange $args 2 end]
        }
        if {[dict exists [T cell $cell] dc]} {
            # a cell with no logic: the DC test of its row's dc entry
            if {$pat ne "" || $model ne ""} { error "$cell: the DC test takes no -netlist or -model" }
            sim_corners $cell $corners dc [list dc_netlist $cell] [list dc_corner $cell]
        }
        if {[cell_get $cell kind] ne "flop"} { error "$cell is not a flop and its row has no dc entry" }
        if {$model eq ""} { set model [file join [Troot] build $cell $cell.v] }
        set nlcmd [expr {$pat eq "" ? [list sp_pex $cell] : [list apply {{pat c} { string map [list %c $c] $pat }} $pat]}]
        sim_corners $cell $corners sim $nlcmd [list apply {{cell model corner nl} { sim_corner $cell $corner $nl $model }} $cell $model]
    }
}
