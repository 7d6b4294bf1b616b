# Tests of flow/layout.tcl (the layout step and gate) on tap_1 and fill_1,
# each in its own copy of the tree under build/tests/.
source [file join [Troot] tests cases drc_copy.tcl]

test layout_tap_1_fill_1_pass {
    set d [tree_copy layout_base]
    foreach c {tap_1 fill_1} {
        set out [copy_pass $d layout.tcl $c]
        assert {[regexp {areaid.standardc \(81/4\): \d+ shapes, covering ([\d.]+) of ([\d.]+)} $out -> a b] && $a == $b} $out
        foreach ext {mag gds lef} { assert {[file size [file join $d build $c $c.$ext]] > 0} }
    }
    # the tap is two sites wide, the fill one
    assert {[string match "*SIZE 0.960 BY 3.330*" [slurp [file join $d build tap_1 tap_1.lef]]]}
    assert {[string match "*SIZE 0.480 BY 3.330*" [slurp [file join $d build fill_1 fill_1.lef]]]}
}

# the saved .mag keeps 81/4 when Magic reloads it (MASKHINTS_STDCELL repaired)
test layout_reload_keeps_stdcell {
    set d [tree_copy layout_reload]
    copy_pass $d layout.tcl tap_1
    set w [file join $d build tap_1 reload]
    file mkdir $w
    file copy [file join $d build tap_1 tap_1.mag] $w
    spit [file join $w reload.tcl] "cd [list $w]\nload tap_1\ngds write reload\nquit -noprompt\n"
    run_magic [file join $w reload.log] [file join $w reload.tcl]
    set ::env(JOULATCH_LIB) 1
    source [file join [Troot] flow layout.tcl]
    unset ::env(JOULATCH_LIB)
    lassign [gds_flat [gds_read [file join $w reload.gds]] tap_1] shapes
    set n 0
    foreach s $shapes { if {[lindex $s 0] == 81 && [lindex $s 1] == 4} { incr n } }
    assert {$n > 0} "81/4 lost after reloading the .mag"
}

# the copy's Magic-side script damaged by a patch (tests/cases/PATCH): the
# gate fails, and for the rows naming one, with that reason in its output
patch_cases tree_copy layout.tcl {
    layout_no_stdcell_fails  layout_no81  drc_layout_no_stdcell.patch {*FAIL: 81/4 does not cover*}
    layout_magic_crash_fails layout_crash drc_layout_crash.patch      {}
}
test layout_missing_draw_script_fails {
    set d [tree_copy layout_nodraw]
    file delete [file join $d cells fill_1 fill_1.tcl]
    copy_fail $d layout.tcl fill_1
}
test layout_garbled_draw_script_fails {
    set d [tree_copy layout_garbled]
    set f [file join $d cells fill_1 fill_1.tcl]
    spit $f "[string range [slurp $f] 0 800]\n\{ unbalanced"
    copy_fail $d layout.tcl fill_1
}
test layout_no_cell_width_fails {
    set d [tree_copy layout_nowidth]
    copy_edit [file join $d cells fill_1 fill_1.tcl] {set cell_width $W} {# cell_width not set (deliberate test bug)}
    copy_fail $d layout.tcl fill_1
}
test layout_unknown_cell_fails {
    set d [tree_copy layout_nocell]
    copy_fail $d layout.tcl nokit_cell
}
test layout_without_magic_fails {
    set d [tree_copy layout_nomagic]
    set bin [bare_bin [file join $d bin] tclsh]
    set rc [catch {exec env PATH=$bin tclsh [file join $d flow layout.tcl] fill_1 2>@1} out]
    assert {$rc != 0 && [regexp {GATE layout: FAIL} $out] && [string match "*magic*not found*" $out]} $out
}

# nwell at nwell_y passes (the original); 0.005 um lower or higher fails
test layout_nwell_low_fails {
    set d [tree_copy layout_nwell_low]
    case_run drc_layout_nwell.tcl $d -0.005
    set out [copy_fail $d layout.tcl fill_1]
    assert {[string match "*FAIL: nwell bottom edge*" $out]} $out
}
test layout_nwell_high_fails {
    set d [tree_copy layout_nwell_high]
    case_run drc_layout_nwell.tcl $d 0.005
    copy_fail $d layout.tcl fill_1
}
test layout_nwell_exact_passes {
    set d [tree_copy layout_nwell_exact]
    case_run drc_layout_nwell.tcl $d 0
    copy_pass $d layout.tcl fill_1
}

# tap nsdm: bottom at implant_y passes, 0.005 um below fails
test layout_tap_nsdm_at_implant_y_passes {
    set d [tree_copy layout_nsdm_in]
    case_run drc_layout_tap_shift.tcl $d ny [expr {[T well implant_y] + 0.33}]
    set out [copy_pass $d layout.tcl tap_1]
    assert {[string match "*nsdm (93/44): x 0.190..0.770, y 1.700..*" $out]} $out
}
test layout_tap_nsdm_below_implant_y_fails {
    set d [tree_copy layout_nsdm_out]
    case_run drc_layout_tap_shift.tcl $d ny [expr {[T well implant_y] + 0.325}]
    set out [copy_fail $d layout.tcl tap_1]
    assert {[string match "*FAIL: nsdm reaches below implant_y*" $out]} $out
}
# tap nsdm: edge_margin below the top edge passes (the original), 0.005 um
# closer fails
test layout_tap_nsdm_near_top_fails {
    set d [tree_copy layout_nsdm_top]
    case_run drc_layout_tap_shift.tcl $d ny [expr {[T row height] - [T tap edge_margin] - 0.33 + 0.005}]
    set out [copy_fail $d layout.tcl tap_1]
    assert {[string match "*FAIL: tap nsdm closer than * to the top or bottom edge*" $out]} $out
}
test layout_tap_nsdm_at_top_margin_passes {
    set d [tree_copy layout_nsdm_top_ok]
    case_run drc_layout_tap_shift.tcl $d ny [expr {[T row height] - [T tap edge_margin] - 0.33}]
    copy_pass $d layout.tcl tap_1
}
# tap implants: edge_margin from the sides passes (original), 0.005 um less fails
test layout_tap_implant_margin_fails {
    set d [tree_copy layout_margin]
    case_run drc_layout_tap_shift.tcl $d dx [expr {[T tap edge_margin] + 0.125 - 0.005}]
    set out [copy_fail $d layout.tcl tap_1]
    assert {[string match "*FAIL: tap * closer than*" $out]} $out
}
test layout_tap_implant_margin_exact_passes {
    set d [tree_copy layout_margin_ok]
    case_run drc_layout_tap_shift.tcl $d dx [expr {[T tap edge_margin] + 0.125}]
    copy_pass $d layout.tcl tap_1
}

# a signal pin on a track crossing passes; 0.005 um off in x or y fails
test layout_pin_on_track_passes {
    set d [tree_copy layout_pin_ok]
    case_run drc_layout_pin.tcl $d [T tracks x offset] [expr {[T tracks y offset] + 3 * [T tracks y pitch]}]
    set out [copy_pass $d layout.tcl fill_1]
    assert {[string match "*port 1 A on locali at 0.240,1.295 (track crossing: yes)*" $out]} $out
}
test layout_pin_off_track_x_fails {
    set d [tree_copy layout_pin_x]
    case_run drc_layout_pin.tcl $d [expr {[T tracks x offset] + 0.005}] [expr {[T tracks y offset] + 3 * [T tracks y pitch]}]
    set out [copy_fail $d layout.tcl fill_1]
    assert {[string match "*FAIL: signal pin A is not centred on a track crossing*" $out]} $out
}
test layout_pin_off_track_y_fails {
    set d [tree_copy layout_pin_y]
    case_run drc_layout_pin.tcl $d [T tracks x offset] [expr {[T tracks y offset] + 3 * [T tracks y pitch] - 0.005}]
    copy_fail $d layout.tcl fill_1
}

# the GDS reader refuses a truncated file
test layout_gds_reader_truncated {
    set d [tree_copy layout_reader]
    copy_pass $d layout.tcl fill_1
    set g [file join $d build fill_1 fill_1.gds]
    set f [open $g rb]; set b [read $f]; close $f
    set f [open $g wb]; puts -nonewline $f [string range $b 0 [expr {[string length $b] / 2}]]; close $f
    set ::env(JOULATCH_LIB) 1
    source [file join [Troot] flow layout.tcl]
    unset ::env(JOULATCH_LIB)
    set rc [catch {gds_read $g} msg]
    assert {$rc && [string match "*GDS*" $msg]} $msg
}

# the flop (its draw script reads the schematic netlist, made in the copy)
test layout_pterf_1 {
    set d [tree_copy layout_pterf]
    copy_pass $d netlist.tcl pterf_1
    copy_pass $d layout.tcl pterf_1
}
