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
# --- the supply sweep's report (sweep_claims; issue 30) -----------------
# The paper's claim "minimum supply no worse than conventional" recomputed
# from the rows of one run of the sweep: each energy-recovering flop against
# each conventional one (vmin_sides: pterf_1 against dffpg_1 and dffdk_1, as
# the comparison report pairs them), or a line saying the pair was not
# compared and why.  sw_claim_line finds the one line of a pair and checks
# it: WANT {A B VERDICT} (the figures and the verdict's words written in the
# test) or {not WHY} (no figure and no verdict, WHY in its reason).
proc sw_flops {} { return [lmap c [cells] { if {[cell_get $c kind] ne "flop"} continue; set c }] }
proc sw_claim_line {lines c q want} {
    set mine [lsearch -all -inline -regexp $lines "minimum supply no worse than conventional: $c (\\S+ V )?against $q\\M"]
    if {[llength $mine] != 1} { error "[llength $mine] lines of the pair $c, $q in:\n[join $lines \n]" }
    set l [lindex $mine 0]
    if {[lindex $want 0] eq "not"} {
        if {![string match "*: $c against $q: not compared, *[lindex $want 1]*" $l]} { error "want not compared ([lindex $want 1]): $l" }
        # past the claim's name, no figure against the other and no verdict
        set rest [string range $l [expr {[string first "conventional: $c against" $l] + 13}] end]
        if {[regexp { V against |no worse|worse by|equal on} $rest]} { error "a comparison stated for a pair not compared: $l" }
    } else {
        lassign $want a b v
        if {![string match "*: $c $a V against $q $b V (*): $v" $l]} { error "want $c $a V against $q $b V: $v, got: $l" }
    }
    return $l
}
# the rows of one flop written in the test: every frequency captures at the
# supplies of the grid from LEAST up ("" never), but not at those of FAILS;
# in ascending or descending supply order
proc sw_rows {least {order asc} {fails {}}} {
    lassign [sweep_grid] corner vs fs dv
    set r {}
    foreach v [expr {$order eq "asc" ? $vs : [lreverse $vs]}] {
        foreach f $fs {
            set cap [expr {$least ne "" && $v >= $least - 1e-9 && $v ni $fails}]
            lappend r [expr {$cap ? [sweep_row $v $f {0 1 0} 1.5e-7 1.25e-7] : [sweep_row $v $f {0 0 0} "" ""]}]
        }
    }
    return $r
}
proc sw_claims {rows {errs {}}} {
    lassign [sweep_grid] corner vs fs dv
    return [sweep_claims $rows $errs $corner $vs $fs $dv]
}
test sim_sweep_claim_sides {
    # the pairs the sweep compares are the comparison report's (flow/compare.tcl)
    lassign [vmin_sides [sw_flops]] erf conv
    assert {"pterf_1" in $erf && "dffpg_1" in $conv && "dffdk_1" in $conv} "energy-recovering $erf, conventional $conv"
    assert {[vmin_sides_gap [sw_flops]] eq ""}
    assert {[string match "*no conventional flop*" [vmin_sides_gap {pterf_1}]]}
    assert {[string match "*no energy-recovering flop*" [vmin_sides_gap {dffpg_1 dffdk_1}]]}
}
# pterf_1's least supply below, equal to and above dffpg_1's (and dffdk_1's),
# with the rows in both supply orders: each gives its verdict, so a least
# taken as the greatest, or the two figures swapped, fails
test sim_sweep_claim_below_equal_above {
    set dv [lindex [T supply sweep] 2]
    assert {[T supply sweep] eq {0.4 0.9 0.1}} "the cases below are for the template's 0.4 to 0.9 V in 0.1 V steps"
    foreach order {asc desc} {
        foreach {p g k vg vk} {
            0.5 0.6 0.8 {no worse by -0.1 V} {no worse by -0.3 V}
            0.7 0.5 0.4 {worse by +0.2 V} {worse by +0.3 V}
            0.6 0.6 0.6 {equal on the 0.1 V steps: not decided at that step} {equal on the 0.1 V steps: not decided at that step}
            0.4 0.4 0.9 {equal on the 0.1 V steps: not decided at that step} {no worse by -0.5 V}
            0.9 0.8 0.9 {worse by +0.1 V} {equal on the 0.1 V steps: not decided at that step}
        } {
            set rows [dict create pterf_1 [sw_rows $p $order] dffpg_1 [sw_rows $g $order] dffdk_1 [sw_rows $k [expr {$order eq "asc" ? "desc" : "asc"}]]]
            set l [sw_claims $rows]
            sw_claim_line $l pterf_1 dffpg_1 [list $p $g $vg]
            sw_claim_line $l pterf_1 dffdk_1 [list $p $k $vk]
            assert {![llength [lsearch -all -regexp $l {not compared, }]]} "a pair not compared: $l"
        }
    }
}
# the head line says what was swept and compared: the flops of the run, the
# corner (the others not swept), the frequencies and the supply step
test sim_sweep_claim_says_what_it_compared {
    lassign [sweep_grid] corner vs fs dv
    set l [sw_claims [dict create pterf_1 [sw_rows 0.5] dffpg_1 [sw_rows 0.6]]]
    set h [lindex $l 0]
    assert {[string match "*recomputed from the rows of this run of the sweep, not gated: swept in this run pterf_1, dffpg_1;*" $h]} $h
    assert {$corner eq [lindex [T corners] 0] && [string match "*at $corner only ([join [lrange [T corners] 1 end] {, }] not swept)*" $h]} $h
    assert {[string match "*both [vmin_mhz [T pclk f_nominal]] and [vmin_mhz [T pclk f_min]] captured*" $h]} $h
    assert {[string match "*[lindex $vs 0] to [lindex $vs end] V in [format %g $dv] V steps*known to one step*" $h]} $h
    set ref [dict get [T reference row] cell]
    assert {[llength [lsearch -all -glob $l "*not compared here: the kit's flop $ref*"]] == 1} $l
}
# a flop not swept in the run, a flop that captures at no supply, a flop
# whose sweep stopped, and garbled rows: the pair is not compared (no
# figure, no verdict), the other pair still is
test sim_sweep_claim_not_compared {
    set ok [sw_rows 0.5]
    set cases [list \
        missing [dict create pterf_1 $ok dffdk_1 [sw_rows 0.6]] {} dffpg_1 {dffpg_1 was not swept in this run} \
        never   [dict create pterf_1 $ok dffpg_1 [sw_rows ""] dffdk_1 [sw_rows 0.6]] {} dffpg_1 {dffpg_1 captured at both frequencies at no supply of the sweep} \
        stopped [dict create pterf_1 $ok dffdk_1 [sw_rows 0.6]] {dffpg_1 {ngspice stopped}} dffpg_1 {dffpg_1's sweep did not run to the end (ngspice stopped)}]
    foreach {name rows errs who why} $cases {
        set l [sw_claims $rows $errs]
        sw_claim_line $l pterf_1 $who [list not $why]
        sw_claim_line $l pterf_1 dffdk_1 {0.5 0.6 {no worse by -0.1 V}}
    }
    # pterf_1 itself not swept: neither pair compared
    set l [sw_claims [dict create dffpg_1 $ok dffdk_1 $ok]]
    foreach q {dffpg_1 dffdk_1} { sw_claim_line $l pterf_1 $q {not {pterf_1 was not swept in this run}} }
    assert {[string match "*swept in this run dffpg_1, dffdk_1;*" [lindex $l 0]]} [lindex $l 0]
    # nothing swept at all
    set l [sw_claims {} [dict create pterf_1 boom]]
    assert {[string match "*swept in this run none; stopped before its rows: pterf_1;*" [lindex $l 0]]} [lindex $l 0]
    foreach q {dffpg_1 dffdk_1} { sw_claim_line $l pterf_1 $q {not {pterf_1's sweep did not run to the end (boom)}} }
    # a flop the template does not have is refused
    assert {[catch {sw_claims [dict create nokit_1 $ok]}]} "a flop not in the template was taken"
}
# garbled rows of dffpg_1, one damage at a time: not compared, naming why;
# that flop's own report fails (sweep ran: FAIL), pterf_1's passes
test sim_sweep_claim_garbled_rows {
    lassign [sweep_grid] corner vs fs dv
    set good [sw_rows 0.6]
    set f0 [lindex $fs 0]
    set i [lsearch -glob $good "0.7 *"]
    assert {$i >= 0}
    set yes [lindex $good $i]
    foreach {name rows said} [list \
        row_dropped    [lreplace $good $i $i]                                   {no row at 0.7 V} \
        row_twice      [linsert $good 0 $yes]                                   {two rows at 0.7 V} \
        supply_off     [lreplace $good $i $i [string map {0.7 0.75} $yes]]      {supply '0.75'} \
        supply_text    [lreplace $good $i $i [string map {0.7 0.7V} $yes]]      {supply '0.7V'} \
        freq_off       [lreplace $good $i $i [sweep_row 0.7 2e6 {0 1 0} 1e-7 1e-7]] {frequency '2e+06'} \
        captures_word  [lreplace $good $i $i [string map {yes maybe} $yes]]     {captures 'maybe'} \
        yes_no_ctq     [lreplace $good $i $i [sweep_row 0.7 $f0 {0 1 0} "" ""]]  {without its two clock-to-Q} \
        no_with_ctq    [lreplace $good $i $i [sweep_row 0.7 $f0 {0 0 0} 1e-7 1e-7]] {not captured, yet with clock-to-Q} \
        ctq_nan        [lreplace $good $i $i [sweep_row 0.7 $f0 {0 1 0} nan 1e-7]] {clock-to-Q 'nan'} \
        bits_short     [lreplace $good $i $i [string map {yes NO(01)} [sweep_row 0.7 $f0 {0 1 0} "" ""]]] {captures 'NO(01)'} \
        line_cut       [lreplace $good $i $i [string range $yes 0 8]]           {fields, not a row} \
        no_rows        {}                                                        {no row at 0.4 V}] {
        set l [sw_claims [dict create pterf_1 [sw_rows 0.5] dffpg_1 $rows dffdk_1 [sw_rows 0.6]]]
        sw_claim_line $l pterf_1 dffpg_1 [list not "dffpg_1's rows are garbled (*$said"]
        sw_claim_line $l pterf_1 dffdk_1 {0.5 0.6 {no worse by -0.1 V}}
        lassign [sweep_report dffpg_1 {head} $rows "" $l $vs $fs] ok rpt
        assert {!$ok && [string match "sweep ran: FAIL *" [lindex $rpt end]]} "$name: [lindex $rpt end]"
        assert {[llength [lsearch -all -glob $rpt "least supply that captured at every frequency above: not read, the rows are garbled (*$said*"]] == 1} "$name: $rpt"
        lassign [sweep_report pterf_1 {head} [sw_rows 0.5] "" $l $vs $fs] ok rpt
        assert {$ok && [string match "sweep ran: PASS *" [lindex $rpt end]]} "$name: [lindex $rpt end]"
    }
}
# a flop's own report: its least working supply read back from its rows
# (both orders), supplies above it that fail named, none when none works,
# and a sweep that stopped fails with no rows
test sim_sweep_report_least {
    lassign [sweep_grid] corner vs fs dv
    foreach order {asc desc} {
        lassign [sweep_report pterf_1 {h} [sw_rows 0.5 $order] "" {} $vs $fs] ok rpt
        assert {$ok && [lsearch -exact $rpt "least supply that captured at every frequency above: 0.5 V"] >= 0} $rpt
        lassign [sweep_report pterf_1 {h} [sw_rows 0.5 $order {0.7}] "" {} $vs $fs] ok rpt
        assert {$ok && [lsearch -exact $rpt "least supply that captured at every frequency above: 0.5 V; above it some frequency did not capture at 0.7 V"] >= 0} $rpt
        lassign [sweep_report pterf_1 {h} [sw_rows "" $order] "" {} $vs $fs] ok rpt
        assert {$ok && [lsearch -exact $rpt "least supply that captured at every frequency above: none"] >= 0} $rpt
    }
    # one frequency failing at a supply makes that supply fail
    set r [sw_rows 0.5]
    set i [lsearch -glob $r "0.5 *[format %g [lindex $fs end]] *"]
    assert {$i >= 0}
    lassign [sweep_report pterf_1 {h} [lreplace $r $i $i [sweep_row 0.5 [lindex $fs end] {0 0 0} "" ""]] "" {} $vs $fs] ok rpt
    assert {[lsearch -exact $rpt "least supply that captured at every frequency above: 0.6 V"] >= 0} $rpt
    lassign [sweep_report pterf_1 {} {} "ngspice stopped" {CLAIMS} $vs $fs] ok rpt
    assert {!$ok && [lindex $rpt 0] eq "error: ngspice stopped" && [string match "sweep ran: FAIL *" [lindex $rpt end]]} $rpt
}
# the check of these tests catches a report that states a comparison it
# did not make: the line the sweep printed before issue 30 (a constant),
# and a verdict printed for a flop that was not swept
test sim_sweep_claim_check_catches_false_lines {
    set old {{paper's claim (minimum supply no worse than conventional): not compared, no conventional flop in the library yet}}
    assert {[catch {sw_claim_line $old pterf_1 dffpg_1 {0.5 0.5 x}}]} "the constant line passed"
    set forged [list "  tt, minimum supply no worse than conventional: pterf_1 0.5 V against dffpg_1 0.5 V (D a quarter period before the clock): equal on the 0.1 V steps: not decided at that step"]
    assert {[catch {sw_claim_line $forged pterf_1 dffpg_1 {not {dffpg_1 was not swept in this run}}}]} "a comparison for a flop not swept passed"
    set forged [list "  tt, minimum supply no worse than conventional: pterf_1 against dffpg_1: not compared, dffpg_1 was not swept in this run; no worse by -0.1 V"]
    assert {[catch {sw_claim_line $forged pterf_1 dffpg_1 {not {dffpg_1 was not swept in this run}}}]} "a verdict in a not-compared line passed"
}
test sim_supply_sweep_runs {
    # pterf_1 alone on a copy holding pterf_1's build only: its rows, and
    # no comparison stated with a flop this run did not sweep
    set r [sim_tree sim_sweep]
    lassign [sim_in $r sweep pterf_1] rc out
    assert {$rc == 0 && [regexp {GATE sweep: PASS} $out]} [string range $out end-2000 end]
    assert {[regexp {least supply that captured at every frequency above: ([0-9.]+) V} $out -> v]} $out
    set rp [file join $r build pterf_1 sweep.rpt]
    assert {[file exists $rp]}
    set lines [split [slurp $rp] \n]
    assert {[lindex $lines 0] eq "sweep pterf_1 (tclsh flow/sim.tcl sweep pterf_1)"} [lindex $lines 0]
    assert {[string match "*swept in this run pterf_1;*" [lsearch -inline -glob $lines "paper's claim*"]]} $lines
    foreach q {dffpg_1 dffdk_1} { sw_claim_line $lines pterf_1 $q [list not "$q was not swept in this run"] }
    # the least line agrees with the rows printed above it
    lassign [sweep_grid] corner vs fs dv
    set rows [lsearch -all -inline -regexp $lines {^[0-9.]+\s+[0-9.e+]+\s+(yes|NO)}]
    assert {[llength $rows] == [llength $vs] * [llength $fs]} "[llength $rows] rows"
    assert {[lindex [sweep_least $rows $vs $fs] 0] eq $v} "least $v, the rows give [sweep_least $rows $vs $fs]"
    assert {[lindex $lines end-1] eq "sweep ran: PASS (every supply and frequency of the grid has one row, read back whole; a report of figures, not a limit)"} [lindex $lines end-1]
}
test sim_supply_sweep_missing_netlist {
    set r [sim_tree sim_sweep_missing]
    file delete [file join $r build pterf_1 pterf_1.pex_tt.spice]
    lassign [sim_in $r sweep pterf_1] rc out
    assert {$rc != 0 && [regexp {GATE sweep: FAIL} $out]} $out
    # its report says so (no older report stays behind) and compares nothing
    set lines [split [slurp [file join $r build pterf_1 sweep.rpt]] \n]
    assert {[string match "error: *missing netlist*" [lindex $lines 1]]} $lines
    foreach q {dffpg_1 dffdk_1} { sw_claim_line $lines pterf_1 $q {not {pterf_1's sweep did not run to the end}} }
}
test sim_supply_sweep_not_a_flop {
    set r [sim_tree sim_sweep_tap]
    lassign [sim_in $r sweep tap_1] rc out
    assert {$rc != 0 && [regexp {tap_1 is not a flop} $out] && [regexp {GATE sweep: FAIL} $out]} $out
}
