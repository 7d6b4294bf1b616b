# Tests of the KLayout deck gate (flow/kdrc.tcl).  Each case copies tech/
# and flow/ to a scratch folder under build/tests, writes small layouts
# there at test time (tests/cases/kdrc_gen.py: a 'pterf_1' of met1 rails
# with li1 and met1 bars, 3 sites wide, and a rails-only 'tap_1' and
# 'fill_1', 1 site each; not the real cells), and runs the copy's gate.
# Rule values are read from the deck's text.

# a rule's value from its description in the deck ("... : 0.17um")
proc kd_rule {name} {
    set t [slurp [kdrc_deck]]
    if {![regexp "\\.output\\(\"[string map {. \\.} $name]\",\\s*\"\[^\"\]*:\\s*(\[0-9.\]+)um\"" $t -> v]} {
        error "rule $name not found in the deck"
    }
    return $v
}
# the deck's manufacturing grid (its offgrid checks): kdrc_grid (tests/harness.tcl)
proc kd_grid {} { return [kdrc_grid] }
proc kd_tree {name} { return [scratch_tree $name] }
# write build/CELL/CELL.gds in tree D; args are -rd pairs for the generator
proc kd_gen {d cell kind sites args} {
    set out [file join $d build $cell $cell.gds]
    file mkdir [file dirname $out]
    set rd {}
    foreach {k v} $args { lappend rd -rd $k=$v }
    exec klayout -b -r [file join [Troot] tests cases kdrc_gen.py] -rd out=$out -rd cell=$cell \
        -rd kind=$kind -rd height=[T row height] -rd width=[expr {$sites * [T site width]}] \
        -rd rail=[T rail width] {*}$rd 2>@1
    return $out
}
# a tree with a test cell (named as the template's flop), a test tap and a
# test fill (named as the template's fill cell)
proc kd_fill {} {
    foreach c [cells] { if {[cell_get $c kind] eq "fill"} { return $c } }
    error "the template has no fill cell"
}
proc kd_cell_tree {name args} {
    set d [kd_tree $name]
    kd_gen $d [T tap cell] tap 1
    kd_gen $d [kd_fill] tap 1
    kd_gen $d pterf_1 cell 3 {*}$args
    return $d
}
proc kd_pass {d args} { return [must_pass_as kdrc [file join $d flow kdrc.tcl] {*}$args] }
proc kd_fail {d args} { return [must_fail_as kdrc [file join $d flow kdrc.tcl] {*}$args] }
# items of one category in an arrangement, from the gate's output
proc kd_items {out label cat} {
    if {[regexp "\n\\s*$label: [string map {. \\.} $cat] (\\d+) items" $out -> n]} { return $n }
    return 0
}

test kdrc_switches_are_the_spec {
    # the specification's section on the KLayout deck: feol, beol and
    # offgrid switched on
    assert {[lsort [T kdrc switches]] eq [lsort {feol beol offgrid}]}
}

test kdrc_clean_passes {
    set d [kd_cell_tree kdrc_clean]
    set out [kd_pass $d pterf_1]
    assert {[regexp {row: report \S+, top pterf_1_kdrc_row, categories defined (\d+), deck defines \1} $out]} $out
    assert {[regexp {array: total items 0} $out]} $out
    assert {[file isfile [file join $d build pterf_1 kdrc.rpt]]}
}

# li1 and met1 spacing: one grid step below the rule fails (that rule
# alone, in both arrangements), exactly at the rule passes
foreach {layer rule key} {li1 li.3 li_gap met1 m1.2 m1_gap} {
    set map [list @LAYER@ $layer @RULE@ $rule @KEY@ $key]
    test kdrc_${layer}_space_below_rule_fails [string map $map {
        set gap [expr {[kd_rule @RULE@] - [kd_grid]}]
        set d [kd_cell_tree kdrc_@LAYER@_below @KEY@ $gap]
        set out [kd_fail $d pterf_1]
        foreach a {row array} {
            assert {[kd_items $out $a @RULE@] > 0} "($a: no @RULE@ item)\n$out"
        }
        # only that rule fires, once in each arrangement
        assert {[regexp -all {: \S+ \d+ items} $out] == 2} $out
    }]
    test kdrc_${layer}_space_at_rule_passes [string map $map {
        set d [kd_cell_tree kdrc_@LAYER@_at @KEY@ [kd_rule @RULE@]]
        kd_pass $d pterf_1
    }]
}

test kdrc_array_only_item_fails {
    # an li1 bar just under the top edge: clean in the row, it faces its
    # own mirror image in the array at twice its distance from the edge;
    # on the grid that gap moves in steps of two grid steps: one step of
    # the distance below the li1 rule
    set dist [expr {[kd_rule li.3] / 2.0 - [kd_grid]}]
    set d [kd_cell_tree kdrc_array_only li_top $dist]
    set out [kd_fail $d pterf_1]
    assert {[kd_items $out row li.3] == 0} $out
    assert {[regexp {row: total items 0} $out]} $out
    assert {[kd_items $out array li.3] > 0} $out
}

test kdrc_array_only_at_rule_passes {
    # the li1 rule is an even number of grid steps: the gap is exactly the rule
    set dist [expr {[kd_rule li.3] / 2.0}]
    assert {abs(round($dist / [kd_grid]) * [kd_grid] - $dist) < 1e-9}
    set d [kd_cell_tree kdrc_array_only_at li_top $dist]
    kd_pass $d pterf_1
}

test kdrc_missing_gds_fails {
    set d [kd_cell_tree kdrc_missing]
    file delete [file join $d build pterf_1 pterf_1.gds]
    set out [kd_fail $d pterf_1]
    assert {[regexp {GDS missing} $out]} $out
}

test kdrc_missing_tap_fails {
    set d [kd_cell_tree kdrc_missing_tap]
    file delete [file join $d build [T tap cell] [T tap cell].gds]
    kd_fail $d pterf_1
}

test kdrc_missing_fill_fails {
    set d [kd_cell_tree kdrc_missing_fill]
    file delete [file join $d build [kd_fill] [kd_fill].gds]
    set out [kd_fail $d pterf_1]
    assert {[regexp {GDS missing} $out]} $out
}

# the copy's template set to a tap pitch of SITES sites
proc kd_pitch_tree {name sites} { return [tree_tap_pitch [kd_cell_tree $name] $sites] }
# the test cell is 3 sites, the test tap 1: at the template's pitch the gap
# holds copies abutted; a pitch of 7 sites two copies, 5 one and a fill, 4
# one exactly (the gate passes, printing the row it built); 3 none (fails)
test kdrc_pitch_template_copies_abut {
    set d [kd_cell_tree kdrc_pitch_template]
    set out [kd_pass $d pterf_1]
    set gap [expr {round([T tap pitch] / [T site width]) - 1}]
    set n [expr {$gap / 3}]; set k [expr {$gap - 3 * $n}]
    set want "array: 3 rows of [T tap cell] | pterf_1 x$n | [expr {$k ? "[kd_fill] x$k | " : ""}][T tap cell] | pterf_1 (mirrored in x) x$n | "
    assert {[string first $want $out] >= 0} "no '$want' in\n$out"
}
foreach {sites row} {7 {pterf_1 x2 | TAP | pterf_1 (mirrored in x) x2 | TAP}
                     5 {pterf_1 | FILL | TAP | pterf_1 (mirrored in x) | FILL | TAP}
                     4 {pterf_1 | TAP | pterf_1 (mirrored in x) | TAP}} {
    test kdrc_pitch_${sites}_sites_passes [list apply {{sites row} {
        set d [kd_pitch_tree kdrc_pitch_$sites $sites]
        set out [kd_pass $d pterf_1]
        set want "array: 3 rows of [T tap cell] | [string map [list TAP [T tap cell] FILL [kd_fill]] $row] ("
        assert {[string first $want $out] >= 0} "no '$want' in\n$out"
        assert {[regexp {array: total items 0} $out]} $out
    }} $sites $row]
}
test kdrc_pitch_too_narrow_fails {
    set d [kd_pitch_tree kdrc_pitch_3 3]
    set out [kd_fail $d pterf_1]
    assert {[regexp {pterf_1 \(3 sites\) does not fit between two \S+ at the template's tap pitch.*cannot place it} $out]} $out
}

test kdrc_no_boundary_fails {
    # a cell GDS without its boundary layer cannot be placed: fail
    set d [kd_tree kdrc_no_bnd]
    kd_gen $d [T tap cell] tap 1
    kd_gen $d [kd_fill] tap 1
    set g [kd_gen $d pterf_1 cell 3]
    exec klayout -b -r [file join [Troot] tests cases kdrc_strip.py] -rd gds=$g -rd layer=[lindex [T xor boundary] 0] 2>@1
    set out [kd_fail $d pterf_1]
    assert {[regexp {boundary} $out]} $out
}

test kdrc_unknown_name_fails {
    set d [kd_tree kdrc_unknown]
    kd_fail $d nokit_cell
}

test kdrc_block_missing_fails {
    set d [kd_tree kdrc_block_missing]
    set out [kd_fail $d [T block name]]
    assert {[regexp {GDS missing} $out]} $out
}

test kdrc_empty_lyrdb_fails {
    set f [file join [scratch kdrc_empty] empty.lyrdb]
    spit $f ""
    kd_fail [Troot] -lyrdb $f
}

test kdrc_garbled_lyrdb_fails {
    # a report cut in the middle of its category list
    kd_fail [Troot] -lyrdb [file join [Troot] tests cases kdrc_garbled.lyrdb]
}

test kdrc_no_category_lyrdb_fails {
    kd_fail [Troot] -lyrdb [file join [Troot] tests cases kdrc_nocat.lyrdb]
}

test kdrc_missing_lyrdb_fails {
    kd_fail [Troot] -lyrdb [file join [scratch kdrc_nofile] none.lyrdb]
}

test kdrc_switch_off_fails {
    # the copy's gate runs the deck without offgrid (a deliberate test bug,
    # tests/cases/kdrc_switch_off.patch): fewer categories must fail
    set d [kd_cell_tree kdrc_switch_off]
    apply_patch $d kdrc_switch_off.patch
    set out [kd_fail $d pterf_1]
    assert {[regexp {categories of the deck not in the report} $out]} $out
}

# a stand-in klayout on PATH that passes every call to the real one except
# the deck run, where it does MODE: kill (SIGKILL itself), noreport (exit 0
# writing nothing), sleep (longer than the copy's time-out)
proc kd_stub {d mode} { return [tool_stub $d klayout *[T kdrc deck]* $mode] }
proc kd_with_path {bin body} { return [uplevel 1 [list with_path $bin:$::env(PATH) $body]] }

test kdrc_killed_deck_fails {
    set d [kd_cell_tree kdrc_killed]
    set bin [kd_stub $d kill]
    kd_with_path $bin { kd_fail $d pterf_1 }
}

test kdrc_no_report_fails {
    set d [kd_cell_tree kdrc_noreport]
    set bin [kd_stub $d noreport]
    set out [kd_with_path $bin { kd_fail $d pterf_1 }]
    assert {[regexp {report missing} $out]} $out
}

test kdrc_timeout_fails {
    # the copy's template gets a 2 s time-out; the stand-in deck sleeps 30 s
    set d [kd_cell_tree kdrc_timeout]
    set tf [file join $d tech template.tcl]
    set t [slurp $tf]
    assert {[regsub {(kdrc timeout\s+)\d+} $t {\12} t] == 1}
    spit $tf $t
    set bin [kd_stub $d sleep]
    set t0 [clock seconds]
    kd_with_path $bin { kd_fail $d pterf_1 }
    assert {[clock seconds] - $t0 < 25} "time-out not applied"
}

test kdrc_missing_tool_fails {
    set d [kd_cell_tree kdrc_notool]
    set bin [bare_bin [file join $d emptybin] {tclsh timeout}]
    set res [with_path $bin { kd_fail $d pterf_1 }]
    assert {[regexp {klayout' not found} $res]} $res
}

# The real cells and the block are judged from the reports that `make`
# writes with this same gate (build/NAME/kdrc.rpt), by tests/t_gates.tcl
# (gate_kdrc_CELL, gate_kdrc_BLOCK); the deck is not run on them twice.
