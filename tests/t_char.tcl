# Tests of flow/char.tcl and flow/spice.tcl: the bisection replay (the
# reducer of setup and hold), the capture criterion at its limits, the
# reducers of the pin capacitances, result parsing, the ngspice runner, and
# the char dicts of the build (made by `tclsh flow/char.tcl pterf_1 CORNER`).
set argv0 harness
source [file join [Troot] flow char.tcl]

# a bisection trace stated in the test: the run passes when s is on the passing side
# of `limit` (pass0 side); Q values chosen to pass or fail case_ok
proc fake_trace {pass0 fail0 steps limit expect vdd} {
    set good [expr {$expect ? [list 0 $vdd $vdd] : [list $vdd 0 0]}]
    set bad  [expr {$expect ? [list 0 0 0] : [list $vdd $vdd $vdd]}]
    set side [expr {$pass0 > $fail0 ? 1 : -1}]
    set tr {}
    foreach s [list $pass0 $fail0] {
        set ok [expr {($s - $limit)*$side >= 0}]
        lappend tr [list $s {*}[expr {$ok ? $good : $bad}] 3e-8]
    }
    set p $pass0; set f $fail0
    for {set i 0} {$i < $steps} {incr i} {
        set s [expr {($p+$f)/2.0}]
        set ok [expr {($s - $limit)*$side >= 0}]
        lappend tr [list $s {*}[expr {$ok ? $good : $bad}] 3e-8]
        if {$ok} { set p $s } else { set f $s }
    }
    return $tr
}

test char_replay_least_passing_setup_order {
    # passing end above the failing end (setup, hold): result is the least
    # passing value, then the greatest failing one
    set tr [fake_trace 0.4 -0.5 8 0.1 1 0.5]
    lassign [bisect_replay 0.4 -0.5 8 $tr 1 0.5 0.1] p f
    assert {$p >= 0.1 && $f < 0.1} "got p=$p f=$f"
    assert {$p - $f <= 0.9/256 + 1e-12} "bracket $p $f"
    assert {$p > $f}
}
test char_replay_reversed_bracket {
    # passing end below the failing end: the passing value is still returned first
    set tr [fake_trace -0.5 0.4 8 0.1 0 0.5]
    lassign [bisect_replay -0.5 0.4 8 $tr 0 0.5 0.1] p f
    assert {$p <= 0.1 && $f > 0.1} "got p=$p f=$f"
    assert {$p < $f}
}
test char_replay_two_limits_both_orders {
    # unequal inputs in both orders: a higher limit gives a higher result
    foreach {a b} {-0.2 0.2 0.2 -0.2} {
        set ra [lindex [bisect_replay 0.4 -0.5 8 [fake_trace 0.4 -0.5 8 $a 1 0.5] 1 0.5 0.1] 0]
        set rb [lindex [bisect_replay 0.4 -0.5 8 [fake_trace 0.4 -0.5 8 $b 1 0.5] 1 0.5 0.1] 0]
        assert {($a < $b) == ($ra < $rb)} "limits $a $b gave $ra $rb"
    }
}
test char_replay_passing_end_fails {
    set tr [fake_trace 0.4 -0.5 8 0.45 1 0.5]
    assert {[catch {bisect_replay 0.4 -0.5 8 $tr 1 0.5 0.1} m]} "no error"
    assert {[string match "*passing end*" $m]} $m
}
test char_replay_failing_end_passes {
    set tr [fake_trace 0.4 -0.5 8 -0.6 1 0.5]
    assert {[catch {bisect_replay 0.4 -0.5 8 $tr 1 0.5 0.1} m]} "no error"
    assert {[string match "*failing end*" $m]} $m
}
test char_replay_step_mismatch {
    set tr [fake_trace 0.4 -0.5 8 0.1 1 0.5]
    lset tr 4 0 [expr {[lindex $tr 4 0] + 0.01}]
    assert {[catch {bisect_replay 0.4 -0.5 8 $tr 1 0.5 0.1} m]} "no error"
    assert {[string match "*replay expects*" $m]} $m
}
test char_replay_short_and_garbled {
    set tr [fake_trace 0.4 -0.5 8 0.1 1 0.5]
    assert {[catch {bisect_replay 0.4 -0.5 8 [lrange $tr 0 end-1] 1 0.5 0.1}]} "short trace accepted"
    lset tr 3 2 ""
    assert {[catch {bisect_replay 0.4 -0.5 8 $tr 1 0.5 0.1} m]} "garbled line accepted"
    assert {[string match "*unparsed*" $m]} $m
}
test char_replay_q_before_reference {
    set tr [fake_trace 0.4 -0.5 8 0.1 1 0.5]
    lset tr 0 4 -1e-9
    assert {[catch {bisect_replay 0.4 -0.5 8 $tr 1 0.5 0.1} m]} "no error"
}

# capture criterion at its limits (vdd 0.5, settle 0.1: rails 0.05/0.45, push-out 0.25)
test char_case_ok_limits {
    # expect 1: just inside passes, just past fails, on each term and side
    assert {[case_ok 1 0.049 0.451 0.251 0.5 0.1]}
    assert {![case_ok 1 0.049 0.449 0.251 0.5 0.1]} "qs just below 0.45"
    assert {![case_ok 1 0.051 0.451 0.251 0.5 0.1]} "qpre just above 0.05"
    assert {![case_ok 1 0.049 0.451 0.249 0.5 0.1]} "push-out just below 0.25"
    # expect 0
    assert {[case_ok 0 0.451 0.049 0.249 0.5 0.1]}
    assert {![case_ok 0 0.451 0.051 0.249 0.5 0.1]} "qs just above 0.05"
    assert {![case_ok 0 0.449 0.049 0.249 0.5 0.1]} "qpre just below 0.45"
    assert {![case_ok 0 0.451 0.049 0.251 0.5 0.1]} "push-out just above 0.25"
}

# reducers: greatest / least on unequal inputs in both orders
test char_greatest_least_both_orders {
    assert {[greatest {4e-15 5e-15}] == 5e-15}
    assert {[greatest {5e-15 4e-15}] == 5e-15}
    assert {[least {4e-15 5e-15}] == 4e-15}
    assert {[least {5e-15 4e-15}] == 4e-15}
    assert {[greatest {-3e-9 -1e-9 -2e-9}] == -1e-9}
    assert {[least {-3e-9 -1e-9 -2e-9}] == -3e-9}
    assert {[catch {greatest {}}]}
}
test char_interp1 {
    assert {abs([interp1 {1 2 4} {10 20 40} 3] - 30) < 1e-12}
    assert {[interp1 {1 2 4} {10 20 40} 1] == 10}
    assert {[interp1 {1 2 4} {10 20 40} 4] == 40}
    assert {abs([interp1 {1 2 4} {10 20 40} 8 1] - 80) < 1e-9}
    assert {[catch {interp1 {1 2 4} {10 20 40} 8}]} "outside the range without scaling"
}

# result parsing: a failed or missing .meas is an error, never a value
test char_parse_failed_meas {
    set log "junk\n@@CASE a\ntq1                 =  8.5e-08\n meas tran tq2 when v(q)=0.25 rise=1 failed!\n@@B 1 2 3\n@@END\n"
    set r [sp_parse $log]
    assert {[sp_get $r a tq1] == 8.5e-08}
    assert {[catch {sp_get $r a tq2} m] && [string match "*failed*" $m]} $m
    assert {[catch {sp_get $r a tq3} m] && [string match "*missing*" $m]} $m
    assert {[catch {sp_get $r b tq1}]} "unknown case"
    assert {[dict get $r a @lines] eq {{B 1 2 3}}}
    assert {[catch {sp_parse "@@CASE a\n@@CASE a\n"}]} "case printed twice"
}

# the runner: a deck that ends without the end marker, or with an ngspice
# error, fails (small decks without the models)
test char_run_no_end_marker {
    set d [scratch char_run_no_end]
    assert {[catch {sp_run $d x "* t\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"} m]} "no error"
    assert {[string match "*end marker*" $m]} $m
}
test char_run_ngspice_error {
    set d [scratch char_run_error]
    assert {[catch {sp_run $d x "* t\nV1 a 0 1\nX1 a 0 nosuchsub\n.control\nop\necho \"@@END\"\n.endc\n.end\n"} m]} "no error"
}
test char_run_good_deck {
    set d [scratch char_run_good]
    set log [sp_run $d x "* t\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"@@CASE a\"\nlet va = v(a)\nprint va\necho \"@@END\"\n.endc\n.end\n"]
    assert {[sp_get [sp_parse $log] a va] == 1} [string range $log end-300 end]
}

test char_run_ngspice_killed {
    set d [scratch char_run_killed]
    set bin [tool_stub $d ngspice "*x.sp*" kill]
    with_path "$bin:$::env(PATH)" {
        assert {[catch {sp_run $d x "* t\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"@@END\"\n.endc\n.end\n"} m]} "no error"
    }
}
test char_run_ngspice_silent {
    set d [scratch char_run_silent]
    set bin [tool_stub $d ngspice "*x.sp*" noreport]
    with_path "$bin:$::env(PATH)" {
        assert {[catch {sp_run $d x "* t\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"@@END\"\n.endc\n.end\n"} m]} "no error"
    }
}

# char refuses a missing or truncated netlist (before any ngspice run)
test char_missing_netlist {
    set d [scratch char_missing]
    must_fail char.tcl pterf_1 tt -netlist [file join $d nothere.spice]
}
test char_truncated_netlist {
    set d [scratch char_truncated]
    set src [sp_pex pterf_1 tt]
    set txt [slurp $src]
    spit [file join $d cut.spice] [string range $txt 0 [expr {[string first ".ends" $txt]-1}]]
    must_fail char.tcl pterf_1 tt -netlist [file join $d cut.spice]
}
test char_wrong_ports {
    set d [scratch char_ports]
    set txt [slurp [sp_pex pterf_1 tt]]
    regsub {\.subckt pterf_1 D PCLK} $txt {.subckt pterf_1 PCLK D} txt
    spit [file join $d swapped.spice] $txt
    set out [must_fail char.tcl pterf_1 tt -netlist [file join $d swapped.spice]]
    assert {[string match "*ports*" $out]} $out
}
test char_unknown_corner {
    must_fail char.tcl pterf_1 nocorner
}

# the build's dicts: shape, signs, made on the netlist now in the build
foreach corner [T corners] {
    test char_dict_$corner [string map [list CORNER $corner] {
        set path [file join [Troot] build pterf_1 char_CORNER.dict]
        set d [slurp $path]
        foreach k {cell corner vdd temp rc index_slew index_load index_dslew pins arcs setup hold max_freq setup_failing hold_failing netlist method} {
            assert {[dict exists $d $k]} "no $k"
        }
        assert {[dict get $d vdd] == [Tcorner CORNER vdd]}
        assert {[dict get $d netlist md5] eq [sp_md5 [sp_pex pterf_1 CORNER]]} "dict made on another netlist"
        set ns [llength [dict get $d index_slew]]; set nl [llength [dict get $d index_load]]
        set nd [llength [dict get $d index_dslew]]
        # the index reaches the slew of a sine at f_min
        assert {abs([lindex [dict get $d index_slew] end] - [sp_sine_slew [T pclk f_min]]) < 1e-12}
        assert {[lsort -real [dict get $d index_slew]] eq [dict get $d index_slew]}
        lassign [dict get $d arcs] arc tabs
        assert {$arc eq {PCLK Q rising_edge}}
        foreach k {cell_rise cell_fall rise_transition fall_transition} {
            set t [dict get $tabs $k]
            assert {[llength $t] == $ns} "$k rows"
            foreach row $t {
                assert {[llength $row] == $nl} "$k columns"
                foreach v $row { assert {$v > 0} "$k $v" }
                # delays grow with load
                if {[string match cell_* $k]} { assert {[lindex $row 0] < [lindex $row end]} "$k not rising with load: $row" }
            }
        }
        foreach kind {setup hold} {
            foreach e {rise fall} {
                set t [dict get $d $kind $e]; set tf [dict get $d ${kind}_failing $e]
                assert {[llength $t] == $ns}
                foreach row $t rowf $tf {
                    assert {[llength $row] == $nd}
                    # the table holds the passing end of each bracket
                    foreach v $row vf $rowf { assert {$v > $vf} "$kind $e: $v not above its failing end $vf" }
                }
            }
        }
        # max_freq: the frequency of the least index slew
        set fs [lmap x [dict get $d index_slew] {sp_slew_freq $x}]
        assert {abs([dict get $d max_freq] - [greatest $fs]) <= 1e-5*[greatest $fs]} "max_freq [dict get $d max_freq]"
        foreach p {D PCLK} {
            set c [dict get $d pins $p cap]
            assert {$c > 0.1e-15 && $c < 100e-15} "$p cap $c"
            assert {$c == [greatest [dict get $d cap_samples $p]]}
        }
    }]
}

# the independent re-simulation (build/pterf_1/resim_CORNER.dict, made by
# tclsh flow/char.tcl pterf_1 CORNER -resim) against the char tables at the
# same index points, within the specification's arc limits
foreach corner [T corners] {
    test char_resim_agrees_$corner [string map [list CORNER $corner] {
        set d [slurp [file join [Troot] build pterf_1 char_CORNER.dict]]
        set r [slurp [file join [Troot] build pterf_1 resim_CORNER.dict]]
        assert {[dict get $r netlist md5] eq [dict get $d netlist md5]} "resim and char made on different netlists"
        set tabs [lindex [dict get $d arcs] 1]
        set n 0
        foreach p [dict get $r points] {
            # clock-to-Q points only (setup/hold and capacitance points are
            # compared with the Liberty by check-arc, tests/t_resim.tcl)
            if {![dict exists $p load]} continue
            set si [lsearch -real [dict get $d index_slew] [dict get $p slew]]
            set li [lsearch -real [dict get $d index_load] [dict get $p load]]
            assert {$si >= 0 && $li >= 0} "point off the index: $p"
            set t [lindex [dict get $tabs [dict get $p table]] $si $li]
            set v [dict get $p value]
            set lim [greatest [list [expr {[T limit arc_rel]*abs($t)}] [T limit arc_abs]]]
            assert {abs($v - $t) <= $lim} "[dict get $p table] at $si $li: resim $v, table $t"
            incr n
        }
        assert {$n >= 4} "only $n points"
    }]
}
test char_resim_missing_netlist {
    set d [scratch char_resim_missing]
    must_fail char.tcl pterf_1 tt -resim -netlist [file join $d nothere.spice]
}
