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

# the saved .mag keeps 81/4 and the implants when Magic reloads it
# (MASKHINTS_STDCELL, _NSDM and _PSDM repaired)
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
    # and the implant rectangles (MASKHINTS_NSDM / _PSDM repaired): the GDS
    # written from the reloaded .mag has each boundary at implant_y
    set um [dict get [gds_read [file join $w reload.gds]] um]
    foreach {ln l dt} {nsdm 93 44 psdm 94 20} {
        set rects {}
        foreach s $shapes {
            if {[lindex $s 0] == $l && [lindex $s 1] == $dt} {
                lappend rects [lmap v [pts_bbox [lindex $s 2]] {expr {$v * $um}}]
            }
        }
        set m [implant_misses $ln tap $rects [T well implant_y] [T well implant_inset] [expr {2 * [T site width]}] [T row height]]
        assert {[llength $rects] > 0 && $m eq ""} "$ln after reloading the .mag: [llength $rects] shapes, $m"
    }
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

# every implant boundary at implant_y: the built cells pass and print the
# edges they measured (nsdm and psdm of a cell with devices and of a tap;
# none in the fill)
test layout_implants_at_implant_y_pass {
    set d [tree_copy layout_implants]
    copy_pass $d netlist.tcl pterf_1
    set iy [format %.4f [T well implant_y]]
    foreach {c kind} {pterf_1 flop tap_1 tap} {
        set out [copy_pass $d layout.tcl $c]
        foreach {ln which} [expr {$kind eq "tap" ? {nsdm bottom psdm top} : {nsdm top psdm bottom}}] {
            foreach src {GDS {saved .mag MASKHINTS_*}} {
                assert {[string match "*$src $ln: * $which edge at y $iy *" $out]} "$c $ln $src: $out"
            }
        }
    }
    set out [copy_pass $d layout.tcl fill_1]
    assert {[string match "*nsdm (93/44): none*psdm (94/20): none*" $out]} $out
}
# the wrapper's rectangles meeting 0.005 um above or below implant_y: both
# layers of a tap and of a cell with devices fail
foreach {tname cell dy} {tap_up tap_1 0.005 tap_down tap_1 -0.005 flop_up pterf_1 0.005 flop_down pterf_1 -0.005} {
    test layout_implant_y_${tname}_fails [list apply {{tname cell dy} {
        set d [tree_copy layout_iy_$tname]
        if {$cell ne "tap_1"} { copy_pass $d netlist.tcl $cell }
        case_run drc_layout_implant_shift.tcl $d iy $dy
        set out [copy_fail $d layout.tcl $cell]
        foreach ln {nsdm psdm} {
            assert {[string match "*FAIL: $ln * edge at y *, not at implant_y*" $out]} "$ln: $out"
        }
    }} $tname $cell $dy]
}
# the wrapper's rectangles 0.005 um closer to the edges than implant_inset
foreach cell {tap_1 pterf_1} {
    test layout_implant_inset_${cell}_fails [list apply {{cell} {
        set d [tree_copy layout_inset_$cell]
        if {$cell ne "tap_1"} { copy_pass $d netlist.tcl $cell }
        case_run drc_layout_implant_shift.tcl $d inset -0.005
        set out [copy_fail $d layout.tcl $cell]
        foreach ln {nsdm psdm} {
            assert {[string match "*FAIL: $ln closer than the implant inset * to a side*" $out]} "$ln: $out"
        }
    }} $cell]
}
# rectangles of another kind: a tap given those of a cell with devices, a
# cell with devices given a tap's, the fill given any
test layout_implant_tap_as_flop_fails {
    set d [tree_copy layout_kind_tap]
    case_run drc_layout_implant_shift.tcl $d kind flop
    set out [copy_fail $d layout.tcl tap_1]
    assert {[string match "*FAIL: nsdm bottom edge at y *, not at implant_y*" $out]} $out
}
test layout_implant_flop_as_tap_fails {
    set d [tree_copy layout_kind_flop]
    copy_pass $d netlist.tcl pterf_1
    case_run drc_layout_implant_shift.tcl $d kind tap
    set out [copy_fail $d layout.tcl pterf_1]
    assert {[string match "*FAIL: nsdm top edge at y *, not at implant_y*" $out]} $out
}
test layout_implant_fill_fails {
    set d [tree_copy layout_kind_fill]
    case_run drc_layout_implant_shift.tcl $d kind flop
    set out [copy_fail $d layout.tcl fill_1]
    assert {[string match "*FAIL: nsdm (93/44): * shapes in a fill cell*" $out]} $out
}
# the saved .mag's implant line left empty (as Magic 8.3.629 saves it):
# the GDS written before the save is right, the gate fails on the .mag
foreach ln {NSDM PSDM} {
    test layout_implant_mag_${ln}_empty_fails [list apply {{ln} {
        set d [tree_copy layout_norepair_$ln]
        case_run drc_layout_implant_shift.tcl $d norepair $ln
        set out [copy_fail $d layout.tcl tap_1]
        assert {[string match "*FAIL: saved .mag has no rectangles in MASKHINTS_$ln*" $out]} $out
    }} $ln]
}

# tap nsdm (the n-tap's own implant, grown 0.33 um below the tap's centre):
# at implant_y passes, 0.005 um below it fails
test layout_tap_nsdm_at_implant_y_passes {
    set d [tree_copy layout_nsdm_in]
    case_run drc_layout_tap_shift.tcl $d ny [expr {[T well implant_y] + 0.33}]
    set out [copy_pass $d layout.tcl tap_1]
    assert {[string match "*GDS nsdm: * x 0.1900..0.7700, y 1.7000..*" $out]} $out
}
test layout_tap_nsdm_below_implant_y_fails {
    set d [tree_copy layout_nsdm_out]
    case_run drc_layout_tap_shift.tcl $d ny [expr {[T well implant_y] + 0.325}]
    set out [copy_fail $d layout.tcl tap_1]
    assert {[string match "*FAIL: nsdm bottom edge at y 1.6950, not at implant_y*" $out]} $out
}
# tap nsdm: implant_inset below the top edge passes (the original), 0.005
# um closer fails
test layout_tap_nsdm_near_top_fails {
    set d [tree_copy layout_nsdm_top]
    case_run drc_layout_tap_shift.tcl $d ny [expr {[T row height] - [T well implant_inset] - 0.33 + 0.005}]
    set out [copy_fail $d layout.tcl tap_1]
    assert {[string match "*FAIL: nsdm closer than the implant inset * to the top or bottom edge*" $out]} $out
}
test layout_tap_nsdm_at_top_margin_passes {
    set d [tree_copy layout_nsdm_top_ok]
    case_run drc_layout_tap_shift.tcl $d ny [expr {[T row height] - [T well implant_inset] - 0.33}]
    copy_pass $d layout.tcl tap_1
}
# tap implants: implant_inset from the sides passes (original), 0.005 um less fails
test layout_tap_implant_margin_fails {
    set d [tree_copy layout_margin]
    case_run drc_layout_tap_shift.tcl $d dx [expr {[T well implant_inset] + 0.125 - 0.005}]
    set out [copy_fail $d layout.tcl tap_1]
    assert {[string match "*FAIL: * closer than the implant inset * to a side*" $out]} $out
}
test layout_tap_implant_margin_exact_passes {
    set d [tree_copy layout_margin_ok]
    case_run drc_layout_tap_shift.tcl $d dx [expr {[T well implant_inset] + 0.125}]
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
