# Tests of flow/drc.tcl (Magic DRC gate, full style) on tap_1 and fill_1,
# each in its own copy of the tree under build/tests/ (the copy's layout
# step makes the GDS files first).
source [file join [Troot] tests cases drc_copy.tcl]

proc drc_tree {name} { return [laid_tree $name] }
# per-arrangement totals of a drc.rpt
proc drc_counts {d cell} {
    set r [slurp [file join $d build $cell drc.rpt]]
    set out {}
    foreach {- a n} [regexp -all -inline -line {^arrangement (\S+): (\d+)$} $r] { dict set out $a $n }
    regexp -line {^total: (\d+)$} $r -> t
    dict set out total $t
    return $out
}

test drc_tap_1_fill_1_pass {
    set d [drc_tree drc_base]
    foreach c {tap_1 fill_1} {
        copy_pass $d drc.tcl $c
        set n [drc_counts $d $c]
        assert {[dict get $n between] == 0 && [dict get $n array] == 0 && [dict get $n total] == 0} $n
    }
}

# a spacing cut below the kit's rule fails; the same shape at the rule passes
foreach {layer bad good} {locali 0.16 0.17 metal1 0.13 0.14} {
    test drc_spacing_${layer}_below_rule_fails [string map [list LAYER $layer S $bad] {
        set d [drc_tree drc_sp_LAYER_S]
        case_run drc_spacing.tcl $d LAYER S
        copy_pass $d layout.tcl fill_1
        set out [copy_fail $d drc.tcl fill_1]
        assert {[regexp {spacing} $out]} $out
        set n [drc_counts $d fill_1]
        assert {[dict get $n between] > 0 && [dict get $n array] > 0} $n
    }]
    test drc_spacing_${layer}_at_rule_passes [string map [list LAYER $layer S $good] {
        set d [drc_tree drc_sp_LAYER_S]
        case_run drc_spacing.tcl $d LAYER S
        copy_pass $d layout.tcl fill_1
        copy_pass $d drc.tcl fill_1
    }]
}

# an error in the array only (a shape meeting its mirror image) fails
test drc_error_in_array_only_fails {
    set d [drc_tree drc_mirror]
    case_run drc_mirror.tcl $d
    copy_pass $d layout.tcl fill_1
    set out [copy_fail $d drc.tcl fill_1]
    set n [drc_counts $d fill_1]
    assert {[dict get $n between] == 0 && [dict get $n array] > 0} "$n\n$out"
}

test drc_missing_gds_fails {
    set d [drc_tree drc_nogds]
    file delete [file join $d build fill_1 fill_1.gds]
    copy_fail $d drc.tcl fill_1
}
test drc_missing_tap_gds_fails {
    set d [drc_tree drc_notap]
    file delete [file join $d build tap_1 tap_1.gds]
    copy_fail $d drc.tcl fill_1
}
test drc_truncated_gds_fails {
    set d [drc_tree drc_trunc]
    set g [file join $d build fill_1 fill_1.gds]
    set f [open $g rb]; set b [read $f]; close $f
    set f [open $g wb]; puts -nonewline $f [string range $b 0 [expr {[string length $b] * 2 / 3}]]; close $f
    copy_fail $d drc.tcl fill_1
}
test drc_garbled_gds_fails {
    set d [drc_tree drc_garble]
    set g [file join $d build fill_1 fill_1.gds]
    set f [open $g rb]; set b [read $f]; close $f
    # overwrite 64 bytes in the middle with 0xff
    set m [expr {[string length $b] / 2}]
    set b [string replace $b $m [expr {$m + 63}] [string repeat \xff 64]]
    set f [open $g wb]; puts -nonewline $f $b; close $f
    copy_fail $d drc.tcl fill_1
}
# the copy's Magic-side script damaged by a patch (tests/cases/PATCH): the
# gate fails, and for the rows naming one, with that reason in its output
patch_cases drc_tree drc.tcl {
    drc_no_section_fails    drc_nosect drc_no_section.patch {*no DRC section*}
    drc_unparsed_line_fails drc_stray  drc_stray_line.patch {*unparsed line*}
    drc_magic_crash_fails   drc_crash  drc_crash.patch      {}
}
test drc_unknown_name_fails {
    set d [tree_copy drc_noname]
    copy_fail $d drc.tcl nokit_cell
}

# block mode: the block's own GDS as it is
test drc_block_mode {
    set d [drc_tree drc_block]
    case_run drc_block.tcl $d
    set out [copy_pass $d drc.tcl [T block name]]
    assert {[string match "*block: 0 error boxes*" $out]} $out
}
test drc_block_mode_error_fails {
    set d [drc_tree drc_block_err]
    case_run drc_spacing.tcl $d locali 0.16
    copy_pass $d layout.tcl fill_1
    case_run drc_block.tcl $d
    copy_fail $d drc.tcl [T block name]
}
test drc_block_mode_missing_gds_fails {
    set d [drc_tree drc_block_none]
    copy_fail $d drc.tcl [T block name]
}

test drc_pterf_1 {
    set d [drc_tree drc_pterf]
    copy_pass $d netlist.tcl pterf_1
    copy_pass $d layout.tcl pterf_1
    copy_pass $d drc.tcl pterf_1
}

# the full style is live: a lone fill_1 (its nwell with no tap) shows nwell.4,
# which the taps of the gate's arrangements clear
test drc_lone_fill_shows_nwell4 {
    set d [drc_tree drc_lone]
    set w [file join $d build lone]
    file mkdir $w
    set txt [run_magic [file join $w drc.log] [file join $d flow magic drc.tcl] work $w \
        gds [list [file join $d build fill_1 fill_1.gds]] layouts [list [list lone [list [list fill_1 0 0 0]]]]]
    assert {[regexp -line {^DRC-END lone (\d+)$} $txt -> n] && $n > 0} $txt
    assert {[regexp {DRC-ERR [^\n]*\(nwell.4\)} $txt]} $txt
}
