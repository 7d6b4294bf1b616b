# Tests of the XOR gate against the kit's reference library (flow/xor.tcl).
# Positive controls: a kit cell copied at test time into a scratch tree
# under build/tests (tests/cases/xor_kit_extract.py, nothing committed),
# named as the template's flop, must be found equal in each of the eight
# orientations.  Grid step read from the kit deck's offgrid checks.

set ::xk_cell sky130_fd_sc_hd__inv_1
# the orientation of the kit cell relative to a copy put in orientation
# CODE: the inverse transformation
set ::xk_inverse {0 r0 1 r270 2 r180 3 r90 4 m0 5 m45 6 m90 7 m135}

proc xk_kit {} { return [file join [pdk_ref] [T pdk ref] gds [T pdk ref].gds] }
# the kit deck's grid: kdrc_grid (tests/harness.tcl)
proc xk_grid {} { return [kdrc_grid] }
proc xk_tree {name} { return [scratch_tree $name] }
# the layer/datatype of a compared layer, from the template
proc xk_ld {n} { return [dict get [T xor layers] $n] }
# the kit cell as build/pterf_1/pterf_1.gds of tree D; args: -rd pairs
proc xk_extract {d code args} {
    set kitcell $::xk_cell
    if {[dict exists $args kitcell]} { set kitcell [dict get $args kitcell]; dict unset args kitcell }
    set out [file join $d build pterf_1 pterf_1.gds]
    file mkdir [file dirname $out]
    set rd {}
    foreach {k v} $args { lappend rd -rd $k=$v }
    exec klayout -b -r [file join [Troot] tests cases xor_kit_extract.py] -rd kit=[xk_kit] \
        -rd kitcell=$kitcell -rd name=pterf_1 -rd orient=$code -rd out=$out {*}$rd 2>@1
    return $out
}
proc xk_pass {d args} { return [must_pass_as xor [file join $d flow xor.tcl] {*}$args] }
proc xk_fail {d args} { return [must_fail_as xor [file join $d flow xor.tcl] {*}$args] }
# the equal (kit cell, orientation, layer) lines of a tree's result
proc xk_equal {d} {
    set l {}
    foreach line [split [slurp [file join $d build pterf_1 xor.result]] \n] {
        if {[regexp {^equal (\S+) (\S+) (\S+)$} $line -> k o n]} { lappend l [list $k $o $n] }
    }
    return $l
}

# the kit cell in each of the eight orientations is found equal on both
# device-defining layers, in the inverse orientation
foreach {code oname} $::xk_inverse {
    test xor_kit_cell_found_orient$code [string map [list @CODE@ $code @INV@ $oname] {
        set d [xk_tree xor_found_@CODE@]
        xk_extract $d @CODE@
        set out [xk_fail $d pterf_1]
        foreach n [T xor device_layers] {
            assert {[lsearch -exact [xk_equal $d] [list $::xk_cell @INV@ $n]] >= 0} "($n @INV@)\n$out"
            assert {[string first "$::xk_cell @INV@ on $n" $out] >= 0} $out
        }
        assert {[regexp "closest $::xk_cell @INV@, XOR area 0.000000 um2 \\(same size" $out]} $out
    }]
}

test xor_poly_moved_one_step_not_equal_on_poly {
    # one poly shape moved by one grid step: no longer equal on poly; diff
    # is still equal, so the gate still fails (on diff alone)
    set d [xk_tree xor_poly_moved]
    xk_extract $d 0 move [xk_ld poly] step [xk_grid]
    set out [xk_fail $d pterf_1]
    set eq [xk_equal $d]
    assert {[lsearch -exact $eq [list $::xk_cell r0 poly]] < 0} $out
    assert {[lsearch -exact $eq [list $::xk_cell r0 diff]] >= 0} $out
    assert {[regexp {device layer poly [^\n]*equal in 0 cell-orientations} $out]} $out
}

test xor_diff_moved_one_step_poly_equal_fails {
    # the other device layer alone equal: still a failure
    set d [xk_tree xor_diff_moved]
    xk_extract $d 0 move [xk_ld diff] step [xk_grid]
    set out [xk_fail $d pterf_1]
    set eq [xk_equal $d]
    assert {[lsearch -exact $eq [list $::xk_cell r0 diff]] < 0} $out
    assert {[lsearch -exact $eq [list $::xk_cell r0 poly]] >= 0} $out
}

test xor_diff_and_poly_moved_one_step_passes {
    # both device layers one grid step off, the rest equal: passes (the
    # gate judges the device-defining layers and the whole stack)
    set d [xk_tree xor_both_moved]
    xk_extract $d 5 move "[xk_ld diff] [xk_ld poly]" step [xk_grid]
    set out [xk_pass $d pterf_1]
    assert {[regexp "closest $::xk_cell \\S+, XOR area 0.000000 um2" $out]} "(licon/li1 still equal)\n$out"
}

test xor_kit_fill_copy_fails {
    # a kit cell without diffusion or poly (fill_1): empty device layers
    # are not counted as equal, but a copy equal on every layer fails
    set d [xk_tree xor_fill_copy]
    xk_extract $d 0 kitcell sky130_fd_sc_hd__fill_1
    set out [xk_fail $d pterf_1]
    assert {[regexp {sky130_fd_sc_hd__fill_1 r0 on every layer} $out]} $out
    assert {[regexp {device layer diff [^\n]*equal in 0 cell-orientations} $out]} $out
}

test xor_missing_gds_fails {
    set d [xk_tree xor_missing]
    set out [xk_fail $d pterf_1]
    assert {[regexp {GDS missing} $out]} $out
}

test xor_garbled_gds_fails {
    set d [xk_tree xor_garbled]
    set g [xk_extract $d 0]
    set f [open $g r+]; fconfigure $f -translation binary
    seek $f 0; puts -nonewline $f [string repeat \xff 64]; close $f
    xk_fail $d pterf_1
}

test xor_empty_gds_fails {
    set d [xk_tree xor_empty]
    set g [xk_extract $d 0]
    spit $g ""
    xk_fail $d pterf_1
}

test xor_no_boundary_fails {
    set d [xk_tree xor_nobnd]
    set g [xk_extract $d 0]
    exec klayout -b -r [file join [Troot] tests cases kdrc_strip.py] -rd gds=$g -rd layer=[lindex [T xor boundary] 0] 2>@1
    set out [xk_fail $d pterf_1]
    assert {[regexp {no boundary} $out]} $out
}

test xor_wrong_kit_fails {
    # the copy's template names a kit library that is not there (nokit)
    set d [xk_tree xor_nokit]
    xk_extract $d 0
    set tf [file join $d tech template.tcl]
    set t [slurp $tf]
    assert {[regsub {(pdk ref\s+)\S+} $t {\1nokit} t] == 1}
    spit $tf $t
    set out [xk_fail $d pterf_1]
    assert {[regexp {nokit} $out]} $out
}

test xor_unknown_cell_fails {
    xk_fail [xk_tree xor_unknown] nokit_cell
}

test xor_seven_orientations_fails {
    # a deliberate test bug (tests/cases/xor_seven_orientations.patch) makes
    # the copy's script run one orientation short: just past the
    # specification's limit of eight, must fail
    set d [xk_tree xor_seven]
    xk_extract $d 0 move "[xk_ld diff] [xk_ld poly]" step [xk_grid]
    apply_patch $d xor_seven_orientations.patch
    set out [xk_fail $d pterf_1]
    assert {[regexp {7 distinct orientations} $out]} $out
}

test xor_cut_result_fails {
    # a deliberate test bug (tests/cases/xor_cut_result.patch) stops the
    # copy's script before its closing line: the cut result must fail
    set d [xk_tree xor_cut]
    xk_extract $d 0 move "[xk_ld diff] [xk_ld poly]" step [xk_grid]
    apply_patch $d xor_cut_result.patch
    set out [xk_fail $d pterf_1]
    assert {[regexp {no 'done' line} $out]} $out
}

# a stand-in klayout on PATH that misbehaves on the XOR script only
proc xk_stub {d mode} { return [tool_stub $d klayout *xor.py* $mode] }
proc xk_with_path {bin body} { return [uplevel 1 [list with_path $bin:$::env(PATH) $body]] }

test xor_killed_fails {
    set d [xk_tree xor_killed]
    xk_extract $d 0 move "[xk_ld diff] [xk_ld poly]" step [xk_grid]
    xk_with_path [xk_stub $d kill] { xk_fail $d pterf_1 }
}

test xor_timeout_fails {
    set d [xk_tree xor_timeout]
    xk_extract $d 0 move "[xk_ld diff] [xk_ld poly]" step [xk_grid]
    set tf [file join $d tech template.tcl]
    set t [slurp $tf]
    assert {[regsub {(xor timeout\s+)\d+} $t {\12} t] == 1}
    spit $tf $t
    set t0 [clock seconds]
    xk_with_path [xk_stub $d sleep] { xk_fail $d pterf_1 }
    assert {[clock seconds] - $t0 < 25} "time-out not applied"
}

# The real cells are judged from the reports that `make` writes with this
# same gate (build/CELL/xor.rpt), by tests/t_gates.tcl (gate_xor_CELL); the
# XOR is not run on them twice.
