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

# --- the arrangements at the template's tap pitch ----------------------------
# flow/drc.tcl's procs in a child interpreter (its main part does not run)
proc drc_kid {} {
    if {![info exists ::drc_kid]} {
        set i [interp create]
        $i eval [list set argv0 harness]
        $i eval {set argv {}}
        $i eval [list source [file join [Troot] flow drc.tcl]]
        set ::drc_kid $i
    }
    return $::drc_kid
}
# the gap two taps leave at the template's pitch, in sites, from the
# template and the built tap's GDS boundary
proc drc_gap {} {
    set i [drc_kid]
    set tap [T tap cell]
    lassign [$i eval [list gds_cell_width [file join [Troot] build $tap $tap.gds] $tap]] tw
    set ts [$i eval [list in_sites $tw tap]]
    set ps [$i eval [list in_sites [T tap pitch] pitch]]
    return [list $ps $ts [expr {$ps - $ts}]]
}
# pitch_row on a cell NS sites wide, a 1-site fill: {n k items}
proc drc_row {ns} {
    lassign [drc_gap] ps ts gap
    set r [[drc_kid] eval [list pitch_row X $ns [T tap cell] $ts F 1 $ps]]
    return [list [dict get $r n] [dict get $r k] [dict get $r items]]
}
# the widths at each side of the limits: half the gap (two copies fit,
# abutted), one site more (exactly one, the rest fill), the gap (one, no
# fill) and one site more than the gap (none: an error)
test drc_pitch_two_fit {
    lassign [drc_gap] ps ts gap
    set ns [expr {$gap / 2}]
    lassign [drc_row $ns] n k items
    assert {$n == 2 && $k == $gap - 2 * $ns} "$ns sites of $gap: $n copies, $k fill"
    set tap [T tap cell]
    set want [list [list $tap 0] {X 0} {X 0} {*}[lrepeat $k {F 0}] [list $tap 0] {X h} {X h} {*}[lrepeat $k {F 0}] [list $tap 0]]
    assert {$items eq $want} $items
    puts "gap $gap sites (pitch $ps, tap $ts): $ns sites -> $n copies, $k fill per gap: [[drc_kid] eval [list row_text $items]]"
}
test drc_pitch_one_fits_past_two {
    lassign [drc_gap] ps ts gap
    set ns [expr {$gap / 2 + 1}]
    lassign [drc_row $ns] n k items
    assert {$n == 1 && $k == $gap - $ns} "$ns sites of $gap: $n copies, $k fill"
    set tap [T tap cell]
    assert {$items eq [list [list $tap 0] {X 0} {*}[lrepeat $k {F 0}] [list $tap 0] {X h} {*}[lrepeat $k {F 0}] [list $tap 0]]} $items
    puts "$ns sites -> [[drc_kid] eval [list row_text $items]]"
}
test drc_pitch_one_fits_the_gap {
    lassign [drc_gap] ps ts gap
    lassign [drc_row $gap] n k items
    assert {$n == 1 && $k == 0} "$gap sites of $gap: $n copies, $k fill"
}
test drc_pitch_none_fits_errors {
    lassign [drc_gap] ps ts gap
    set ns [expr {$gap + 1}]
    assert {[catch {drc_row $ns} e]} "a cell of $ns sites in a gap of $gap was placed"
    assert {[string match "*does not fit between two*cannot place it*" $e]} $e
}
test drc_pitch_rest_not_fill_errors {
    # the sites left beside the copies not a whole number of 2-site fills
    lassign [drc_gap] ps ts gap
    assert {[catch {[drc_kid] eval [list pitch_row X [expr {$gap - 1}] T $ts F 2 $ps]} e]} "odd rest filled"
    assert {[string match "*not a whole number of F*" $e]} $e
}
test drc_pitch_rows_placed {
    # the placements: x abutted from the widths, the middle row mirrored
    # about x and the second gap's copies mirrored in x
    set i [drc_kid]
    set rows [list {{T 0} {X 0} {T 0} {X h} {T 0}} {{T 0} {X 0} {T 0} {X h} {T 0}}]
    set p [$i eval [list rows_places $rows {T 2 X 3}]]
    set s [T site width]; set H [T row height]
    set want {}
    foreach r {0 1} {
        set x 0
        foreach c {T X T X T} o [expr {$r ? {v v v 180 v} : {0 0 0 h 0}}] {
            lappend want [list $c $o [format %.3f [expr {$x * $s}]] [format %.3f [expr {$r * $H}]]]
            incr x [expr {$c eq "T" ? 2 : 3}]
        }
    }
    assert {$p eq $want} "$p\n$want"
}

# the gate on a tap pitch in a copy's template: TAP as the cell, a pitch of
# TS + TS - 1 sites leaves a gap one site short (the gate fails, saying the
# cell does not fit), TS + TS sites an exact fit (the gate passes)
proc drc_pitch_tree {name sites} { return [tree_tap_pitch [drc_tree $name] $sites] }
test drc_pitch_too_narrow_fails {
    lassign [drc_gap] ps ts gap
    set d [drc_pitch_tree drc_pitch_narrow [expr {2 * $ts - 1}]]
    set out [copy_fail $d drc.tcl [T tap cell]]
    assert {[string match "*does not fit between two*cannot place it*" $out]} $out
}
test drc_pitch_exact_passes {
    lassign [drc_gap] ps ts gap
    set d [drc_pitch_tree drc_pitch_exact [expr {2 * $ts}]]
    set out [copy_pass $d drc.tcl [T tap cell]]
    set tap [T tap cell]
    assert {[string match "*array: 3 rows of $tap x3 | $tap (mirrored in x) | $tap *" $out]} $out
}
test drc_pitch_not_sites_fails {
    # a pitch that is no whole number of sites: the gate cannot place
    set d [drc_tree drc_pitch_garbled]
    set tf [file join $d tech template.tcl]
    set t [slurp $tf]
    assert {[regsub {(dict set table tap pitch\s+)[0-9.]+} $t "\\1[expr {[T tap pitch] + [T site width] / 2}]" t] == 1}
    spit $tf $t
    set out [copy_fail $d drc.tcl fill_1]
    assert {[string match "*tap pitch*not a whole number of sites*" $out]} $out
}
test drc_missing_fill_gds_fails {
    set d [drc_tree drc_nofill]
    file delete [file join $d build fill_1 fill_1.gds]
    set out [copy_fail $d drc.tcl [T tap cell]]
    assert {[string match "*GDS missing*fill_1*" $out]} $out
}
# the gate's report names the arrangements it built
test drc_report_names_arrangement {
    set r [slurp [file join [Troot] build pterf_1 drc.rpt]]
    assert {[regexp -line {^  array: 3 rows of tap_1 \| pterf_1 \| fill_1 x\d+ \| tap_1 \| pterf_1 \(mirrored in x\) \| fill_1 x\d+ \| tap_1 } $r]} $r
}
