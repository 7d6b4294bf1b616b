# Tests of the minimum working supply, tclsh flow/sim.tcl vmin CELL ?CORNER?
# (build/CELL/vmin_CORNER.rpt).  The two searches (D at the datasheet setup,
# D at the PCLK trough) run once, in make; here the report is read and both
# figures printed, the grid, the search's reduction, the D times of the
# trough placement and the report's parser are checked on inputs written in the test,
# and the failing cases run on
# copies (tech, flow and the build's pterf_1 netlist, char dict and Verilog
# model of the first corner) under build/tests/, failing before ngspice, with
# a stand-in ngspice (tool_stub), or after a few runs.  The re-simulation
# (tclsh flow/sim.tcl vmin-check) runs once in make too; here its report is
# read, and copies of the vmin report with a figure moved one grid step down
# or up, missing or garbled, and a killed ngspice must fail.
set argv0 harness
source [file join [Troot] flow sim.tcl]

proc vmin_corner0 {} { return [lindex [T corners] 0] }
proc vmin_flops {} { return [lmap c [cells] { if {[cell_get $c kind] ne "flop"} continue; set c }] }
proc vmin_freqs {} { return [lsort -real -unique [list [T pclk f_min] [T pclk f_nominal]]] }

# copy what the vmin step reads into a scratch tree; returns its root
proc vmin_tree {name} {
    set d [scratch_tree $name]
    set c [vmin_corner0]
    set src [file join [Troot] build pterf_1]
    file mkdir [file join $d build pterf_1]
    foreach f [list pterf_1.pex_$c.spice char_$c.dict pterf_1.v] {
        if {![file exists [file join $src $f]]} { error "build output missing: $src/$f (run the flow first)" }
        file copy [file join $src $f] [file join $d build pterf_1 $f]
    }
    return $d
}
# the step on a copy must fail with GATE vmin: FAIL, and its report must say so
proc vmin_must_fail {root args} {
    set out [must_fail_as vmin [file join $root flow sim.tcl] vmin {*}$args]
    set rp [file join $root build pterf_1 vmin_[vmin_corner0].rpt]
    if {![file exists $rp]} { error "no report $rp written:\n$out" }
    set lines [lsearch -all -inline -not -exact [split [slurp $rp] \n] ""]
    if {[lindex $lines end] ne "GATE vmin: FAIL"} { error "$rp does not end with GATE vmin: FAIL" }
    return $out
}
# record a (damaged) netlist's md5 in the copy's dict, as a char run on it would
proc vmin_restamp {root} {
    set c [vmin_corner0]
    restamp_dict [file join $root build pterf_1 char_$c.dict] [file join $root build pterf_1 pterf_1.pex_$c.spice]
}
# the figures of a vmin report's text: a dict holding md5 (the netlist's)
# and, for each D placement of vmin_placements, a dict f -> {least below}
# and both.  The setup search's lines carry no placement (as the report has
# printed them from the first), the others ", LABEL" after "supply"; either
# search may come first, and each line must appear once.
proc vmin_parse_figures {txt} {
    if {![regexp {netlist: \S+ \(md5 ([0-9a-f]+)\)} $txt -> md5]} { error "no netlist md5" }
    set out [dict create md5 $md5]
    foreach pl [vmin_placements] {
        set tag [expr {$pl eq "setup" ? "" : ", [vmin_label $pl]"}]
        foreach f [vmin_freqs] {
            set re "^\\s*least working supply$tag: (\\S+) V at [vmin_mhz $f] \\((\\S+) V run below it: fails\\)\\s*$"
            set n [regexp -all -line $re $txt]
            if {$n != 1} { error "[expr {$n ? "$n lines" : "no line"}] 'least working supply$tag: V at [vmin_mhz $f]'" }
            regexp -line $re $txt -> v below
            dict set out $pl $f [list $v $below]
        }
        set re "^\\s*least working supply at both frequencies$tag: (\\S+) V\\s*$"
        set n [regexp -all -line $re $txt]
        if {$n != 1} { error "[expr {$n ? "$n lines" : "no line"}] 'least working supply at both frequencies$tag: V'" }
        regexp -line $re $txt -> both
        dict set out $pl both $both
    }
    return $out
}
# the figures of the vmin report RP (vmin_parse_figures), which must end
# with GATE vmin: PASS
proc vmin_figures {rp} {
    if {![file exists $rp]} { error "no $rp (made by make: make vmin-CELL)" }
    set txt [slurp $rp]
    set lines [lsearch -all -inline -not -exact [split $txt \n] ""]
    if {[string trim [lindex $lines end]] ne "GATE vmin: PASS"} { error "$rp does not end with GATE vmin: PASS:\n$txt" }
    if {[catch {vmin_parse_figures $txt} fig]} { error "$rp: $fig" }
    return $fig
}

# --- the real run (made by make) -------------------------------------------
test vmin_report_pterf_1 {
    set c [vmin_corner0]
    set grid [vmin_grid [T vmin floor] [Tcorner $c vdd] [T vmin step]]
    foreach cell [vmin_flops] {
        set rp [file join [Troot] build $cell vmin_$c.rpt]
        set fig [vmin_figures $rp]
        set md5 [sp_md5 [sp_pex $cell $c]]
        assert {[dict get $fig md5] eq $md5} "$rp was made on a netlist with md5 [dict get $fig md5], the build's is $md5 (stale: make vmin-$cell)"
        foreach pl [vmin_placements] {
            set say {}
            set leasts {}
            foreach f [vmin_freqs] {
                lassign [dict get $fig $pl $f] v below
                set i [vmin_index $grid $v]
                assert {$i > 0} "[vmin_label $pl]: $v V at [vmin_mhz $f] is not a grid point above the lowest"
                assert {[same [lindex $grid $i-1] $below]} "[vmin_label $pl]: the run below $v V is $below V, not the grid point [lindex $grid $i-1] V"
                lappend leasts $v
                lappend say "$v V at [vmin_mhz $f]"
            }
            assert {[same [dict get $fig $pl both] [greatest $leasts]]} "[vmin_label $pl], both frequencies: [dict get $fig $pl both] V, the greater answer is [greatest $leasts] V"
            puts "vmin $cell $c ([vmin_label $pl]): [join $say {, }], [dict get $fig $pl both] V at both, from build/$cell/vmin_$c.rpt (tclsh flow/sim.tcl vmin $cell $c)"
        }
    }
}

# --- missing, garbled or stale inputs (fail before ngspice) ------------------
foreach {name file said} {
    vmin_missing_netlist pterf_1.pex_tt.spice {missing netlist}
    vmin_missing_dict    char_tt.dict         {missing characterization}
    vmin_missing_model   pterf_1.v            {missing Verilog model}
} {
    test $name [list apply {{name file said} {
        set r [vmin_tree $name]
        file delete [file join $r build pterf_1 $file]
        set out [vmin_must_fail $r pterf_1]
        assert {[string match "*$said*" $out]} $out
        assert {![file exists [file join $r build pterf_1 run_vmin_tt vmin_tt.sp]]} "ngspice was started"
    }} $name $file $said]
}
test vmin_garbled_dict {
    set r [vmin_tree vmin_garbled_dict]
    # an unbalanced brace: not a Tcl dict
    spit [file join $r build pterf_1 char_tt.dict] "cell pterf_1 setup \{rise"
    set out [vmin_must_fail $r pterf_1]
    assert {[string match "*not a Tcl dict*" $out]} $out
}
test vmin_stale_dict {
    # the dict was made on another netlist
    set r [vmin_tree vmin_stale]
    set p [file join $r build pterf_1 pterf_1.pex_tt.spice]
    spit $p "[slurp $p]* one more line\n"
    set out [vmin_must_fail $r pterf_1]
    assert {[string match "*not this one*" $out]} $out
}
test vmin_bad_arguments {
    # no cell, an unknown corner, a cell that is not a flop
    foreach a {{} {pterf_1 nocorner} {tap_1}} {
        lassign [gate_run sim.tcl vmin {*}$a] rc out
        assert {$rc != 0 && [regexp {GATE vmin: FAIL} $out]} "vmin $a: $out"
    }
}

# --- ngspice killed or silent (a stand-in, no simulation) --------------------
foreach {name mode} {vmin_ngspice_killed kill vmin_ngspice_silent noreport} {
    test $name [list apply {{name mode} {
        set r [vmin_tree $name]
        set bin [tool_stub $r ngspice "*vmin_*" $mode]
        set out [with_path "$bin:$::env(PATH)" { vmin_must_fail $r pterf_1 }]
        assert {[string match "*error: ngspice session *vmin_tt.sp, run 1: *" $out]} $out
        assert {![string match "*least working supply:*" $out]} "a figure from a $mode ngspice: $out"
    }} $name $mode]
}

# a copy (vmin_tree NAME) whose template puts the grid's floor at FLOOR V
proc vmin_floor_tree {name floor} {
    set r [vmin_tree $name]
    set tp [file join $r tech template.tcl]
    set n [regsub {(\n\s*dict set table vmin floor\s+)\S+} [slurp $tp] "\\1$floor" txt]
    if {$n != 1} { error "no vmin floor line in the template" }
    spit $tp $txt
    return $r
}
# --- short real runs on copies -----------------------------------------------
test vmin_unbracketed {
    # the floor of a template copy at the real answer with D at the datasheet
    # setup (from make's report): the lowest grid point passes in both
    # searches, neither least is bracketed
    set fig [vmin_figures [file join [Troot] build pterf_1 vmin_[vmin_corner0].rpt]]
    set both [dict get $fig setup both]
    set vdd [Tcorner [vmin_corner0] vdd]
    if {$both >= $vdd - 1e-9} { error "the real answer $both V is the corner's VDD: no floor below VDD at or above it" }
    set r [vmin_floor_tree vmin_unbracketed $both]
    set out [vmin_must_fail $r pterf_1]
    foreach f [vmin_freqs] {
        assert {[string match "*least working supply at [vmin_mhz $f]: undecided, the lowest grid point $both V passes*" $out]} $out
        assert {[string match "*least working supply, [vmin_label trough], at [vmin_mhz $f]: undecided, the lowest grid point $both V passes*" $out]} $out
    }
}
test vmin_trough_unbracketed {
    # the floor of a template copy at the real answer with D at the PCLK
    # trough: the setup search is decided, the trough search is not, and
    # the step fails (its verdict needs both)
    set fig [vmin_figures [file join [Troot] build pterf_1 vmin_[vmin_corner0].rpt]]
    set both [dict get $fig trough both]
    if {$both >= [dict get $fig setup both] - 1e-9} { error "the trough answer $both V is not below the setup answer [dict get $fig setup both] V: no floor that brackets one search and not the other" }
    set r [vmin_floor_tree vmin_trough_unbracketed $both]
    set out [vmin_must_fail $r pterf_1]
    foreach f [vmin_freqs] {
        lassign [dict get $fig setup $f] v below
        assert {[string match "*least working supply: $v V at [vmin_mhz $f] ($below V run below it: fails)*" $out]} $out
        assert {[string match "*least working supply, [vmin_label trough], at [vmin_mhz $f]: undecided, *" $out]} $out
    }
    assert {[string match "*least working supply at both frequencies: [dict get $fig setup both] V*" $out]} $out
    assert {[string match "*least working supply at both frequencies, [vmin_label trough]: undecided*" $out]} $out
}
test vmin_corner_supply_fails {
    # Q cut to VGND in a copy of the netlist (tests/cases/sim_q_stuck.tcl):
    # the corner's own supply does not capture
    set r [vmin_tree vmin_q_stuck]
    exec tclsh [file join [Troot] tests cases sim_q_stuck.tcl] [file join $r build pterf_1 pterf_1.pex_tt.spice]
    vmin_restamp $r
    set out [vmin_must_fail $r pterf_1]
    set vdd [Tcorner [vmin_corner0] vdd]
    foreach f [vmin_freqs] {
        assert {[string match "*least working supply at [vmin_mhz $f]: undecided, the corner's supply $vdd V does not capture*" $out]} $out
        assert {[string match "*least working supply, [vmin_label trough], at [vmin_mhz $f]: undecided, the corner's supply $vdd V does not capture*" $out]} $out
    }
}

# --- the grid and the search on inputs written in the test -------------------------------
test vmin_grid_by_count {
    # the template's grid: from the first corner's VDD down by T vmin step to
    # the last point at or above T vmin floor
    set vdd [Tcorner [vmin_corner0] vdd]; set fl [T vmin floor]; set st [T vmin step]
    set g [vmin_grid $fl $vdd $st]
    assert {[same [lindex $g end] $vdd]} "top [lindex $g end]"
    assert {[lindex $g 0] >= $fl - 1e-9 && [lindex $g 0] - $st < $fl - 1e-9} "bottom [lindex $g 0]"
    for {set i 1} {$i < [llength $g]} {incr i} {
        assert {abs([lindex $g $i] - [lindex $g $i-1] - $st) < 1e-9} "step at $i"
    }
    # at its ends: a floor on the grid, just off it, one step and no step below VDD
    set g [vmin_grid 0.2 0.5 0.01]
    assert {[llength $g] == 31 && [lindex $g 0] == 0.2 && [lindex $g end] == 0.5} $g
    set g [vmin_grid 0.205 0.5 0.01]
    assert {[llength $g] == 30 && [lindex $g 0] == 0.21} $g
    set g [vmin_grid 0.19999999 0.5 0.01]
    assert {[llength $g] == 31 && [lindex $g 0] == 0.2} $g
    assert {[vmin_grid 0.49 0.5 0.01] eq {0.49 0.5}}
    foreach bad {{0.5 0.5 0.01} {0.495 0.5 0.01} {0.6 0.5 0.01} {0.2 0.5 0} {0.2 0.5 -0.01} {x 0.5 0.01}} {
        assert {[catch {vmin_grid {*}$bad}]} "vmin_grid $bad gave a grid"
    }
}
test vmin_answer_both_orders {
    set g [vmin_grid 0.2 0.5 0.01]
    set runs {{0.5 1} {0.2 0} {0.35 0} {0.43 1} {0.39 0} {0.41 1} {0.40 0}}
    foreach r [list $runs [lreverse $runs]] {
        set a [vmin_answer $g $r]
        assert {[dict get $a why] eq "" && [same [dict get $a least] 0.41] && [same [dict get $a below] 0.4]} $a
    }
    # the bracket open: 0.41 passes, 0.40 not run
    set runs {{0.5 1} {0.2 0} {0.39 0} {0.41 1}}
    foreach r [list $runs [lreverse $runs]] {
        set a [vmin_answer $g $r]
        assert {[dict get $a least] eq "" && [string match "*bracket is open*" [dict get $a why]]} $a
    }
    # the corner's supply fails; not run; the lowest point passes
    foreach {r want} {
        {{0.5 0}}               "*corner's supply 0.5 V does not capture*"
        {{0.2 0} {0.35 1}}      "*corner's supply 0.5 V was not run*"
        {{0.5 1} {0.2 1}}       "*lowest grid point 0.2 V passes*"
        {{0.2 1} {0.5 1}}       "*lowest grid point 0.2 V passes*"
        {{0.5 1} {0.45 0} {0.2 0} {0.4 1} {0.39 0}} "*not monotonic*"
        {{0.5 1} {0.2 0} {0.305 1}} "*not on the grid*"
    } {
        set a [vmin_answer $g $r]
        assert {[dict get $a least] eq "" && [string match $want [dict get $a why]]} "$r: $a"
    }
}
test vmin_search_every_answer {
    # a stand-in flop stated in the test (a run that captures from TH up), for every TH of the
    # template's grid: the template's count of steps finds each one, with the
    # point below run and failing, in at most 2 + bisect_steps runs
    set g [vmin_grid [T vmin floor] [Tcorner [vmin_corner0] vdd] [T vmin step]]
    set steps [T vmin bisect_steps]
    set run {apply {{th v} { expr {$v >= $th - 1e-9} }}}
    for {set i 1} {$i < [llength $g]} {incr i} {
        set th [lindex $g $i]
        set runs [vmin_search $g $steps [list {*}$run $th]]
        assert {[llength $runs] <= 2 + $steps} "$th: [llength $runs] runs"
        assert {[lindex $runs 0 0] == [lindex $g end]} "$th: the corner's supply was not run first"
        set a [vmin_answer $g $runs]
        assert {[same [dict get $a least] $th] && [same [dict get $a below] [lindex $g $i-1]]} "$th: $a ($runs)"
    }
    # the lowest point passes: unbracketed after two runs; the corner fails: one run
    set runs [vmin_search $g $steps [list {*}$run [lindex $g 0]]]
    assert {[llength $runs] == 2 && [string match "*not bracketed*" [dict get [vmin_answer $g $runs] why]]} $runs
    set runs [vmin_search $g $steps [list {*}$run 9]]
    assert {[llength $runs] == 1 && [string match "*does not capture*" [dict get [vmin_answer $g $runs] why]]} $runs
    # a step fewer leaves some bracket open when the grid needs them all
    if {(1 << ($steps - 1)) < [llength $g] - 1} {
        set open 0
        for {set i 1} {$i < [llength $g]} {incr i} {
            set a [vmin_answer $g [vmin_search $g [expr {$steps - 1}] [list {*}$run [lindex $g $i]]]]
            if {[string match "*bracket is open*" [dict get $a why]]} { incr open }
        }
        assert {$open > 0} "every answer found with [expr {$steps - 1}] steps"
    }
    # a run that gives neither 0 nor 1 is an error
    assert {[catch {vmin_search $g $steps {apply {{v} { return X }}}}]}
}

# --- the trough placement, the both-frequency reducer and the report's parser
test vmin_lead_times_trough {
    # D T char d_lead periods before each crossing of the first corner; the
    # change times are crossing k less the lead, and the first bit's is 0
    set c [vmin_corner0]
    set n [llength [T sim bits]]
    foreach f [vmin_freqs] {
        set T [expr {1.0/$f}]
        set lead [expr {[T char d_lead]*$T}]
        # a setup and a hold each a tenth of the period: clear of the lead
        set dch [vmin_lead_times $c $f $lead [expr {0.1*$T}] [expr {0.1*$T}] $n]
        assert {[llength $dch] == $n && [lindex $dch 0] == 0} $dch
        for {set k 1} {$k < $n} {incr k} {
            assert {[same [lindex $dch $k] [expr {[sp_ref $c $f $k] - $lead}]]} "bit $k: [lindex $dch $k]"
        }
        # inside the setup window (a setup longer than the lead) and inside
        # the hold window (a hold reaching past the lead from the crossing before)
        set bad [catch {vmin_lead_times $c $f $lead [expr {$lead + 0.01*$T}] 0 $n} e]
        assert {$bad && [string match "*inside the setup*" $e]} $e
        set bad [catch {vmin_lead_times $c $f $lead 0 [expr {$T - $lead + 0.01*$T}] $n} e]
        assert {$bad && [string match "*hold*window*" $e]} $e
    }
}
test vmin_both_both_orders {
    # the greater of the answers' least supplies, whatever the order of the
    # frequencies; undecided when any answer is
    set a1 [dict create least 0.34 below 0.33 why ""]
    set a5 [dict create least 0.42 below 0.41 why ""]
    set au [dict create least "" below "" why "the lowest grid point 0.2 V passes"]
    foreach {ans want} [list \
        [dict create 1e6 $a1 5e6 $a5] 0.42  [dict create 5e6 $a5 1e6 $a1] 0.42 \
        [dict create 1e6 $a1 5e6 $au] ""    [dict create 5e6 $au 1e6 $a1] "" \
        [dict create] ""] {
        assert {[same [vmin_both $ans] $want]} "$ans: [vmin_both $ans], not '$want'"
    }
}
# --- the paper's minimum-supply claim (vmin_claim, shared by the comparison
# report and the supply sweep; issue 30) ---------------------------------------
# one pair's verdict from its two figures, written in the test, in both
# orders: below is no worse, above is worse, and figures within half a step
# are equal, deciding nothing at that step; just past half a step on each
# side the verdict is decided
test vmin_claim_verdicts_both_orders {
    set how [vmin_claim_how]
    foreach {a b step want} {
        0.42 0.43 0.01 {no worse by -0.01 V}
        0.43 0.42 0.01 {worse by +0.01 V}
        0.42 0.42 0.01 {equal on the 0.01 V steps: not decided at that step}
        0.5 0.6 0.1 {no worse by -0.1 V}
        0.6 0.5 0.1 {worse by +0.1 V}
        0.5 0.5 0.1 {equal on the 0.1 V steps: not decided at that step}
        0.5 0.549 0.1 {equal on the 0.1 V steps: not decided at that step}
        0.549 0.5 0.1 {equal on the 0.1 V steps: not decided at that step}
        0.5 0.551 0.1 {no worse by -0.051 V}
        0.551 0.5 0.1 {worse by +0.051 V}
    } {
        set l [vmin_claim pterf_1 $a dffpg_1 $b $how $step]
        assert {$l eq "minimum supply no worse than conventional: pterf_1 $a V against dffpg_1 $b V ($how): $want"} "$a against $b, step $step: $l"
    }
    foreach bad {{x 0.5 0.1} {0.5 {} 0.1} {0.5 0.5 nan0}} {
        assert {[catch {vmin_claim pterf_1 {*}[lrange $bad 0 1] [vmin_claim_how] [lindex $bad 2]}]} "$bad gave a line"
    }
    set l [vmin_claim_not pterf_1 dffpg_1 "dffpg_1 was not swept in this run"]
    assert {$l eq "minimum supply no worse than conventional: pterf_1 against dffpg_1: not compared, dffpg_1 was not swept in this run"} $l
}
# the vmin report's note on where its figures are compared names the flops
# the comparison report holds them against (vmin_sides), and at another
# corner than the first says the comparison does not read them
test vmin_compared_where_names_the_pairs {
    set c0 [vmin_corner0]
    set l [vmin_compared_where pterf_1 $c0]
    assert {[string match "not compared with another flop in this report, which runs pterf_1 alone; *holds it against the same figure of dffdk_1, dffpg_1" $l]} $l
    set l [vmin_compared_where dffpg_1 $c0]
    assert {[string match "*holds it against the same figure of pterf_1" $l]} $l
    foreach k [lrange [T corners] 1 end] {
        set l [vmin_compared_where pterf_1 $k]
        assert {[string match "*reads the $c0 vmin reports only, not this $k one" $l] && ![string match "*holds it*" $l]} $l
    }
    # each built flop's report holds that note and no verdict of its own
    foreach cell [vmin_flops] {
        set rp [file join [Troot] build $cell vmin_$c0.rpt]
        set cl [lsearch -all -inline -glob [split [slurp $rp] \n] "*paper's claim*"]
        assert {[llength $cl] == 1 && [string match "*; [vmin_compared_where $cell $c0]" [lindex $cl 0]]} "$rp: $cl"
        assert {![regexp {no worse by|worse by|equal on} [lindex $cl 0]]} "$rp states a comparison: $cl"
    }
}
test vmin_parse_both_orders {
    # a report written in the test, with the setup search first and with the trough
    # search first: the same figures; a report lacking one search's line or
    # holding it twice does not parse
    set fs [vmin_freqs]
    set lab [vmin_label trough]
    set head "vmin pterf_1 tt\nnetlist: /x/pterf_1.pex_tt.spice (md5 0123abcd); models tt\n"
    set su ""; set tr ""
    set want [dict create md5 0123abcd]
    set i 0
    foreach f $fs {
        set vs [expr {0.48 + 0.01*$i}]; set vt [expr {0.34 + 0.08*$i}]
        append su "runs at [vmin_mhz $f] (in the order run):\n  1    0.5     011001011100   yes    yes         passes\n"
        append su "least working supply: $vs V at [vmin_mhz $f] ([expr {$vs - 0.01}] V run below it: fails)\n"
        append tr "runs at [vmin_mhz $f], $lab (in the order run):\n  9    0.5     011001011100   yes    yes         passes\n"
        append tr "  least working supply, $lab: $vt V at [vmin_mhz $f] ([expr {$vt - 0.01}] V run below it: fails)\n"
        dict set want setup $f [list $vs [expr {$vs - 0.01}]]
        dict set want trough $f [list $vt [expr {$vt - 0.01}]]
        incr i
    }
    append su "least working supply at both frequencies: 0.49 V\n"
    append tr "least working supply at both frequencies, $lab: 0.42 V\n"
    dict set want setup both 0.49
    dict set want trough both 0.42
    foreach txt [list "$head$su$tr" "$head$tr$su"] {
        set got [vmin_parse_figures "${txt}GATE vmin: PASS\n"]
        foreach k {md5 setup trough} {
            if {$k eq "md5"} {
                assert {[dict get $got md5] eq [dict get $want md5]} $got
                continue
            }
            foreach f [concat $fs both] {
                foreach a [dict get $got $k $f] b [dict get $want $k $f] { assert {[same $a $b]} "$k $f: [dict get $got $k $f]" }
            }
        }
    }
    # the trough search missing, the setup search's both-frequency line
    # missing, a line twice, the md5 missing
    foreach {txt said} [list \
        "$head$su" "*no line 'least working supply, $lab: V at*" \
        "$head[string map [list "least working supply at both frequencies: 0.49 V\n" {}] $su]$tr" "*no line 'least working supply at both frequencies: V'*" \
        "$head$su$tr$tr" "*2 lines*" \
        "$su$tr" "*no netlist md5*"] {
        set bad [catch {vmin_parse_figures $txt} e]
        assert {$bad && [string match $said $e]} "[string range $txt 0 200]: $e"
    }
}

# --- vmin-check: the report's figures against a re-simulation ------------------
# (tclsh flow/sim.tcl vmin-check CELL ?CORNER? ?-only PLACEMENT F?; make keeps
# its output as build/CELL/vmincheck_CORNER.rpt)

# a copy for vmin-check: vmin_tree and the build's vmin report of the first corner
proc vc_tree {name} {
    set r [vmin_tree $name]
    set c [vmin_corner0]
    set rp [file join [Troot] build pterf_1 vmin_$c.rpt]
    if {![file exists $rp]} { error "build output missing: $rp (run the flow first)" }
    file copy $rp [file join $r build pterf_1 vmin_$c.rpt]
    return $r
}
proc vc_grid {} { return [vmin_grid [T vmin floor] [Tcorner [vmin_corner0] vdd] [T vmin step]] }
# the copy's vmin report, its text and its figures (vmin_report_figures)
proc vc_rpt {root} { return [file join $root build pterf_1 vmin_[vmin_corner0].rpt] }
proc vc_figs {txt} { return [vmin_report_figures $txt pterf_1 [vmin_corner0] [vmin_freqs] [vc_grid]] }
# TXT with the least supply of placement PL at frequency F moved by DSTEPS
# grid steps, its "below" with it and its placement's both-frequency figure
# recomputed (so that the report still reads as consistent); returns the new text
proc vc_move {txt pl f dsteps} {
    set g [vc_grid]
    set fig [vc_figs $txt]
    lassign [dict get $fig $pl $f] least below
    set i [expr {[vmin_index $g $least] + $dsteps}]
    if {$i < 1 || $i >= [llength $g]} { error "[vmin_label $pl] at [vmin_mhz $f]: $least V moved by $dsteps steps leaves the grid" }
    set nl [lindex $g $i]; set nb [lindex $g $i-1]
    set tag [expr {$pl eq "setup" ? "" : ", [vmin_label $pl]"}]
    set old "least working supply$tag: $least V at [vmin_mhz $f] ($below V run below it: fails)"
    set new "least working supply$tag: $nl V at [vmin_mhz $f] ($nb V run below it: fails)"
    if {[string first $old $txt] < 0} { error "no line '$old'" }
    set txt [string map [list $old $new] $txt]
    set leasts {}
    foreach ff [vmin_freqs] { lappend leasts [expr {$ff == $f ? $nl : [lindex [dict get $fig $pl $ff] 0]}] }
    set ob "least working supply at both frequencies$tag: [dict get $fig $pl both] V\n"
    set nbth "least working supply at both frequencies$tag: [greatest $leasts] V\n"
    if {[string first $ob $txt] < 0} { error "no line '[string trim $ob]'" }
    return [string map [list $ob $nbth] $txt]
}
# the gate on a copy must fail as vmin-check
proc vc_must_fail {root args} {
    return [must_fail_as vmin-check [file join $root flow sim.tcl] vmin-check pterf_1 {*}$args]
}
# the rows of a vmin-check output: dict {PL MHZ V} -> {role ngspice_Q
# Icarus_Q captures expected agrees}, MHZ as vmin_mhz prints it, V as %.6g
proc vc_rows {out} {
    set rows [dict create]
    foreach l [split $out \n] {
        if {[regexp {^\s*(\S+)\s+(\S+) MHz\s+(\S+)\s+(reported least|one step below)\s+(\S+)\s+(\S+)\s+(yes|NO)\s+(yes|NO)\s+(yes|NO)\s*$} $l -> pl mhz v role q ic cap exp ag]} {
            dict set rows [list $pl "$mhz MHz" [format %.6g $v]] [list $role $q $ic $cap $exp $ag]
        }
    }
    return $rows
}

test vmincheck_report_pterf_1 {
    # the report make made (build/CELL/vmincheck_CORNER.rpt): PASS, not older
    # than the vmin report it checked nor made on another netlist, every
    # placement and frequency checked at the vmin report's figures, both sides
    set c [vmin_corner0]
    foreach cell [vmin_flops] {
        set vr [file join [Troot] build $cell vmin_$c.rpt]
        set rp [file join [Troot] build $cell vmincheck_$c.rpt]
        if {![file exists $rp]} { error "no $rp (made by make: make vmin-$cell)" }
        if {![file exists $vr]} { error "no $vr (made by make: make vmin-$cell)" }
        assert {[file mtime $rp] >= [file mtime $vr]} "$rp is older than $vr (stale: make vmin-$cell)"
        set txt [slurp $rp]
        set lines [lsearch -all -inline -not -exact [split $txt \n] ""]
        assert {[string trim [lindex $lines end]] eq "GATE vmin-check: PASS"} "$rp does not end with GATE vmin-check: PASS:\n$txt"
        set md5 [sp_md5 [sp_pex $cell $c]]
        assert {[regexp "made on this netlist, md5 $md5\\)" $txt]} "$rp was not made on the build's netlist (md5 $md5)"
        assert {[regexp -line {^\s*checked: every placement and frequency of the report$} $txt]} "$rp did not check every placement and frequency"
        set fig [vmin_report_figures [slurp $vr] $cell $c [vmin_freqs] [vc_grid]]
        set rows [vc_rows $txt]
        assert {[dict size $rows] == 2*[llength [vmin_placements]]*[llength [vmin_freqs]]} "[dict size $rows] runs in $rp"
        foreach pl [vmin_placements] {
            foreach f [vmin_freqs] {
                lassign [dict get $fig $pl $f] least below
                assert {[regexp -line "^\\s*[vc_re "[vmin_label $pl] at [vmin_mhz $f]: reported least working supply $least V ($below V below it): agrees with the re-simulation"]\$" $txt]} "$rp: no agreement at $least V for [vmin_label $pl] at [vmin_mhz $f]"
                foreach v [list $least $below] want {yes NO} {
                    set k [list $pl [vmin_mhz $f] [format %.6g $v]]
                    assert {[dict exists $rows $k]} "$rp: no run at $v V for [vmin_label $pl] at [vmin_mhz $f]"
                    lassign [dict get $rows $k] role q ic cap exp ag
                    assert {$cap eq $want && $exp eq $want && $ag eq "yes"} "$rp, $k: captures $cap, expected $exp, agrees $ag"
                    puts "vmin-check $cell $c, [vmin_label $pl] at [vmin_mhz $f], $v V ($role): ngspice Q $q, Icarus Q $ic, captures $cap (build/$cell/vmincheck_$c.rpt)"
                }
            }
        }
    }
}

# one figure of a copy of the report moved one grid step, for one placement
# and frequency while the rest stay: down (the setup figure at f_nominal),
# the re-simulation at the claimed least supply does not capture; up (the
# trough figure at f_min), the one a step below the claimed least (the real
# least) captures.  Each row: name placement f step, the point that must
# disagree and its role, and whether both points capture
foreach {name pl fk dir bad role cap} {
    vmincheck_figure_down_fails setup  f_nominal -1 least "reported least" NO
    vmincheck_figure_up_fails   trough f_min      1 below "one step below" yes
} {
    test $name [list apply {{name pl fk dir bad role cap} {
        set f [T pclk $fk]
        set r [vc_tree $name]
        set rp [vc_rpt $r]
        set txt [vc_move [slurp $rp] $pl $f $dir]
        spit $rp $txt
        lassign [dict get [vc_figs $txt] $pl $f] least below
        set good [expr {$bad eq "least" ? "below" : "least"}]
        set out [vc_must_fail $r -only $pl $f]
        set rows [vc_rows $out]
        lassign [dict get $rows [list $pl [vmin_mhz $f] [format %.6g [set $bad]]]] ro q ic c exp ag
        assert {$ro eq $role && $c eq $cap && $exp ne $cap && $ag eq "NO"} $out
        lassign [dict get $rows [list $pl [vmin_mhz $f] [format %.6g [set $good]]]] ro q ic c exp ag
        assert {$c eq $cap && $ag eq "yes"} $out
        assert {[string match "*[vmin_label $pl] at [vmin_mhz $f]: reported least working supply $least V ($below V below it): DISAGREES*" $out]} $out
    }} $name $pl $fk $dir $bad $role $cap]
}

test vmincheck_missing_or_garbled_report {
    # fails before any ngspice run: no report; a figure line not a number,
    # off the grid, missing, twice; its "below" not the grid point under it;
    # a both-frequency figure not the greater; the vmin verdict FAIL or cut
    # off; another netlist's md5; other run conditions; another D placement
    set c [vmin_corner0]
    set r [vc_tree vmincheck_garbled]
    set rp [vc_rpt $r]
    set good [slurp $rp]
    set fig [vc_figs $good]
    set f [T pclk f_nominal]
    lassign [dict get $fig setup $f] least below
    set line "least working supply: $least V at [vmin_mhz $f] ($below V run below it: fails)"
    set both "least working supply at both frequencies: [dict get $fig setup both] V"
    set lead [dict get $fig lead setup $f]
    assert {[string first $line $good] >= 0 && [string first $both $good] >= 0} "the report lacks '$line' or '$both'"
    set cases [list \
        missing       {}                                                           "*missing vmin report*" \
        notnumber     [string map [list $line [string map [list "$least V" "0.4x V"] $line]] $good] "*'0.4x' is not a number*" \
        offgrid       [string map [list $line [string map [list "$least V" "[expr {$least + 0.005}] V"] $line]] $good] "*not a grid point*" \
        unparsed      [string map [list $line "least working supply: $least V at [vmin_mhz $f]"] $good] "*unparsed figure line*" \
        dropped       [string map [list "$line\n" ""] $good]                       "*no line of the form*" \
        twice         [string map [list $line "$line\n$line"] $good]               "*a second line*" \
        below         [string map [list "($below V run below" "([expr {$below - 0.01}] V run below"] $good] "*not the grid point*" \
        both          [string map [list $both "least working supply at both frequencies: [expr {[dict get $fig setup both] + 0.01}] V"] $good] "*the figure at both frequencies is*" \
        gatefail      [string map [list "GATE vmin: PASS" "GATE vmin: FAIL"] $good] "*not 'GATE vmin: PASS'*" \
        cut           [string range $good 0 [expr {[string length $good]/2}]]      "*not 'GATE vmin: PASS'*" \
        empty         ""                                                           "*empty*" \
        md5           [regsub {\(md5 [0-9a-f]{32}\)} $good "(md5 [string repeat 0 32])"] "*stale*" \
        dslew         [regsub {with D transition \S+ s} $good {with D transition 7e-9 s}] "*this check's are*" \
        lead          [string map [list "setup there $lead s" "setup there [format %.4g [expr {$lead*2}]] s"] $good] "*in the report*" \
    ]
    foreach {name txt said} $cases {
        set run [file join $r build pterf_1 run_vmin_check_$c]
        file delete -force $run
        if {$name eq "missing"} { file delete $rp } else { spit $rp $txt }
        if {$name ni {missing} && $txt eq $good} { error "case $name: the report was not changed" }
        set out [vc_must_fail $r]
        assert {[string match $said $out]} "$name: $out"
        assert {[glob -nocomplain -directory $run *.sp] eq ""} "$name: ngspice was started"
    }
    # the good report parses (the cases above fail for what they changed)
    spit $rp $good
    vc_figs $good
}

test vmincheck_ngspice_killed {
    # a stand-in ngspice killed on every vmin-check run: the gate fails with
    # the run named, and prints no agreement
    set r [vc_tree vmincheck_killed]
    set bin [tool_stub $r ngspice "*vc_*" kill]
    set out [with_path "$bin:$::env(PATH)" { vc_must_fail $r }]
    assert {[string match "*error: run 1 (*vc_*.sp): ngspice failed*" $out]} $out
    assert {![string match "*agrees*" $out] && ![string match "*DISAGREES*" $out]} $out
}

test vmincheck_bad_arguments {
    # no cell, an unknown corner, a cell that is not a flop, -only with an
    # unknown placement, a frequency not checked, or a missing value
    set c [vmin_corner0]
    foreach {a said} [list {} usage {pterf_1 nocorner} "unknown corner" tap_1 "not a flop" \
            [list pterf_1 $c -only nowhere [T pclk f_min]] "no placement 'nowhere'" \
            [list pterf_1 $c -only setup 2.5e6] "frequency '2.5e6' is not one of" {pterf_1 -only setup} usage] {
        lassign [gate_run sim.tcl vmin-check {*}$a] rc out
        assert {$rc != 0 && [regexp {GATE vmin-check: FAIL} $out] && [string first $said $out] >= 0} "vmin-check $a: $out"
    }
}

test vmincheck_bench_procs {
    # the bench's PCLK crossings (computed from its cosine) at every supply
    # of the grid are the vmin step's (sp_ref, at the corner's VDD; the PCLK
    # levels are fractions of the supply); the D PWL of bits written in the test
    set c [vmin_corner0]
    foreach f [vmin_freqs] {
        foreach v [list [lindex [vc_grid] 0] [Tcorner $c vdd]] {
            set vo [expr {[T limit pclk_bias]*$v}]
            set va [expr {min($vo, $v - $vo)}]
            foreach k {0 1 11} {
                assert {abs([vc_cross_time $vo $va $f $v $k] - [sp_ref $c $f $k]) < 1e-6/$f} "$v V, [vmin_mhz $f], crossing $k"
            }
        }
    }
    set p [vc_d_pwl {0 1 1 0 1} 0.4 {0 10e-9 20e-9 30e-9 40e-9} 2e-9]
    assert {$p eq {0 0 9e-09 0 1.1e-08 0.4 2.9e-08 0.4 3.1e-08 0 3.9e-08 0 4.1e-08 0.4}} $p
    # an edge that starts before the one before ends
    assert {[catch {vc_d_pwl {0 1 0} 0.4 {0 10e-9 11e-9} 2e-9}]}
    # a sampled Q: 1, 0 or X at the settle fraction of the supply
    set fr [T char settle_frac]
    assert {[vc_bit [expr {0.4*(1-$fr) + 0.001}] 0.4] eq 1 && [vc_bit [expr {0.4*$fr - 0.001}] 0.4] eq 0 && [vc_bit 0.2 0.4] eq "X"}
}
