# Each worst, least or greatest value of the flow that is judged, reported or
# written, on unequal inputs written in the test, in both orders (a swap of min and
# max, or of first and last, must make a case fail), and the checks over
# several items with one item just past its limit while the rest pass.
# Each case names the place of the flow (file:proc) it covers; the
# reductions that other test files cover are not repeated here.
#
# The flow files are loaded into child interpreters so that their procs do
# not meet: files with a main guard are sourced; for files whose gate runs
# when sourced (lvs, kdrc, block) only their top-level `proc` commands are
# evaluated.

# a child interpreter with common.tcl loaded and argv0 not a flow script
proc child {} {
    set i [interp create]
    $i eval [list set argv0 harness]
    $i eval {set argv {}}
    $i eval [list source [file join [Troot] flow common.tcl]]
    return $i
}
# the top-level commands of a Tcl text (comments dropped)
proc top_cmds {text} {
    set out {}; set cur ""
    foreach line [split $text \n] {
        if {$cur eq "" && [regexp {^\s*(#|$)} $line]} continue
        append cur $line \n
        if {[info complete $cur]} { lappend out $cur; set cur "" }
    }
    return $out
}
# a child holding flow/FILE: sourced (FILE has a main guard) or, with
# procs_only, only its top-level procs
array set ::kids {}
proc kid {file {procs_only 0}} {
    if {[info exists ::kids($file)]} { return $::kids($file) }
    set i [child]
    set path [file join [Troot] flow $file]
    if {$procs_only} {
        foreach c [top_cmds [slurp $path]] {
            if {[string match "proc *" [string trimleft $c]]} { $i eval $c }
        }
    } else {
        $i eval [list source $path]
    }
    set ::kids($file) $i
    return $i
}
proc near_eq {a b {eps 1e-12}} { return [expr {abs($a - $b) <= $eps * max(1.0, abs($a), abs($b))}] }

# ============================== flow/spice.tcl ==============================
# spice.tcl:sp_pclk_levels - the PCLK amplitude is the lesser of the room
# below and above the bias (VO, VDD - VO); a bias below and above half
# supply puts the lesser on either side
test reduce_sp_pclk_swing_lesser_room {
    set i [kid spice.tcl]
    set vdd [$i eval {Tcorner tt vdd}]
    set old [$i eval {T limit pclk_bias}]
    try {
        foreach bias {0.3 0.7} {
            $i eval [list dict set ::joulatch::table limit pclk_bias $bias]
            lassign [$i eval {sp_pclk_levels tt}] vo va
            assert {[near_eq $vo [expr {$bias*$vdd}]]} "bias $bias: vo $vo"
            assert {[near_eq $va [expr {0.3*$vdd}]]} "bias $bias: amplitude $va, want the lesser room [expr {0.3*$vdd}]"
        }
    } finally { $i eval [list dict set ::joulatch::table limit pclk_bias $old] }
}
# spice.tcl:interp1 (sim.tcl:dict_at outside the char range) - outside the
# range the nearest end's ratio: the first end below, the last end above
# (end ratios unequal, 10 and 5)
test reduce_sp_interp1_nearest_end {
    set i [kid spice.tcl]
    assert {[near_eq [$i eval {interp1 {1 2 4} {10 30 20} 0.5 1}] 5]} "below: first end's ratio"
    assert {[near_eq [$i eval {interp1 {1 2 4} {10 30 20} 8 1}] 40]} "above: last end's ratio"
}

# ============================== flow/char.tcl ===============================
# char.tcl:char_index (and char_run's max_freq = frequency of [lindex slews
# 0], its middle load mid_of) - the index ascending whatever the order of
# the template's lists: the first slew is the least (the greatest
# frequency), loads and D slews ascending; with the extra frequencies
# above f_max and below f_min, in both orders
test reduce_char_index_ascending {
    set i [kid char.tcl]
    set keep [$i eval {list [T char f_extra] [T char loads] [T char dslews]}]
    try {
        foreach fx {{2e7 5e5} {5e5 2e7}} loads {{9e-15 1e-15 3e-15} {1e-15 9e-15 3e-15}} ds {{15e-9 1e-9 5e-9} {5e-9 15e-9 1e-9}} {
            $i eval [list dict set ::joulatch::table char f_extra $fx]
            $i eval [list dict set ::joulatch::table char loads $loads]
            $i eval [list dict set ::joulatch::table char dslews $ds]
            set idx [$i eval char_index pterf_1]
            set sl [dict get $idx slews]
            assert {$sl eq [lsort -real $sl]} "slews not ascending: $sl"
            assert {[near_eq [$i eval [list sp_slew_freq [lindex $sl 0]]] 2e7 1e-9]} "first slew is not that of the greatest frequency: $sl"
            assert {[near_eq [$i eval [list sp_slew_freq [lindex $sl end]]] 5e5 1e-9]} "last slew is not that of the least frequency: $sl"
            assert {[dict get $idx loads] eq {1e-15 3e-15 9e-15}} "loads [dict get $idx loads]"
            assert {[$i eval [list mid_of [dict get $idx loads]]] eq "3e-15"}
            assert {[dict get $idx dslews] eq {1e-9 5e-9 15e-9}} "dslews [dict get $idx dslews]"
        }
    } finally {
        lassign $keep a b c
        $i eval [list dict set ::joulatch::table char f_extra $a]
        $i eval [list dict set ::joulatch::table char loads $b]
        $i eval [list dict set ::joulatch::table char dslews $c]
    }
}
# char.tcl:char_index of a square-clocked flop - its clock transitions
# ascending whatever the order of T square slews, the specification's
# slowest ramp (limit dffpg_ramp_max) the greatest, every point at T pclk
# f_min; char_run's max_freq is the greatest of those frequencies
test reduce_char_index_square_ascending {
    set i [kid char.tcl]
    set sq [lindex [lmap c [$i eval cells] { if {[$i eval [list cell_get $c kind]] ne "flop" || [$i eval [list cell_get $c clocking]] ne "square"} continue; set c }] 0]
    assert {$sq ne ""} "no square-clocked flop in the template"
    set keep [$i eval {T square slews}]
    try {
        foreach sl {{40e-9 1e-9 10e-9} {10e-9 40e-9 1e-9}} {
            $i eval [list dict set ::joulatch::table square slews $sl]
            set got [dict get [$i eval [list char_index $sq]] slews]
            assert {$got eq [lsort -real $got]} "slews not ascending: $got"
            assert {[near_eq [lindex $got end] [$i eval {T limit dffpg_ramp_max}] 1e-9]} "the greatest is not the slowest ramp: $got"
            assert {[near_eq [lindex $got 0] 1e-9 1e-9]} "the least is not the sharp clock: $got"
            foreach s $got { assert {[near_eq [$i eval [list char_freq $sq $s]] [$i eval {T pclk f_min}] 1e-9]} "$s at [$i eval [list char_freq $sq $s]] Hz" }
        }
    } finally {
        $i eval [list dict set ::joulatch::table square slews $keep]
    }
}
# char.tcl:bis_block (hold) - the failing end of the hold bracket is the
# greater of the template's bracket end and the earliest edge the D pulse
# allows (-hold_lead T + 1.5 ramps): each of the two the greater in turn
test reduce_char_hold_fail_end_greater {
    set i [kid char.tcl]
    set f 5e6; set T [expr {1.0/$f}]
    set bf [lindex [$i eval {T char hold_bracket}] 0]
    set lead [expr {[$i eval {T char hold_lead}]*$T}]
    foreach ds {1e-9 60e-9} {
        set r [$i eval [list sp_ramp $ds]]
        set a [expr {$bf*$T}]; set b [expr {-$lead + 1.5*$r}]
        set info [lindex [$i eval [list bis_block h pterf_1 hold rise tt $f [$i eval [list sp_sine_slew $f]] $ds 8]] 1]
        set want [expr {$a > $b ? $a : $b}]
        assert {[near_eq [dict get $info fail0] $want]} "ds $ds: fail0 [dict get $info fail0], bracket end $a, pulse limit $b"
    }
    # the two D transitions put the greater on different sides
    set r1 [$i eval {sp_ramp 1e-9}]; set r2 [$i eval {sp_ramp 60e-9}]
    assert {($bf*$T > -$lead + 1.5*$r1) && ($bf*$T < -$lead + 1.5*$r2)} "the case does not try both orders"
}

# ============================== flow/liberty.tcl ============================
# liberty.tcl:lib::interp1 - the index tolerance is 1e-9 of the greater end
# magnitude (ends unequal in magnitude, the greater first and last), and
# the interpolation weight is clamped to 0..1
test reduce_lib_interp1_eps_and_clamp {
    set i [kid writers.tcl]
    # greater magnitude at the far end: x just past the near end by 2e-9 is inside 4e-9
    assert {[near_eq [$i eval {lib::interp1 {1 4} {0 3} [expr {1 - 2e-9}]}] 0]} "within 1e-9 x 4 below 1"
    assert {[catch {$i eval {lib::interp1 {1 4} {0 3} [expr {1 - 5e-9}]}}]} "5e-9 below 1 is outside"
    # greater magnitude at the first end
    assert {[near_eq [$i eval {lib::interp1 {-4 -1} {0 3} [expr {-1 + 2e-9}]}] 3]} "within 1e-9 x 4 above -1"
    assert {[catch {$i eval {lib::interp1 {-4 -1} {0 3} [expr {-1 + 5e-9}]}}]} "5e-9 above -1 is outside"
    # clamped: just past either end gives that end's value exactly
    assert {[$i eval {lib::interp1 {1 4} {0 3} [expr {4 + 2e-9}]}] == 3}
    assert {[$i eval {lib::interp1 {1 4} {7 3} [expr {1 - 2e-9}]}] == 7}
}

# ============================== flow/writers.tcl ============================
# writers.tcl:delay_at_point (Verilog specify, datasheet, the load named in
# the Verilog header) - the delay at the least load of index_2, the index
# in both orders
test reduce_delay_at_least_load_both_orders {
    set i [kid writers.tcl]
    set up [dict create i1 {1 2} i2 {1 3 9} values {{10 20 30} {12 22 32}}]
    set dn [dict create i1 {1 2} i2 {9 3 1} values {{30 20 10} {32 22 12}}]
    assert {[near_eq [$i eval [list delay_at_point $up 1.5]] 11]} "ascending loads"
    assert {[near_eq [$i eval [list delay_at_point $dn 1.5]] 11]} "descending loads"
    assert {[$i eval [list lib::least [dict get $dn i2]]] == 1}
}
# writers.tcl:constraint_at_point (Verilog $setuphold, datasheet) - the
# greatest over both D edges and every D transition: the greatest in the
# rise table and in the fall table, first and last column, negative values
test reduce_constraint_greatest_both_orders {
    set i [kid writers.tcl]
    proc ct {rows} { return [dict create i1 {1 2} i2 {1 5} values $rows] }
    foreach {rise fall want} {
        {{3 4} {3 4}}   {{5 1} {5 1}}   5
        {{5 1} {5 1}}   {{3 4} {3 4}}   5
        {{1 3} {1 3}}   {{2 -1} {2 -1}} 3
        {{-3 -2} {-3 -2}} {{-1 -4} {-1 -4}} -1
        {{-1 -4} {-1 -4}} {{-3 -2} {-3 -2}} -1
    } {
        set got [$i eval [list constraint_at_point [ct $rise] [ct $fall] 1.5]]
        assert {[near_eq $got $want]} "rise {$rise} fall {$fall}: $got, want $want"
    }
}
# writers.tcl:check_lef - lines compared up to the longer file's length: a
# LEF with one more (repeated) last line fails, whichever side has it
source [file join [Troot] tests cases lib_tree.tcl]
test reduce_check_lef_longer_side_both_orders {
    foreach side {committed regenerated} {
        set d [example_tree reduce_lef_$side]
        set b [file join $d build pterf_1 pterf_1.lef]
        set c [file join $d cells pterf_1 pterf_1.lef]
        file copy -force $b $c
        wpass $d check-lef pterf_1
        set f [expr {$side eq "committed" ? $c : $b}]
        spit $f "[string trimright [slurp $f]]\nEND LIBRARY\n"
        wfail $d check-lef pterf_1
    }
}

# ============================== flow/layout.tcl =============================
# layout.tcl:pts_bbox (every extent the layout gate judges: boundary,
# nsdm top, psdm bottom, nwell, tap margins) - least and greatest x and y
# over the points of several shapes, in both orders
test reduce_pts_bbox_both_orders {
    set i [kid layout.tcl]
    set a {0 5 3 5 3 1 0 1}; set b {-1 2 4 2 4 7 -1 7}
    assert {[$i eval [list pts_bbox [concat $a $b]]] eq {-1 1 4 7}}
    assert {[$i eval [list pts_bbox [concat $b $a]]] eq {-1 1 4 7}}
    assert {[$i eval [list pts_bbox {3 1 0 5}]] eq {0 1 3 5}}
}
# layout.tcl:implant_misses - the implant boundary at implant_y.  For each
# layer and kind (a cell with devices: nsdm below, psdm above; a tap the
# other way round): the rectangle of the template (inset to W - inset, up
# to or from implant_y) passes; its edge 0.005 um above or below implant_y
# fails, and 0.0004 um off (within the gate's 0.0005) passes; the shape cut
# in two passes, and with one of the two moved 0.005 um either way (first
# and last) fails while the other still reaches implant_y (the coverage
# term); a gap of 0.01 um along implant_y fails; each of the four insets
# 0.005 um short fails.
proc imp_want {kind ln} {
    set iy [T well implant_y]; set in [T well implant_inset]; set H [T row height]
    set W [expr {$kind eq "tap" ? 0.96 : 4.80}]
    set below [expr {($ln eq "nsdm") != ($kind eq "tap")}]
    set r [expr {$below ? [list $in $in [expr {$W - $in}] $iy] : [list $in $iy [expr {$W - $in}] [expr {$H - $in}]]}]
    return [list $W $H $iy $in $below $r]
}
# rectangle R with its edge facing implant_y (the top when BELOW, else the
# bottom) moved by D um
proc imp_move {r below d} {
    set k [expr {$below ? 3 : 1}]
    return [lreplace $r $k $k [expr {[lindex $r $k] + $d}]]
}
test reduce_implant_edge_at_implant_y {
    set i [kid layout.tcl]
    foreach {ln kind} {nsdm flop psdm flop psdm tap nsdm tap} {
        lassign [imp_want $kind $ln] W H iy in below r
        set call [list implant_misses $ln $kind]
        set tail [list $iy $in $W $H]
        assert {[$i eval [concat $call [list [list $r]] $tail]] eq ""} "$ln $kind: the template's rectangle must pass"
        # what it measured
        $i eval [concat $call [list [list $r]] $tail meas]
        set meas [$i eval set meas]
        assert {[string match "*edge at y [format %.4f $iy] (implant_y $iy)*" $meas]} "$ln $kind: $meas"
        foreach d {0.005 -0.005} {
            set got [$i eval [concat $call [list [list [imp_move $r $below $d]]] $tail]]
            assert {[string match "*FAIL: $ln * edge at y *, not at implant_y*" [join $got]]} "$ln $kind moved $d: $got"
        }
        foreach d {0.0004 -0.0004} {
            assert {[$i eval [concat $call [list [list [imp_move $r $below $d]]] $tail]] eq ""} "$ln $kind moved $d (within the gate's rounding) must pass"
        }
        # two shapes cut at x = 0.5 (the rectangle's halves)
        lassign $r x1 y1 x2 y2
        set a [list $x1 $y1 0.5 $y2]; set b [list 0.5 $y1 $x2 $y2]
        assert {[$i eval [concat $call [list [list $a $b]] $tail]] eq ""} "$ln $kind: two halves must pass"
        foreach d {0.005 -0.005} {
            set bad [imp_move $b $below $d]
            foreach rects [list [list $a $bad] [list $bad $a]] {
                set got [$i eval [concat $call [list $rects] $tail]]
                assert {[llength $got] >= 1} "$ln $kind: one half moved $d must fail"
                # moved away from the layer's side: the edge stays at implant_y
                # (the other half) and the coverage along it misses
                set away [expr {$below ? $d < 0 : $d > 0}]
                if {$away} {
                    assert {[llength $got] == 1 && [string match "*FAIL: $ln covers * of the * um along implant_y*" [lindex $got 0]]} "$ln $kind half moved $d: $got"
                } else {
                    assert {[string match "*FAIL: $ln * edge at y *, not at implant_y*" [join $got]]} "$ln $kind half moved $d: $got"
                }
            }
        }
        # a gap of 0.01 um along implant_y
        set g [list [list $x1 $y1 0.5 $y2] [list 0.51 $y1 $x2 $y2]]
        set got [$i eval [concat $call [list $g] $tail]]
        assert {[llength $got] == 1 && [string match "FAIL: $ln covers * of the * um along implant_y*" [lindex $got 0]]} "$ln $kind gap: $got"
        # the insets: each edge 0.005 um short of it (the other edges as they are)
        foreach {k d want} {0 -0.005 "to a side" 2 0.005 "to a side" 1 -0.005 "to the top or bottom" 3 0.005 "to the top or bottom"} {
            # the edge at implant_y is not an inset edge
            if {($below && $k == 3) || (!$below && $k == 1)} continue
            set bad [lreplace $r $k $k [expr {[lindex $r $k] + $d}]]
            set got [$i eval [concat $call [list [list $bad]] $tail]]
            assert {[llength $got] == 1 && [string match "*FAIL: $ln closer than the implant inset $in um $want*" [lindex $got 0]]} "$ln $kind inset edge $k: $got"
            set ok [lreplace $r $k $k [expr {[lindex $r $k] + ($d > 0 ? 0.0004 : -0.0004)}]]
            assert {[$i eval [concat $call [list [list $ok]] $tail]] eq ""} "$ln $kind inset edge $k 0.0004 short must pass"
        }
    }
}
# layout.tcl:implant_misses - no shapes fails; a rectangle that is not four
# numbers in order, or a non-number for implant_y, is an error (the gate
# then fails)
test reduce_implant_garbled_input_fails {
    set i [kid layout.tcl]
    lassign [imp_want flop nsdm] W H iy in below r
    assert {[$i eval [list implant_misses nsdm flop {} $iy $in $W $H]] eq [list "FAIL: nsdm: no shapes"]}
    foreach bad [list [lrange $r 0 2] [lreplace $r 0 0 x] [list [lindex $r 2] [lindex $r 1] [lindex $r 0] [lindex $r 3]]] {
        assert {[catch {$i eval [list implant_misses nsdm flop [list $r $bad] $iy $in $W $H]}]} "rectangle '$bad' must be an error"
    }
    assert {[catch {$i eval [list implant_misses nsdm flop [list $r] nokit $in $W $H]}]} "implant_y 'nokit' must be an error"
    assert {[catch {$i eval [list implant_misses ndiff flop [list $r] $iy $in $W $H]}]} "layer ndiff must be an error"
}

# ============================== flow/lvs.tcl ================================
# lvs.tcl:setup_tolerance - a later tolerance line for a model replaces an
# earlier one (netgen's order): the group line and a line naming the model
# itself, each one last in turn
test reduce_lvs_setup_later_line_wins {
    set i [kid lvs.tcl 1]
    set d [scratch reduce_lvs_setup]
    set group "set devices {}\nlappend devices M1 M2\nproperty \"-circuit1 \$dev\" tolerance {w 0.01} {l 0.01}\nproperty \"-circuit2 \$dev\" tolerance {w 0.01} {l 0.01}\n"
    set own "property \"-circuit1 M1\" tolerance {w 0.02}\n"
    spit [file join $d a.tcl] "$group$own"
    spit [file join $d b.tcl] "$own$group"
    set ta [$i eval [list setup_tolerance [file join $d a.tcl] M1]]
    set tb [$i eval [list setup_tolerance [file join $d b.tcl] M1]]
    assert {[dict get $ta w 1] == 0.02} "own line last: [dict get $ta w 1]"
    assert {[dict get $tb w 1] == 0.01} "group line last: [dict get $tb w 1]"
    assert {[dict get $ta l 1] == 0.01 && [dict get $ta w 2] == 0.01}
    # the other model of the group keeps the group's value in both files
    assert {[dict get [$i eval [list setup_tolerance [file join $d a.tcl] M2]] w 1] == 0.01}
}
# lvs.tcl:tolerance_misses - over W/L and both circuits: one term just past
# the specification's limit on either side while the other three equal it
test reduce_lvs_tolerance_one_term {
    set i [kid lvs.tcl 1]
    set lim [T limit lvs_tolerance]
    set all [dict create w {1 0 2 0} l {1 0 2 0}]
    foreach k {w l} { foreach s {1 2} { dict set all $k $s $lim } }
    lassign [$i eval [list tolerance_misses M $all $lim]] seen bad
    assert {[llength $seen] == 4 && ![llength $bad]} "all at the limit: $bad"
    foreach k {w l} {
        foreach s {1 2} {
            foreach f {1.01 0.99} {
                set t $all
                dict set t $k $s [expr {$lim * $f}]
                lassign [$i eval [list tolerance_misses M $t $lim]] seen bad
                assert {[llength $bad] == 1 && [string match "M $k (circuit $s) *" [lindex $bad 0]]} "$k circuit $s x$f: $bad"
            }
        }
    }
}
# lvs.tcl:final_result and top_summary - the last 'Final result:' and the
# last summary of the top cell are read (netgen prints the top cell last),
# with the matching one first and last in turn; a summary of another cell
# after the top's is not taken
test reduce_lvs_last_result_and_summary {
    set i [kid lvs.tcl 1]
    set good "Final result: Circuits match uniquely.\n"
    set bad "Final result: Netlists do not match.\n"
    assert {[lindex [split [$i eval [list final_result "sub\n$good\ntop\n$bad"]] \n] 0] eq "Netlists do not match."}
    assert {[lindex [split [$i eval [list final_result "sub\n$bad\ntop\n$good"]] \n] 0] eq "Circuits match uniquely."}
    set s1 "Subcircuit summary:\nCircuit 1: top   |Circuit 2: top  \nNumber of devices: 2  |Number of devices: 2\nNetlists match uniquely.\n"
    set s2 "Subcircuit summary:\nCircuit 1: top   |Circuit 2: top  \nNumber of devices: 2  |Number of devices: 3\nNetlists do not match.\n"
    set so "Subcircuit summary:\nCircuit 1: sub   |Circuit 2: sub  \nNetlists match uniquely.\n"
    set a [$i eval [list top_summary "$s1$s2$so" top]]
    set b [$i eval [list top_summary "$s2$s1$so" top]]
    assert {[string match "*do not match*" $a] && ![string match "*Circuit 1: sub*" $a]} $a
    assert {[string match "*Netlists match uniquely*" $b] && ![string match "*do not match*" $b] && ![string match "*Circuit 1: sub*" $b]} $b
    assert {[$i eval [list top_summary $so top]] eq ""}
}

# ============================== flow/block.tcl ==============================
# block.tcl:drt_last_count - the detailed router's last iteration's count
# (the last line), the greater and the lesser last in turn
test reduce_block_drt_last_count_both_orders {
    set i [kid block.tcl 1]
    assert {[$i eval [list drt_last_count "Number of violations = 3\nx\nNumber of violations = 0\n"]] == 0}
    assert {[$i eval [list drt_last_count "Number of violations = 0\nx\nNumber of violations = 3\n"]] == 3}
    assert {[$i eval [list drt_last_count "no count here\n"]] eq ""}
}
# block.tcl:tap_row - the least tap x at the core's left edge, the greatest
# at its right edge, the greatest gap within the tap pitch; taps given in
# any order; one gap one DEF unit past the pitch (the wide gap first and
# last) fails, exactly the pitch passes; each end one unit off fails
test reduce_block_tap_row {
    set i [kid block.tcl 1]
    set dbu 1000; set p 14400; set tw 480; set x0 1920
    set x1 [expr {$x0 + 2*$p + $tw}]
    set xs [list $x0 [expr {$x0+$p}] [expr {$x0+2*$p}]]
    foreach o [list $xs [lreverse $xs] [list [lindex $xs 1] [lindex $xs 2] [lindex $xs 0]]] {
        lassign [$i eval [list tap_row $o $x0 $x1 $tw $p $dbu]] ends mg ok
        assert {$ends && $ok && [near_eq $mg 14.4]} "order {$o}: $ends $mg $ok"
    }
    foreach dx {1 -1} {
        set o [list $x0 [expr {$x0+$p+$dx}] [expr {$x0+2*$p}]]
        foreach q [list $o [lreverse $o]] {
            lassign [$i eval [list tap_row $q $x0 $x1 $tw $p $dbu]] ends mg ok
            assert {$ends && !$ok && [near_eq $mg 14.401]} "middle tap $dx: $ends $mg $ok"
        }
    }
    foreach o [list [list [expr {$x0+1}] [expr {$x0+$p}] [expr {$x0+2*$p}]] [list $x0 [expr {$x0+$p}] [expr {$x0+2*$p-1}]]] {
        lassign [$i eval [list tap_row [lreverse $o] $x0 $x1 $tw $p $dbu]] ends mg ok
        assert {!$ends && !$ok} "an end one unit off: {$o} $ends $ok"
    }
}

# ============================== flow/kdrc.tcl ===============================
# kdrc.tcl:deck_cond and deck_and - 'any' over the terms of a condition
# joined by || (a known true term wins over an unknown one, an unknown over
# false) and the state of a nested branch, each pair in both orders
test reduce_kdrc_cond_any_both_orders {
    set i [kid kdrc.tcl 1]
    set rd [dict create feol true]
    proc cond {i c rd} { return [$i eval [list apply {{c rd} { set vars [dict create]; deck_cond $c $rd vars }} $c $rd]] }
    foreach {c want} {
        {$feol == "true" || $beol == "true"} 1
        {$beol == "true" || $feol == "true"} 1
        {$feol == "true" || foo(1)} 1
        {foo(1) || $feol == "true"} 1
        {$beol == "true" || foo(1)} -1
        {foo(1) || $beol == "true"} -1
        {$beol == "true" || $offgrid == "true"} 0
    } {
        assert {[cond $i $c $rd] == $want} "'$c': [cond $i $c $rd], want $want"
    }
    foreach {a b want} {1 0 0  0 1 0  1 -1 -1  -1 1 -1  0 -1 0  -1 0 0  1 1 1} {
        assert {[$i eval [list deck_and $a $b]] == $want} "deck_and $a $b"
    }
}

# ============================== flow/klayout/xor.py =========================
# xor.py's closest kit cell per layer (least XOR area, reported by the XOR
# gate): on two stand-in kit cells made here (tests/cases/reduce_xor_kit.py)
# the least on diff is one cell and the least on poly the other, with the
# kit cells in both orders
test reduce_xor_closest_least_both_orders {
    need_tool klayout
    set d [scratch reduce_xor]
    foreach order {near_first far_first} {
        set ours [file join $d ours.gds]; set kit [file join $d kit_$order.gds]; set res [file join $d res_$order.txt]
        exec klayout -b -r [file join [Troot] tests cases reduce_xor_kit.py] -rd ours=$ours -rd cell=pterf_1 \
            -rd kit=$kit -rd order=$order 2>@1
        exec klayout -b -r [file join [Troot] flow klayout xor.py] -rd gds=$ours -rd cell=pterf_1 -rd kit=$kit \
            -rd layers=[list diff 65/20 poly 66/20] -rd boundary=81/4 -rd kit_boundary=[list 235/4 81/4] -rd out=$res 2>@1
        set t [slurp $res]
        assert {[regexp -line {^closest diff near r0 0\.000000 1$} $t]} "$order: diff\n$t"
        assert {[regexp -line {^closest poly far r0 0\.007500 1$} $t]} "$order: poly\n$t"
        assert {[regexp -line {^equal near r0 diff$} $t] && ![regexp -line {^equal far } $t]} "$order: equal lines\n$t"
    }
}

# ============================== flow/sta.tcl ================================
# sta.tcl's verdict over corners, checks and endpoints, on OpenSTA output
# written here (a stand-in `sta` that prints it; the gate's reading is what
# is tested, OpenSTA's own runs are in tests/t_sta.tcl): one slack just past
# zero (-0.0001) at one corner, check and endpoint while the rest pass, the
# failing endpoint first and last; the worst-slack line alone negative;
# zero slack passes; one endpoint missing; the clock period just past and
# just inside; one design-rule violation; an unexplained warning.
proc sta_tree {} {
    if {[info exists ::sta_tree]} { return $::sta_tree }
    set d [scratch_tree reduce_sta]
    set B [T block name]
    file mkdir [file join $d build lib] [file join $d build $B] [file join $d bin]
    foreach c [T corners] {
        spit [file join $d build lib [Tcorner $c lib].lib] "stand-in file of tests/t_reduce.tcl\n"
        spit [file join $d build $B ${B}_$c.spef] "stand-in file of tests/t_reduce.tcl\n"
    }
    spit [file join $d build $B $B.routed.v] "stand-in file of tests/t_reduce.tcl\n"
    spit [file join $d build $B $B.sdc] "stand-in file of tests/t_reduce.tcl\n"
    set ::sta_tree $d
    return $d
}
# the output lines: a clock line per chain of the template's `block
# chains` (but those named in noclock), per corner and check the paths {pin slack} and the worst line,
# done; OVR: dict of changes {corner kind} -> {paths worst}, where the
# endpoints PATHS does not name (the other chains') follow its first path
# at slack 1.0000, so its first and last paths stay first and last
proc sta_text {args} {
    array set o {period 200.0000 extra {} done 1 drop {} noclock {}}
    array set o $args
    set ends {}
    set t ""
    foreach ch [T block chains] {
        if {[dict get $ch clock] ni $o(noclock)} {
            append t "JOULATCH clock [dict get $ch clock] period $o(period)\n"
        }
        lappend ends [dict get $ch out]
        foreach {inst c} [dict get $ch flops] { lappend ends $inst/[cell_get $c data] }
    }
    foreach c [T corners] {
        foreach kind {setup hold} {
            set paths {}
            foreach e $ends { if {"$c $kind $e" ni $o(drop)} { lappend paths [list $e 1.0000] } }
            set worst 1.0000
            if {[info exists o($c,$kind)]} {
                lassign $o($c,$kind) paths worst
                set named [lmap p $paths {lindex $p 0}]
                set rest {}
                foreach e $ends { if {$e ni $named} { lappend rest [list $e 1.0000] } }
                set paths [linsert $paths 1 {*}$rest]
            }
            foreach p $paths { append t "JOULATCH path $c $kind [lindex $p 0] [lindex $p 1]\n" }
            append t "JOULATCH worst $c $kind $worst\n"
        }
    }
    append t $o(extra)
    if {$o(done)} { append t "JOULATCH sta done\n" }
    return $t
}
# run the copy's gate with the stand-in printing TEXT; returns {rc out}
proc sta_with {text} {
    set d [sta_tree]
    set out [file join $d bin sta.out]
    spit $out $text
    set s [file join $d bin sta]
    spit $s "#!/bin/sh\n# stand-in OpenSTA of tests/t_reduce.tcl: prints a fixed text\ncat '$out'\n"
    file attributes $s -permissions 0755
    return [with_path "[file join $d bin]:$::env(PATH)" { gate_run [file join $d flow sta.tcl] }]
}
proc sta_pass {text} {
    lassign [sta_with $text] rc out
    if {$rc != 0 || ![regexp {GATE sta: PASS} $out]} { error "must pass (rc $rc):\n$out" }
    return $out
}
proc sta_fail {text} {
    lassign [sta_with $text] rc out
    if {$rc == 0 || ![regexp {GATE sta: FAIL} $out]} { error "must fail (rc $rc):\n$out" }
    return $out
}
test reduce_sta_control_and_zero_passes {
    sta_pass [sta_text]
    set c [lindex [T corners] end]
    sta_pass [sta_text $c,hold [list {{Q_out 0.0000} {ff0/D 1.0000} {ff1/D 1.0000}} 0.0000]]
}
test reduce_sta_one_slack_past_each_corner_kind_both_orders {
    foreach c [T corners] {
        foreach kind {setup hold} {
            foreach paths [list {{Q_out -0.0001} {ff0/D 1.0000} {ff1/D 1.0000}} {{ff0/D 1.0000} {ff1/D 1.0000} {Q_out -0.0001}}] {
                set out [sta_fail [sta_text $c,$kind [list $paths 0.5000]]]
                assert {[regexp "$c $kind Q_out: slack -0.0001 ns \\(negative\\)" $out]} $out
                assert {[llength [regexp -all -inline {\(negative\)} $out]] == 1} "only one slack negative:\n$out"
            }
        }
    }
}
test reduce_sta_worst_line_alone_past {
    foreach c [T corners] {
        foreach kind {setup hold} {
            sta_fail [sta_text $c,$kind [list {{Q_out 1.0000} {ff0/D 1.0000} {ff1/D 1.0000}} -0.0001]]
        }
    }
}
test reduce_sta_one_endpoint_missing {
    foreach c [T corners] {
        set out [sta_fail [sta_text drop [list "$c setup ff1/D"]]]
        assert {[regexp "$c setup: endpoints" $out]} $out
    }
}
test reduce_sta_clock_period_edges {
    # the template's period in ns is 200; the gate allows 1e-6 of it
    sta_fail [sta_text period 200.0010]
    sta_fail [sta_text period 199.9990]
    sta_pass [sta_text period 200.0001]
    sta_pass [sta_text period 199.9999]
}
# every chain's clock once, no other clock: each chain's clock line missing
# in turn, reported twice, and a clock of no chain
test reduce_sta_clock_lines {
    foreach ch [T block chains] {
        set clk [dict get $ch clock]
        set out [sta_fail [sta_text noclock [list $clk]]]
        assert {[regexp "clock: $clk reported 0 times" $out]} $out
        set out [sta_fail [sta_text extra "JOULATCH clock $clk period 200.0000\n"]]
        assert {[regexp "clock: $clk reported 2 times" $out]} $out
    }
    set out [sta_fail [sta_text extra "JOULATCH clock nokit period 200.0000\n"]]
    assert {[regexp "clock: nokit is no chain's clock" $out]} $out
}
test reduce_sta_one_drv_violation {
    sta_pass [sta_text extra "max slew\nPin Limit Slew Slack\nff0/D 5.00 4.00 1.00 (MET)\n"]
    sta_fail [sta_text extra "max slew\nPin Limit Slew Slack\nff0/D 5.00 5.01 -0.01 (VIOLATED)\n"]
}
test reduce_sta_unexplained_warning_and_cut {
    sta_fail [sta_text extra "Warning: something not explained\n"]
    sta_fail [sta_text done 0]
}
# flow/sta.tcl: OpenSTA's worst-slack line must be the least endpoint slack;
# a worst line that names the greatest (or any other) slack fails, in both
# orders of the endpoints
test reduce_sta_worst_is_least_endpoint {
    foreach c [T corners] {
        foreach kind {setup hold} {
            foreach paths [list {{Q_out 2.0000} {ff0/D 1.0000} {ff1/D 3.0000}} {{ff1/D 3.0000} {ff0/D 1.0000} {Q_out 2.0000}}] {
                sta_pass [sta_text $c,$kind [list $paths 1.0000]]
                set out [sta_fail [sta_text $c,$kind [list $paths 3.0000]]]
                assert {[regexp "not the least endpoint slack" $out]} $out
                sta_fail [sta_text $c,$kind [list $paths 2.0000]]
            }
        }
    }
}
