# Tests of the Liberty reader/writer (flow/liberty.tcl), the Liberty writer
# and the check-lib gate (flow/writers.tcl).  Inputs: the example dicts and
# LEFs of tests/cases (example values written as text, not measured); damage by
# tests/cases/lib_damage.tcl on copies under build/tests/.
source [file join [Troot] tests cases lib_tree.tcl]
source [file join [Troot] flow liberty.tcl]

set LIBT {joulatch_tt.lib}
proc clib {d corner} { return [file join $d lib [Tcorner $corner lib].lib] }
proc blib {d corner} { return [file join $d build lib [Tcorner $corner lib].lib] }

# --- reader ----------------------------------------------------------------
test lib_reader_roundtrip {
    set d [example_committed lib_roundtrip]
    set a [lib::read_file [blib $d tt]]
    set b [lib::parse [lib::emit $a]]
    assert {$a eq $b} "emit of a parsed library must parse back to the same tree"
    set c [lib::group $a cell pterf_1]
    set tg [lib::timing [lib::group $c pin Q] PCLK rising_edge]
    set tab [lib::table [lib::one $tg cell_rise]]
    # example dict: cell_rise row 2 (40.96 ns), load 1 fF = 15e-9 s -> 15 (ns)
    assert {[lindex [dict get $tab values] 1 0] == 15.0}
    assert {[dict get $tab i1] eq {10.24 40.96 204.8}}
    assert {[lib::attr [lib::group $c pin D] capacitance] == 0.0019} "1.9 fF in pF"
}
test lib_reader_rejects_garbage {
    # texts written with < > for braces (kept balanced for Tcl)
    foreach {what text} {
        empty ""
        "missing semicolon" "library (x) < a : 1 >"
        "unterminated string" "library (x) < a : \"b ; >"
        "truncated" "library (x) < cell (y) < area : 1 ; >"
        "text after the end" "library (x) < > junk"
        "unterminated comment" "library (x) < /* a : 1 ; >"
        "stray character" "library (x) < a : 1 ; = >"
        "two libraries" "library (x) < > library (y) < >"
        "not a library" "cell (x) < >"
    } {
        set text [string map {< \{ > \}} $text]
        assert {[catch {lib::parse $text} e]} "$what must not parse"
    }
    assert {[catch {lib::nums "1, x, 3"}]} "a non-number in a list must fail"
    assert {[catch {lib::nums "1, nan"}]} "nan must fail"
    assert {![catch {lib::parse [string map {< \{ > \}} {library (x) < a : 1 ; /* c */ b (1, "p") ; g () < > >}]}]}
}
# each greatest/least of the writers: unequal inputs, both orders
test lib_greatest_least_both_orders {
    assert {[lib::greatest {1 2}] == 2}
    assert {[lib::greatest {2 1}] == 2}
    assert {[lib::greatest {-3e-9 -1e-9}] == -1e-9}
    assert {[lib::greatest {-1e-9 -3e-9}] == -1e-9}
    assert {[lib::least {1 2}] == 1}
    assert {[lib::least {2 1}] == 1}
    assert {[lib::least {-3e-9 -1e-9}] == -3e-9}
    assert {[lib::least {-1e-9 -3e-9}] == -3e-9}
    assert {[catch {lib::greatest {}}]}
}
test lib_interp {
    set xs {1 2 4}; set ys {10 20 0}
    assert {[lib::interp1 $xs $ys 1] == 10}
    assert {[lib::interp1 $xs $ys 1.5] == 15}
    assert {[lib::interp1 $xs $ys 3] == 10}
    assert {[lib::interp1 $xs $ys 4] == 0}
    assert {[catch {lib::interp1 $xs $ys 0.9}]} "no extrapolation below"
    assert {[catch {lib::interp1 $xs $ys 4.1}]} "no extrapolation above"
    set tab [dict create i1 {0 1} i2 {0 2} values {{0 2} {10 12}}]
    assert {abs([lib::interp2 $tab 0.5 1] - 6) < 1e-12}
    assert {[lib::interp2 $tab 1 0] == 10}
}

# --- the Liberty writer ---------------------------------------------------
test liberty_writer_units_and_reductions {
    set d [example_committed lib_units]
    set L [lib::read_file [blib $d tt]]
    assert {[lib::attr $L nom_voltage] == [Tcorner tt vdd]}
    assert {[lib::attr $L time_unit] eq "1ns"}
    set c [lib::group $L cell pterf_1]
    # area = LEF SIZE 7.68 x 3.33
    assert {abs([lib::attr $c area] - 7.68*3.33) < 1e-6}
    # greatest index written as max_transition / max_capacitance (examples ascending)
    assert {[lib::attr [lib::group $c pin D] max_transition] == 5}
    assert {[lib::attr [lib::group $c pin PCLK] max_transition] == 204.8}
    assert {[lib::attr [lib::group $c pin Q] max_capacitance] == 0.016}
    assert {[lib::attr [lib::one $c ff] clocked_on] eq "PCLK"}
    set S [lib::read_file [blib $d ss]]
    assert {[lib::attr $S nom_voltage] == [Tcorner ss vdd]}
    assert {[lindex $S 2 0] eq [Tcorner ss lib]}
    set tap [lib::group $L cell tap_1]
    assert {[llength [lib::groups $tap pin]] == 0 && [llength [lib::groups $tap pg_pin]] == [llength [cell_get tap_1 ports]]}
}
test liberty_writer_fails_without_lef {
    set d [example_tree lib_nolef]
    file delete [file join $d build pterf_1 pterf_1.lef]
    lassign [wrun $d liberty tt] rc out
    assert {$rc != 0} "no LEF must stop the writer: $out"
    assert {![file exists [blib $d tt]]}
}
test liberty_writer_fails_on_bad_dict {
    foreach {what old new} {
        garbled "cell pterf_1" "cell \{pterf_1"
        shape "{12e-9 14e-9 20e-9}" "{12e-9 14e-9}"
        "not a number" "15e-9 17e-9" "15e-9 x17"
        "vdd not the template's" "vdd 0.5" "vdd 0.55"
        "index descending" "index_load {1e-15 4e-15 16e-15}" "index_load {4e-15 1e-15 16e-15}"
    } {
        set d [example_tree lib_baddict]
        damage text [file join $d build pterf_1 char_tt.dict] $old $new
        lassign [wrun $d liberty tt] rc out
        assert {$rc != 0} "$what: the writer must fail: $out"
    }
    set d [example_tree lib_nodict]
    file delete [file join $d build pterf_1 char_tt.dict]
    lassign [wrun $d liberty tt] rc out
    assert {$rc != 0} "missing dict: $out"
}

# --- check-lib -------------------------------------------------------------
test checklib_clean_passes {
    set d [example_committed lib_clean]
    set out [wpass $d check-lib]
    assert {[regexp {tt: .* ([0-9]+) figures compared, 0 off} $out -> n] && $n > 50}
    assert {[regexp {ss: .* 0 off} $out]}
}
test checklib_halved_delay_fails {
    set d [example_committed lib_halved]
    damage lib-table [clib $d tt] pterf_1 Q rising_edge cell_rise 0.5
    set out [wfail $d check-lib]
    assert {[regexp {tt: .* 9 off their limit} $out]} $out
}
# one entry off while the rest pass; limits just past and just inside, both sides
test checklib_rel_limit_edges {
    foreach {f verdict} {1.0101 fail 0.9899 fail 1.0099 pass 0.9901 pass} {
        set d [example_committed lib_rel]
        # cell_rise row 1 col 0 = 15 ns: 1 % = 150 ps, above the 0.5 ps floor
        damage lib-value [clib $d tt] pterf_1 Q rising_edge cell_rise 1 0 scale $f
        if {$verdict eq "fail"} {
            set out [wfail $d check-lib]
            assert {[regexp {tt: .* 1 off their limit} $out] && [regexp {ss: .* 0 off} $out]} $out
            assert {[regexp {MISS .*cell_rise.*\[1,0\]} $out]} $out
        } else { wpass $d check-lib }
    }
}
test checklib_abs_limit_edges {
    foreach {dx verdict} {0.00051 fail -0.00051 fail 0.00049 pass -0.00049 pass} {
        set d [example_committed lib_abs]
        # hold rise row 1 col 1 = 6 ps: 1 % = 0.06 ps, so the 0.5 ps floor governs
        damage lib-value [clib $d tt] pterf_1 D hold_rising rise_constraint 1 1 add $dx
        if {$verdict eq "fail"} {
            set out [wfail $d check-lib]
            assert {[regexp {tt: .* 1 off their limit} $out]} $out
        } else { wpass $d check-lib }
    }
}
test checklib_cap_limit_edges {
    # relative side: D 1.9 fF (1 % = 0.019 fF above the 0.01 fF floor)
    foreach {f verdict} {1.0101 fail 0.9899 fail 1.0099 pass 0.9901 pass} {
        set d [example_committed lib_cap]
        damage lib-attr [clib $d tt] pterf_1 D capacitance scale $f
        if {$verdict eq "fail"} { wfail $d check-lib } else { wpass $d check-lib }
    }
    # absolute side: PCLK made 0.5 fF in the copy's dict (1 % = 0.005 fF, the floor 0.01 fF governs)
    foreach {dx verdict} {0.0000101 fail -0.0000101 fail 0.0000099 pass -0.0000099 pass} {
        set d [example_tree lib_capabs]
        damage text [file join $d build pterf_1 char_tt.dict] "PCLK {cap 2.6e-15}" "PCLK {cap 0.5e-15}"
        example_views $d
        damage lib-attr [clib $d tt] pterf_1 PCLK capacitance add $dx
        if {$verdict eq "fail"} { wfail $d check-lib } else { wpass $d check-lib }
    }
}
test checklib_area_limit {
    foreach {f verdict} {1.0101 fail 0.9899 fail 1.0099 pass 0.9901 pass} {
        set d [example_committed lib_area]
        damage lib-attr [clib $d ss] tap_1 - area scale $f
        if {$verdict eq "fail"} { wfail $d check-lib } else { wpass $d check-lib }
    }
}
# the reported "closest to its limit" is the greatest ratio: unequal inputs, both orders
test checklib_closest_both_orders {
    foreach {a b want} {1.002 1.008 {\[2,2\]} 1.008 1.002 {\[0,0\]}} {
        set d [example_committed lib_closest]
        damage lib-value [clib $d tt] pterf_1 Q rising_edge cell_rise 0 0 scale $a
        damage lib-value [clib $d tt] pterf_1 Q rising_edge cell_rise 2 2 scale $b
        set out [wpass $d check-lib tt]
        assert {[regexp "closest to its limit: \\S*cell_rise\\(\[^)\]*\\)$want " $out]} "want $want: $out"
    }
}
test checklib_one_corner_off {
    set d [example_committed lib_corner]
    damage lib-value [clib $d ss] pterf_1 Q rising_edge cell_fall 2 2 scale 0.5
    set out [wfail $d check-lib]
    assert {[regexp {tt: .* 0 off their limit} $out] && [regexp {ss: .* 1 off their limit} $out]} $out
    # and the tt file alone passes
    wpass $d check-lib tt
    wfail $d check-lib ss
}
test checklib_regenerated_off {
    # the build's copy differs (a stale or damaged regeneration): caught too
    set d [example_committed lib_regen]
    damage lib-value [blib $d tt] pterf_1 D setup_rising fall_constraint 0 1 scale 1.02
    wfail $d check-lib
}
test checklib_arc_missing {
    set d [example_committed lib_arcgone]
    damage lib-drop-timing [clib $d tt] pterf_1 D hold_rising
    set out [wfail $d check-lib]
    assert {[regexp {only in the regenerated} $out]} $out
    set d [example_committed lib_arcextra]
    damage lib-drop-timing [blib $d tt] pterf_1 D hold_rising
    set out [wfail $d check-lib]
    assert {[regexp {only in the committed} $out]} $out
}
test checklib_index_changed {
    set d [example_committed lib_index]
    # an index moved by far less than 1 %: indices must be equal
    damage lib-index [clib $d tt] pterf_1 Q rising_edge fall_transition 1 40.961
    set out [wfail $d check-lib]
    assert {[regexp {index_1} $out]} $out
}
test checklib_string_changed {
    set d [example_committed lib_string]
    damage text [clib $d tt] {function : "IQ"} {function : "IQN"}
    wfail $d check-lib
}
test checklib_garbled_inputs_fail {
    foreach {what op args} {truncated truncate 0.6 garbled garble {}} {
        set d [example_committed lib_garble]
        damage $op [clib $d tt] {*}$args
        set out [wfail $d check-lib]
        assert {[regexp {cannot compare} $out]} $out
    }
    set d [example_committed lib_missing]
    file delete [clib $d ss]
    wfail $d check-lib
    set d [example_committed lib_missingb]
    file delete [blib $d tt]
    wfail $d check-lib
    set d [example_committed lib_empty]
    spit [clib $d tt] ""
    wfail $d check-lib
    set d [example_committed lib_nokit]
    wfail $d check-lib nokit
}

# --- the product: committed Liberty against the build's -------------------
test real_check_lib {
    must_pass writers.tcl check-lib
}
