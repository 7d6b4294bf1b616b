# The simulation gate of a flop:
#   tclsh flow/sim.tcl CELL ?CORNER? ?-netlist PATTERN? ?-model PATH?
#   tclsh flow/sim.tcl sweep ?CELL?   (the supply sweep, see supply_sweep)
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
#   sweep - D 0,1,0 at each frequency of the char index and T sim
#           f_sweep_extra, edges at the setup
#           interpolated over PCLK slew (outside the characterized range:
#           T char d_lead periods early): captures, D-Q delay (D 50 % to
#           Q 50 %).
# Q is sampled T sim sample_phase periods after each crossing; a bit is 1
# above (1 - settle_frac) VDD, 0 below settle_frac VDD, else X.  The bits
# of late and early are compared with what the Verilog model
# (build/CELL/CELL.v, or -model PATH) gives in Icarus for the same bits.
# PASS when, at every corner, both sequences equal Icarus's bits, Q took
# both 0 and 1 and both edges, the sweep captured at every frequency from
# T pclk f_min to f_max, and the char dict was made on this netlist.
# Writes build/CELL/sim_CORNER.rpt.
source [file join [file dirname [file normalize [info script]]] spice.tcl]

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
        append v "reg D_$nm; wire Q_$nm;\n$cell dut_$nm (.D(D_$nm), .PCLK(PCLK), .Q(Q_$nm));\n"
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
    set slew [sp_sine_slew $f]
    set ds [lindex [dict get $d index_dslew] 0]
    set load [lindex [dict get $d index_load] [expr {[llength [dict get $d index_load]]/2}]]
    # the table point of this PCLK slew must be on the index
    set si -1
    set i 0
    foreach s [dict get $d index_slew] {
        if {abs($s-$slew) <= 1e-6*$slew} { set si $i }
        incr i
    }
    if {$si < 0} { error "PCLK slew $slew of f_nominal is not on the char index [dict get $d index_slew]" }
    foreach kind {setup hold} {
        foreach e {rise fall} {
            set c($kind,$e) [lindex [dict get $d $kind $e] $si 0]
            if {![string is double -strict $c($kind,$e)]} { error "$dpath: $kind $e at slew $slew is '$c($kind,$e)'" }
        }
    }
    lappend rpt "f_nominal $f Hz, PCLK slew $slew s, D transition $ds s, load $load F"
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
    append deck "VP PCLK 0 sin([sp_sin_args $corner $f])\nVD D 0 pwl(0 $v0 1e-9 $v0)\n"
    append deck "X1 [join [cell_get $cell ports] { }] $cell\nCL Q 0 $load\n.control\n"
    foreach nm {late early} {
        append deck "alter @vd\[pwl\] = [sp_vec [sp_pwl $v0 [set $nm] $ds]]\n"
        append deck "[sp_tran $tstep $tstop]\necho \"@@CASE $nm\"\n"
        for {set k 0} {$k < $n} {incr k} {
            append deck "meas tran q$k find v(q) at=[expr {[sp_ref $corner $f $k] + $ph*$T}]\n"
        }
        append deck "destroy all\n"
    }
    # sweep
    set sw {}
    set fl [T sim f_sweep_extra]
    foreach sl [dict get $d index_slew] { lappend fl [sp_slew_freq $sl] }
    foreach fs [lsort -real -unique [lmap x $fl {format %.6g $x}]] {
        set Ts [expr {1.0/$fs}]
        set sl [sp_sine_slew $fs]
        set xs [dict get $d index_slew]
        if {$sl >= [lindex $xs 0]*(1-1e-6) && $sl <= [lindex $xs end]*(1+1e-6)} {
            set su [dict_at $d [dict get $d setup rise] $sl]
            set sd [dict_at $d [dict get $d setup fall] $sl]
        } else {
            # outside the characterized range: D early, d_lead periods ahead
            set su [expr {[T char d_lead]*$Ts}]; set sd $su
        }
        set t1 [expr {[sp_ref $corner $fs 1] - $su}]
        set t2 [expr {[sp_ref $corner $fs 2] - $sd}]
        set pw [sp_pwl 0 [list [list $t1 $vdd] [list $t2 0]] $ds]
        set nm "f$fs"
        dict set sw $nm [dict create f $fs su $su sd $sd t1 $t1 t2 $t2]
        append deck "alter @vp\[sin\] = [sp_vec [sp_sin_args $corner $fs]]\n"
        append deck "alter @vd\[pwl\] = [sp_vec $pw]\n"
        append deck "[sp_tran [expr {$Ts/[T spice steps_per_period]}] [expr {[sp_ref $corner $fs 2] + $ph*$Ts}]]\n"
        append deck "echo \"@@CASE $nm\"\n"
        foreach k {0 1 2} {
            append deck "meas tran q$k find v(q) at=[expr {[sp_ref $corner $fs $k] + $ph*$Ts}]\n"
        }
        append deck "meas tran tqr when v(q)=$d50 rise=1 td=$t1\n"
        append deck "meas tran tqf when v(q)=$d50 fall=1 td=$t2\n"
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
    set dch [list 0]
    for {set k 1} {$k < $n} {incr k} {
        set a [expr {[sp_ref $corner $f [expr {$k-1}]] + $hmax}]
        set b [expr {[sp_ref $corner $f $k] - $smax}]
        if {$b <= $a} { error "setup $smax + hold $hmax leave no time to change D in a period" }
        lappend dch [expr {($a+$b)/2.0}]
    }
    set ib [icarus_bits $cell $model [file join $dir icarus] $f $corner \
        [list [list late $bits] [list early $bits]] $dch]
    lappend rpt "Verilog model: $model (Icarus, -gspecify)"
    foreach nm {late early} {
        set sb {}
        for {set k 0} {$k < $n} {incr k} { lappend sb [q_bit [sp_get $res $nm q$k] $vdd] }
        set icb [dict get $ib $nm]
        set eq [expr {$sb eq $icb}]
        set caps [both_edges $sb]
        lappend rpt "$nm: D bits    [join $bits {}]"
        lappend rpt "$nm: ngspice Q [join $sb {}]"
        lappend rpt "$nm: Icarus Q  [join $icb {}]"
        lappend rpt "$nm: [expr {$eq ? {equal} : {DIFFERENT}}]; Q took 0 and 1 and both edges: [expr {$caps ? {yes} : {NO}}]"
        if {!$eq || !$caps} { set ok 0 }
    }
    # sweep
    lappend rpt "sweep (D edges at the setup interpolated over PCLK slew, outside the char range [T char d_lead] T early; D-Q from D 50 % to Q 50 %):"
    lappend rpt [format "  %-10s %-11s %-11s %-8s %-11s %-11s %-8s %s" f_Hz setup_r_s setup_f_s captures DQ_rise_s DQ_fall_s DQ/T in_range]
    set pairs {}
    set claim {}
    dict for {nm s} $sw {
        set fs [dict get $s f]
        set qb {}
        foreach k {0 1 2} { lappend qb [q_bit [sp_get $res $nm q$k] $vdd] }
        set cap [expr {$qb eq {0 1 0}}]
        set inr [in_frange $fs]
        set dr ""; set df ""; set frac ""
        if {$cap} {
            set dr [expr {[sp_get $res $nm tqr] - [dict get $s t1]}]
            set df [expr {[sp_get $res $nm tqf] - [dict get $s t2]}]
            set frac [format %.3f [expr {[greatest [list $dr $df]] * $fs}]]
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
    lappend rpt "paper's claim, recomputed, not gated: D-Q delay near a quarter of the period; here D-Q/T (the greater of rise and fall, D at the setup) = [join $claim {, }]"
    lappend rpt "not run here: energy per cycle (idle, active) and the paper's near-zero idle energy claim"
    lappend rpt "ngspice: $secs s, one session: $dir/sim_$corner.sp"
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
# One ngspice session on the extracted netlist of the first corner of the
# template (its models, temperature and RC), the supply (VPWR, VPB, the
# PCLK swing and the D levels) stepped over T supply sweep; at each supply
# and at f_nominal and f_min: D 0,1,0 with edges T char d_lead periods
# before the PCLK crossings; captures and clock-to-Q.  Writes sweep.rpt.
proc supply_sweep {cell} {
    set corner [lindex [T corners] 0]
    set netlist [sp_pex $cell $corner]
    sp_check_netlist $netlist $cell
    lassign [T supply sweep] v0 v1 dv
    set vs {}
    for {set i 0} {$v0 + $i*$dv <= $v1 + 1e-9} {incr i} { lappend vs [format %.3g [expr {$v0 + $i*$dv}]] }
    set fs [list [T pclk f_nominal] [T pclk f_min]]
    set ds [lindex [T char dslews] 0]
    set load [lindex [lsort -real [T char loads]] [expr {[llength [T char loads]]/2}]]
    set ph [T sim sample_phase]
    set deck [sp_header $corner $netlist "supply sweep $cell $corner"]
    append deck "VP PCLK 0 sin([sp_sin_args $corner [lindex $fs 0]])\nVD D 0 pwl(0 0 1e-9 0)\n"
    append deck "X1 [join [cell_get $cell ports] { }] $cell\nCL Q 0 $load\n.control\n"
    set cases {}
    foreach v $vs {
        lassign [sp_pclk_levels $corner $v] vo va
        foreach f $fs {
            set T [expr {1.0/$f}]
            set lead [expr {[T char d_lead]*$T}]
            set r1 [sp_ref $corner $f 1]; set r2 [sp_ref $corner $f 2]
            set pw [sp_pwl 0 [list [list [expr {$r1-$lead}] $v] [list [expr {$r2-$lead}] 0]] $ds]
            set nm "v${v}_f$f"
            dict set cases $nm [list $v $f]
            foreach n {VPWR VPB} { append deck "alter vsup_[string tolower $n] = $v\n" }
            append deck "alter @vp\[sin\] = [sp_vec [list $vo $va $f 0 0 -90]]\n"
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
    set rpt [list "netlist: $netlist (corner $corner: models [Tcorner $corner spice], [Tcorner $corner temp] C, RC [Tcorner $corner rc]); supply stepped over [T supply sweep]" \
        "D 0,1,0 with edges [T char d_lead] T before the PCLK 50 % rising crossings; clock-to-Q from that crossing to Q 50 %; load $load F" \
        [format "%-6s %-8s %-9s %-12s %-12s" V f_Hz captures clk-Q_rise_s clk-Q_fall_s]]
    set pairs {}
    foreach v $vs {
        set all 1
        foreach f $fs {
            set nm "v${v}_f$f"
            set qb {}
            foreach k {0 1 2} { lappend qb [q_bit [sp_get $res $nm q$k] $v] }
            set cap [expr {$qb eq {0 1 0}}]
            set cr ""; set cf ""
            if {$cap} {
                set cr [format %.4g [expr {[sp_get $res $nm tqr] - [sp_ref $corner $f 1]}]]
                set cf [format %.4g [expr {[sp_get $res $nm tqf] - [sp_ref $corner $f 2]}]]
            }
            if {!$cap} { set all 0 }
            lappend rpt [format "%-6s %-8g %-9s %-12s %-12s" $v $f [expr {$cap ? "yes" : "NO([join $qb {}])"}] $cr $cf]
        }
        lappend pairs [list $v $all]
    }
    set lw [least_working $pairs]
    lappend rpt "least supply that captured at every frequency above: [expr {$lw eq {} ? {none} : "$lw V"}]"
    lappend rpt "paper's claim (minimum supply no worse than conventional): not compared, no conventional flop in the library yet"
    lappend rpt "sweep ran: PASS (a report of figures, not a limit)"
    return [list 1 $rpt]
}

# --- main ----------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    gate [expr {[lindex $argv 0] eq "sweep" ? "sweep" : "sim"}] {
        set args $argv
        if {![llength $args]} { error "usage: tclsh flow/sim.tcl CELL ?CORNER? ?-netlist PATTERN? ?-model PATH?  |  tclsh flow/sim.tcl sweep ?CELL?" }
        if {[lindex $args 0] eq "sweep"} {
            set cells [lrange $args 1 end]
            if {![llength $cells]} { set cells [lmap c [cells] { if {[cell_get $c kind] ne "flop"} continue; set c }] }
            set all 1; set lines {}
            foreach cell $cells {
                lassign [supply_sweep $cell] ok rpt
                spit [file join [bdir $cell] sweep.rpt] "sweep $cell\n[join $rpt \n]\n"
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
        if {[cell_get $cell kind] ne "flop"} { error "$cell is not a flop" }
        if {$model eq ""} { set model [file join [Troot] build $cell $cell.v] }
        set bd [bdir $cell]
        set all 1
        set lines {}
        foreach corner $corners {
            set nl [expr {$pat eq "" ? [sp_pex $cell $corner] : [string map [list %c $corner] $pat]}]
            if {[catch {sim_corner $cell $corner $nl $model} r]} {
                set ok 0
                set rpt [list "netlist: $nl" "error: $r" "corner $corner: FAIL"]
            } else {
                lassign $r ok rpt
            }
            spit [file join $bd sim_$corner.rpt] "sim $cell $corner\n[join $rpt \n]\n"
            lappend lines "== $corner ([file join $bd sim_$corner.rpt])"
            foreach l $rpt { lappend lines "  $l" }
            if {!$ok} { set all 0 }
        }
        gate_end sim $all $lines
    }
}
