# Tests of the simulation gate flow/sim.tcl.  The runs work on copies (tech,
# flow and the build's pterf_1 netlists, char dicts and Verilog model) under
# build/tests/; the damaged copies come from tests/cases/sim_*.
set argv0 harness
source [file join [Troot] flow sim.tcl]

# copy what the sim gate reads into a scratch tree; returns its root
proc sim_tree {name} {
    set d [scratch $name]
    foreach sub {tech flow} { file copy [file join [Troot] $sub] [file join $d $sub] }
    file mkdir [file join $d build pterf_1]
    set src [file join [Troot] build pterf_1]
    foreach c [T corners] {
        foreach f [list pterf_1.pex_$c.spice char_$c.dict] {
            if {![file exists [file join $src $f]]} { error "build output missing: $src/$f (run the flow first)" }
            file copy [file join $src $f] [file join $d build pterf_1 $f]
        }
    }
    if {![file exists [file join $src pterf_1.v]]} { error "build output missing: $src/pterf_1.v" }
    file copy [file join $src pterf_1.v] [file join $d build pterf_1 pterf_1.v]
    return $d
}
proc sim_in {root args} {
    lassign [gate_run_in $root sim.tcl {*}$args] rc out
    return [list $rc $out]
}
# run a flow script of a copy (the harness's gate_run takes a whole path)
proc gate_run_in {root script args} {
    return [gate_run [file join $root flow $script] {*}$args]
}
proc sim_must_fail {root args} {
    return [must_fail_as sim [file join $root flow sim.tcl] {*}$args]
}
# record a (damaged) netlist's md5 in the copy's dict, as a char run on it would
proc restamp {root corner} {
    restamp_dict [file join $root build pterf_1 char_$corner.dict] [file join $root build pterf_1 pterf_1.pex_$corner.spice]
}
proc damage {root corner script} {
    exec tclsh [file join [Troot] tests cases $script] [file join $root build pterf_1 pterf_1.pex_$corner.spice]
    restamp $root $corner
}

# --- whole runs ---------------------------------------------------------
test sim_pass_pterf_1 {
    set r [sim_tree sim_pass]
    lassign [sim_in $r pterf_1] rc out
    assert {$rc == 0} [string range $out end-3000 end]
    assert {[regexp {GATE sim: PASS} $out]}
    foreach c [T corners] {
        assert {[file exists [file join $r build pterf_1 sim_$c.rpt]]} "no sim_$c.rpt"
        assert {[string match "*corner $c: PASS*" $out]}
    }
}
# one corner's extracted netlist damaged, the other intact: the gate
# fails, the intact corner passes, the damaged one fails on the compare
foreach {name broken script} {sim_q_stuck_ss_only ss sim_q_stuck.tcl sim_d_cut_tt_only tt sim_cut_d.tcl} {
    test $name [list apply {{name broken script} {
        set r [sim_tree $name]
        damage $r $broken $script
        set out [sim_must_fail $r pterf_1]
        foreach c [T corners] {
            set want [expr {$c eq $broken ? "FAIL" : "PASS"}]
            assert {[string match "*corner $c: $want*" $out]} $out
        }
        assert {[string match "*DIFFERENT*" $out]} "failed for another reason: $out"
    }} $name $broken $script]
}
test sim_model_mismatch {
    # a Verilog model whose Q is inverted: ngspice and Icarus differ
    set r [sim_tree sim_model]
    set out [sim_must_fail $r pterf_1 -model [file join [Troot] tests cases sim_model_inverted.v]]
    assert {[string match "*DIFFERENT*" $out]} $out
}
test sim_setup_far_past {
    # the tt dict's setup at the nominal slew moved to the failing end of
    # the char bracket (D at the falling PCLK crossing): tt fails
    set r [sim_tree sim_setup_past]
    set dp [file join $r build pterf_1 char_tt.dict]
    set d [slurp $dp]
    set f [T pclk f_nominal]
    set si [lsearch -real [lmap x [dict get $d index_slew] {format %.4g $x}] [format %.4g [sp_sine_slew $f]]]
    assert {$si >= 0}
    set past [expr {[lindex [T char setup_bracket] 0] / $f}]
    foreach e {rise fall} {
        set t [dict get $d setup $e]
        set row [lindex $t $si]
        lset row 0 $past
        lset t $si $row
        dict set d setup $e $t
    }
    spit_dict $dp $d
    set out [sim_must_fail $r pterf_1]
    assert {[string match "*corner tt: FAIL*" $out]} $out
    assert {[string match "*corner ss: PASS*" $out]} $out
}

# --- missing or garbled inputs (fail before or without ngspice) --------------
# one input of the copy removed: the gate fails and names it
foreach {name file said} {
    sim_missing_netlist pterf_1.pex_ss.spice {missing netlist}
    sim_missing_dict    char_tt.dict         {missing characterization}
    sim_missing_model   pterf_1.v            {missing Verilog model}
} {
    test $name [list apply {{name file said} {
        set r [sim_tree $name]
        file delete [file join $r build pterf_1 $file]
        set out [sim_must_fail $r pterf_1]
        assert {[string match "*$said*" $out]} $out
    }} $name $file $said]
}
test sim_truncated_netlist {
    set r [sim_tree sim_trunc_nl]
    set p [file join $r build pterf_1 pterf_1.pex_tt.spice]
    set txt [slurp $p]
    spit $p [string range $txt 0 [expr {[string length $txt]/2}]]
    restamp $r tt
    sim_must_fail $r pterf_1
}
test sim_garbled_dict {
    set r [sim_tree sim_garbled_dict]
    # an unbalanced brace: not a Tcl dict
    spit [file join $r build pterf_1 char_ss.dict] "cell pterf_1 setup \{rise"
    sim_must_fail $r pterf_1
}
test sim_stale_dict {
    # the dict was made on another netlist
    set r [sim_tree sim_stale]
    set p [file join $r build pterf_1 pterf_1.pex_tt.spice]
    spit $p "[slurp $p]* one more line\n"
    set out [sim_must_fail $r pterf_1]
    assert {[string match "*not this one*" $out]} $out
}
test sim_ngspice_killed_ss {
    # ngspice killed on the ss session only: ss fails, tt still passes
    set r [sim_tree sim_killed]
    set bin [tool_stub $r ngspice "*sim_ss*" kill]
    set out [with_path "$bin:$::env(PATH)" { sim_must_fail $r pterf_1 }]
    assert {[string match "*corner tt: PASS*" $out]} $out
    assert {[string match "*corner ss: FAIL*" $out]} $out
}
test sim_ngspice_silent_tt {
    # ngspice exits 0 writing nothing on the tt session: tt fails
    set r [sim_tree sim_silent]
    set bin [tool_stub $r ngspice "*sim_tt*" noreport]
    set out [with_path "$bin:$::env(PATH)" { sim_must_fail $r pterf_1 }]
    assert {[string match "*corner tt: FAIL*" $out]} $out
}
test sim_no_args {
    lassign [gate_run sim.tcl] rc out
    assert {$rc != 0 && [regexp {GATE sim: FAIL} $out]} $out
}

# --- procs on inputs written in the test ---------------------------------------------
test sim_q_bit_limits {
    # vdd 0.5, settle 0.1 of it: just inside and just past each rail limit
    set fr [T char settle_frac]
    set hi [expr {(1-$fr)*0.5}]; set lo [expr {$fr*0.5}]
    assert {[q_bit [expr {$hi+1e-4}] 0.5] eq "1"}
    assert {[q_bit [expr {$hi-1e-4}] 0.5] eq "X"}
    assert {[q_bit [expr {$lo-1e-4}] 0.5] eq "0"}
    assert {[q_bit [expr {$lo+1e-4}] 0.5] eq "X"}
}
test sim_highest_capture_both_orders {
    assert {[highest_capture {{1e6 1} {2e6 1}}] == 2e6}
    assert {[highest_capture {{2e6 1} {1e6 1}}] == 2e6}
    assert {[highest_capture {{1e6 1} {2e6 0}}] == 1e6}
    assert {[highest_capture {{2e6 0} {1e6 1}}] == 1e6}
    assert {[highest_capture {{2e6 0} {1e6 0}}] eq ""}
}
test sim_both_edges {
    assert {[both_edges {0 1 0}]}
    assert {![both_edges {0 1 1}]}
    assert {![both_edges {1 0 0}]}
    assert {![both_edges {0 X 1 X 0}]}
    assert {![both_edges {0 0 0}]}
}
test sim_bit_edges {
    assert {[bit_edges {0 1 1 0 0 1}] eq {{1 rise} {3 fall} {5 rise}}}
    assert {[bit_edges {1 1}] eq {}}
}
test sim_bits_cover_transitions {
    # the template's sequence: >= 8 bits with 0->1, 1->0, 0->0, 1->1
    set b [T sim bits]
    assert {[llength $b] >= 8}
    foreach need {{0 1} {1 0} {0 0} {1 1}} {
        set has 0
        for {set k 1} {$k < [llength $b]} {incr k} {
            if {[list [lindex $b $k-1] [lindex $b $k]] eq $need} { set has 1 }
        }
        assert {$has} "no [join $need ->]"
    }
}
test sim_dict_at_interpolation {
    set d [dict create index_slew {1 2 4}]
    set tab {{10 0} {20 0} {40 0}}
    assert {abs([dict_at $d $tab 3] - 30) < 1e-12}
    assert {[dict_at $d $tab 1] == 10}
}
test sim_in_frange_limits {
    # just inside and just past each end of the gated frequency range
    set lo [T pclk f_min]; set hi [T pclk f_max]
    assert {[in_frange $lo] && [in_frange $hi]}
    assert {[in_frange [expr {$lo*1.001}]] && [in_frange [expr {$hi*0.999}]]}
    assert {![in_frange [expr {$lo*0.999}]]}
    assert {![in_frange [expr {$hi*1.001}]]}
}
test sim_least_working_both_orders {
    assert {[least_working {{0.4 1} {0.5 1}}] == 0.4}
    assert {[least_working {{0.5 1} {0.4 1}}] == 0.4}
    assert {[least_working {{0.4 0} {0.5 1}}] == 0.5}
    assert {[least_working {{0.5 1} {0.4 0}}] == 0.5}
    assert {[least_working {{0.5 0} {0.4 0}}] eq ""}
}
test sim_one_corner {
    # the Makefile's form: one corner per call, its report only
    set r [sim_tree sim_one_corner]
    file delete [file join $r build pterf_1 pterf_1.pex_ss.spice]
    lassign [sim_in $r pterf_1 tt] rc out
    assert {$rc == 0 && [regexp {GATE sim: PASS} $out]} [string range $out end-2000 end]
    assert {![string match "*== ss*" $out]} "ran ss too"
    assert {[file exists [file join $r build pterf_1 sim_tt.rpt]]}
    lassign [sim_in $r pterf_1 ss] rc out
    assert {$rc != 0 && [regexp {GATE sim: FAIL} $out]} "ss without its netlist passed"
}
test sim_unknown_corner {
    set r [sim_tree sim_bad_corner]
    set out [sim_must_fail $r pterf_1 nocorner]
}
test sim_supply_sweep_runs {
    set r [sim_tree sim_sweep]
    lassign [sim_in $r sweep pterf_1] rc out
    assert {$rc == 0 && [regexp {GATE sweep: PASS} $out]} [string range $out end-2000 end]
    assert {[regexp {least supply that captured at every frequency above: ([0-9.]+) V} $out -> v]} $out
    assert {[file exists [file join $r build pterf_1 sweep.rpt]]}
}
test sim_supply_sweep_missing_netlist {
    set r [sim_tree sim_sweep_missing]
    file delete [file join $r build pterf_1 pterf_1.pex_tt.spice]
    lassign [sim_in $r sweep pterf_1] rc out
    assert {$rc != 0 && [regexp {GATE sweep: FAIL} $out]} $out
}
