# Tests of the Verilog and datasheet writers and of the gates check-verilog,
# check-lef, check-arc and check-sta (flow/writers.tcl).  Inputs: the
# example dicts and LEFs of tests/cases (example values written as text, not measured);
# damage by tests/cases/lib_damage.tcl on copies under build/tests/.
source [file join [Troot] tests cases lib_tree.tcl]
source [file join [Troot] flow liberty.tcl]

proc clib {d corner} { return [file join $d lib [Tcorner $corner lib].lib] }
proc blib {d corner} { return [file join $d build lib [Tcorner $corner lib].lib] }
proc specify_of {path} {
    set t [slurp $path]
    if {![regexp {\(PCLK => Q\) = \(([-0-9.]+), ([-0-9.]+)\);} $t -> r f]} { error "no path in $path" }
    if {![regexp {\$setuphold\(posedge PCLK, D, ([-0-9.]+), ([-0-9.]+)\);} $t -> s h]} { error "no setuphold in $path" }
    return [list $r $f $s $h]
}

# --- Verilog writer ---------------------------------------------------------
test verilog_figures_from_liberty {
    set d [example_committed v_fig]
    # example tt: nominal PCLK transition 40.96 ns is index_1 entry 2; least load 1 fF:
    # cell_rise 15 ns, cell_fall 13 ns; setup greatest of rise {3.0 3.4} fall {3.3 3.1} = 3.4;
    # hold greatest of rise {0.004 0.006} fall {-1.0 -0.9} = 0.006
    assert {[specify_of [file join $d build pterf_1 pterf_1.v]] eq {15.000 13.000 3.400 0.006}} [specify_of [file join $d build pterf_1 pterf_1.v]]
}
# the greatest over D edges: unequal inputs in both orders
test verilog_setup_hold_greatest_both_orders {
    set d [example_tree v_swap]
    set p [file join $d build pterf_1 char_tt.dict]
    # swap the rise and fall tables of setup and of hold in the copy's dict
    set dd [slurp $p]
    foreach k {setup hold} {
        set r [dict get $dd $k rise]; set f [dict get $dd $k fall]
        dict set dd $k [dict create rise $f fall $r]
    }
    spit $p $dd
    example_views $d
    assert {[lrange [specify_of [file join $d build pterf_1 pterf_1.v]] 2 3] eq {3.400 0.006}}
    set t [slurp [file join $d build pterf_1 datasheet.md]]
    assert {[regexp {\| setup \(D\) \| 3.4 ns \[r1\]} $t] && [regexp {\| hold \(D\) \| 0.006 ns \[r1\]} $t]} "datasheet, swapped"
    # and the greatest taken when it sits in the other D-transition column
    set d [example_tree v_col]
    damage text [file join $d build pterf_1 char_tt.dict] "{3.0e-9 3.4e-9}" "{3.6e-9 3.4e-9}"
    example_views $d
    assert {[lindex [specify_of [file join $d build pterf_1 pterf_1.v]] 2] eq "3.600"}
}
test verilog_interpolates_nominal_slew {
    set d [example_tree v_interp]
    # 40.96 ns now lies between 10.24 and 81.92 ns: t = 30.72/71.68
    damage text [file join $d build pterf_1 char_tt.dict] "index_slew {10.24e-9 40.96e-9 204.8e-9}" "index_slew {10.24e-9 81.92e-9 204.8e-9}"
    # the example energy figures follow the index: 5 MHz becomes 2.5 MHz
    damage text [file join $d build pterf_1 energy_tt.dict] "freqs {1e+06 5e+06 2e+07}" "freqs {1e+06 2.5e+06 2e+07}"
    damage text [file join $d build pterf_1 energy_tt.dict] "  5e+06 \{idle0" "  2.5e+06 \{idle0"
    example_views $d
    lassign [specify_of [file join $d build pterf_1 pterf_1.v]] r f
    set want [format %.3f [expr {12 + (30.72/71.68) * 3}]]
    assert {$r eq $want} "rise $r, want $want"
    wpass $d check-verilog
}
test verilog_writer_fails_without_liberty {
    set d [example_tree v_nolib]
    lassign [wrun $d verilog pterf_1] rc out
    assert {$rc != 0} $out
}
test verilog_compiles_in_icarus {
    set d [example_committed v_iv]
    set tb [file join $d tb.v]
    spit $tb "`timescale 1ns/1ps\nmodule tb; reg d, c; wire q;\npterf_1 u (.D(d), .PCLK(c), .Q(q));\ninitial begin c = 0; d = 1; #50 c = 1; #50 \$display(\"Q=%b\", q); d = 0; c = 0; #50 c = 1; #50 \$display(\"Q=%b\", q); \$finish; end\nendmodule\n"
    exec iverilog -g2005 -o [file join $d tb.vvp] $tb [file join $d cells pterf_1 pterf_1.v] [file join $d cells tap_1 tap_1.v] [file join $d cells fill_1 fill_1.v]
    set out [exec vvp -n [file join $d tb.vvp]]
    assert {[regexp {Q=1.*Q=0} $out]} $out
}

# --- check-verilog -------------------------------------------------------------
test checkverilog_clean_passes {
    set d [example_committed v_clean]
    set out [wpass $d check-verilog]
    assert {[regexp {pterf_1 committed: rise Verilog 15.000 ns, Liberty joulatch_tt.lib 15.000 ns} $out]} $out
}
test checkverilog_delay_changed_fails {
    foreach {op which delta} {verilog-path r 0.001 verilog-path f -0.001 verilog-setuphold s 0.001 verilog-setuphold h -0.001} {
        set d [example_committed v_delay]
        damage $op [file join $d cells pterf_1 pterf_1.v] $which $delta
        wfail $d check-verilog
    }
    # the regenerated model too
    set d [example_committed v_delayb]
    damage verilog-path [file join $d build pterf_1 pterf_1.v] r 0.5
    wfail $d check-verilog
}
test checkverilog_liberty_changed_fails {
    # a Liberty delay halved while the Verilog stays: the Verilog no longer follows it
    set d [example_committed v_libhalf]
    damage lib-table [clib $d tt] pterf_1 Q rising_edge cell_rise 0.5
    set out [wfail $d check-verilog]
    assert {[regexp {committed: MISS .*rise} $out]} $out
}
test checkverilog_garbled_fails {
    foreach {what old new why} {
        "path line removed" "(PCLK => Q)" "// (PCLK => Q)" {0 module paths}
        "syntax" "endmodule" "endmodul" {not one endmodule}
        "extra specify line" "endspecify" "(D => Q) = (1, 1);\n    endspecify" {2 module paths}
        "ports swapped" "module pterf_1 (D, PCLK, Q" "module pterf_1 (PCLK, D, Q" {ports \(PCLK D Q}
        "a logic-free cell with a timing check" "" "" {cell with no logic has a specify block}
    } {
        set d [example_committed v_garble]
        if {$old eq ""} {
            damage text [file join $d cells tap_1 tap_1.v] "endmodule" "specify \$setuphold(posedge VPWR, VGND, 1.000, 1.000); endspecify\nendmodule"
        } else {
            damage text [file join $d cells pterf_1 pterf_1.v] $old $new
        }
        lassign [wrun $d check-verilog] rc out
        assert {$rc != 0 && [regexp {GATE check-verilog: FAIL} $out]} "$what: $out"
        assert {[regexp "committed: MISS .*$why" $out]} "$what: want /$why/ in: $out"
    }
    set d [example_committed v_missing]
    file delete [file join $d cells pterf_1 pterf_1.v]
    wfail $d check-verilog
}
test checkverilog_missing_tool_fails {
    set d [example_committed v_notool]
    with_path [bare_bin [file join $d bin] tclsh] { wfail $d check-verilog }
}

# --- datasheet -------------------------------------------------------------------
test datasheet_figures {
    set d [example_committed ds]
    set t [slurp [file join $d build pterf_1 datasheet.md]]
    assert {[regexp {\| PCLK->Q rise \| 15 ns \[r1\] \| 24 ns \[r2\] \|} $t]} $t
    assert {[regexp {\| setup \(D\) \| 3.4 ns \[r1\] \| 5.4 ns \[r2\] \|} $t]}
    assert {[regexp {\| hold \(D\) \| 0.006 ns \[r1\]} $t]}
    assert {[regexp {\| XNF \| sky130_fd_pr__nfet_01v8_lvt \|} $t]}
    assert {[regexp {\[r1\] tt: .*EXAMPLE VALUES} $t]} "each figure names its run"
    assert {[regexp {7.680 x 3.330 um} $t]}
    assert {[regexp {sim_tt.rpt not present} $t]} "a missing report is said, not skipped"
    # energy: the example dict's figures (fJ), each corner naming its run, and the plots
    assert {[regexp {\| 5 \| 0.400 \| 0.380 \| 4.200 \| 0.700 \| 3.500 \| 1.400 \| 0.700 \| 50% \|} $t]} "energy row at 5 MHz, tt"
    assert {[regexp {\| 20 \(outside the range\) \|} $t]}
    assert {[regexp {PCLK at its peak, D=1: 1.3\M} $t] && [regexp {the greatest 1.3 nW \[e1\]} $t]} "leakage, tt"
    assert {[regexp {the greatest 1.95 nW \[e2\]} $t]} "leakage, ss"
    assert {[regexp {\[e1\] tt: `tclsh flow/energy.tcl pterf_1 tt` run EXAMPLE} $t]}
    assert {[regexp {vmin_tt.rpt not present} $t]} "a missing minimum-supply report is said"
    foreach f {dq.svg energy.svg} { assert {[string match *</svg>* [slurp [file join $d build pterf_1 $f]]]} "$f" }
    set t [slurp [file join $d build tap_1 datasheet.md]]
    assert {[regexp {DC role} $t]}
}
test datasheet_fails_without_gnuplot {
    set d [example_committed ds_nognuplot]
    with_path [bare_bin [file join $d bin] tclsh] {
        lassign [wrun $d datasheet pterf_1] rc out
    }
    assert {$rc != 0 && [regexp {gnuplot} $out]} $out
}
test datasheet_fails_without_inputs {
    foreach f {char_ss.dict pterf_1.spice pterf_1.lef energy_tt.dict} {
        set d [example_tree ds_missing]
        file delete [file join $d build pterf_1 $f]
        lassign [wrun $d datasheet pterf_1] rc out
        assert {$rc != 0} "$f missing: $out"
    }
}

# --- check-lef ---------------------------------------------------------------------
test checklef_clean_passes {
    set d [example_committed lef_clean]
    wpass $d check-lef
    # comments and blanks only: still equal (that is all the normalisation does)
    set p [file join $d cells pterf_1 pterf_1.lef]
    spit $p "# a comment\n[string map {"SIZE 7.680 BY 3.330 ;" "SIZE   7.680  BY 3.330 ;  # size"} [slurp $p]]\n\n"
    wpass $d check-lef
}
test checklef_pin_moved_fails {
    set d [example_committed lef_pin]
    damage lef-shift [file join $d cells pterf_1 pterf_1.lef] PCLK 0.48
    set out [wfail $d check-lef]
    # the other cells still pass while one fails
    assert {[regexp {tap_1: cells/tap_1/tap_1.lef equals} $out] && [regexp {pterf_1: MISS} $out]} $out
    set d [example_committed lef_pin2]
    damage lef-shift [file join $d cells pterf_1 pterf_1.lef] D 0.005
    wfail $d check-lef pterf_1
}
test checklef_garbled_fails {
    foreach {what op args} {truncated truncate 0.5} {
        set d [example_committed lef_trunc]
        damage $op [file join $d cells pterf_1 pterf_1.lef] {*}$args
        wfail $d check-lef
    }
    set d [example_committed lef_empty]
    spit [file join $d build pterf_1 pterf_1.lef] ""
    spit [file join $d cells pterf_1 pterf_1.lef] ""
    wfail $d check-lef
    set d [example_committed lef_nopin]
    damage text [file join $d build pterf_1 pterf_1.lef] "PIN Q" "PIN QQ"
    damage text [file join $d cells pterf_1 pterf_1.lef] "PIN Q" "PIN QQ"
    wfail $d check-lef
    set d [example_committed lef_missing]
    file delete [file join $d cells tap_1 tap_1.lef]
    wfail $d check-lef
}

# --- check-arc -----------------------------------------------------------------------
# a re-simulation dict written by the test (the values stand in for the
# re-simulation's: the gate's comparison is what is tested here)
source [file join [Troot] tests cases resim_fill.tcl]
proc resim {d corner points} {
    spit [file join $d build pterf_1 resim_$corner.dict] [dict create cell pterf_1 corner $corner \
        command "test case: values written by tests/t_writers.tcl" points [resim_fill [clib $d $corner] pterf_1 $points]]
}
proc pt {table slew load value} {
    return [dict create arc {PCLK Q rising_edge} table $table slew $slew load $load value $value]
}
test checkarc_rel_limit_edges {
    # cell_rise at (40.96 ns, 1 fF) = 15 ns: 5 % = 750 ps, above the 2 ps floor
    foreach {f verdict} {1.051 fail 0.949 fail 1.049 pass 0.951 pass} {
        set d [example_committed arc_rel]
        resim $d tt [list [pt cell_rise 40.96e-9 1e-15 [expr {15e-9 * $f}]]]
        if {$verdict eq "fail"} { wfail $d check-arc pterf_1 tt } else { wpass $d check-arc pterf_1 tt }
    }
}
test checkarc_abs_limit_edges {
    # rise_transition (10.24 ns, 1 fF) made 20 ps in the copy: 5 % = 1 ps, the 2 ps floor governs
    foreach {dx verdict} {2.01e-12 fail -2.01e-12 fail 1.99e-12 pass -1.99e-12 pass} {
        set d [example_tree arc_abs]
        damage text [file join $d build pterf_1 char_tt.dict] "{4e-9 7e-9 18e-9}" "{20e-12 7e-9 18e-9}"
        example_views $d
        resim $d tt [list [pt rise_transition 10.24e-9 1e-15 [expr {20e-12 + $dx}]]]
        if {$verdict eq "fail"} { wfail $d check-arc pterf_1 tt } else { wpass $d check-arc pterf_1 tt }
    }
}
test checkarc_halved_delay_fails {
    set d [example_committed arc_half]
    resim $d tt [list [pt cell_rise 40.96e-9 1e-15 15e-9] [pt cell_fall 40.96e-9 1e-15 13e-9]]
    wpass $d check-arc pterf_1 tt
    damage lib-table [clib $d tt] pterf_1 Q rising_edge cell_fall 0.5
    set out [wfail $d check-arc pterf_1 tt]
    # one point fails while the other passes
    assert {[regexp {\n  PCLK->Q cell_rise} $out] && [regexp {MISS PCLK->Q cell_fall} $out]} $out
}
test checkarc_interpolates_off_grid {
    # (25.6 ns, 2.5 fF) is the centre of the cell (10.24..40.96 ns, 1..4 fF): mean of 12 14 15 17 = 14.5 ns
    set d [example_committed arc_grid]
    resim $d tt [list [pt cell_rise 25.6e-9 2.5e-15 14.5e-9]]
    set out [wpass $d check-arc pterf_1 tt]
    assert {[regexp {table 14.5 ns \(off 0 ps} $out]} $out
    resim $d tt [list [pt cell_rise 300e-9 2.5e-15 14.5e-9]]
    wfail $d check-arc pterf_1 tt
}
test checkarc_bad_inputs_fail {
    set d [example_committed arc_bad]
    wfail $d check-arc pterf_1 tt
    foreach text [list "" "cell pterf_1 corner tt command x points {}" "cell pterf_1 corner ss command x points {}" "garbage \{"] {
        spit [file join $d build pterf_1 resim_tt.dict] $text
        wfail $d check-arc pterf_1 tt
    }
    resim $d tt [list [pt cell_rise 40.96e-9 1e-15 x]]
    wfail $d check-arc pterf_1 tt
    resim $d tt [list [pt cell_rise 40.96e-9 1e-15 15e-9]]
    wfail $d check-arc pterf_1 nokit
    wfail $d check-arc pterf_1
    file delete [clib $d tt]
    wfail $d check-arc pterf_1 tt
}

# --- check-sta -------------------------------------------------------------------------
test checksta_clean_passes {
    set d [example_committed sta_clean]
    set out [wpass $d check-sta]
    assert {[regexp -all "read by OpenSTA, cells [join [cells] { }], no warnings" $out] == 4} $out
}
test checksta_warning_fails {
    set d [example_committed sta_warn]
    damage text [clib $d ss] {timing_type : "rising_edge"} {timing_type : "rising_edgy"}
    set out [wfail $d check-sta]
    assert {[regexp {unexplained} $out]} $out
}
test checksta_bad_inputs_fail {
    set d [example_committed sta_bad]
    damage truncate [clib $d tt] 0.5
    wfail $d check-sta
    set d [example_committed sta_missing]
    file delete [blib $d ss]
    wfail $d check-sta
    set d [example_committed sta_nocell]
    damage text [clib $d tt] {cell ("tap_1")} {cell ("tap_2")}
    wfail $d check-sta
    set d [example_committed sta_notool]
    with_path [bare_bin [file join $d bin] tclsh] { wfail $d check-sta }
}

# --- the product: the gates on the real tree -------------------------------------------
test real_check_verilog { must_pass writers.tcl check-verilog }
test real_check_lef     { must_pass writers.tcl check-lef }
test real_check_sta     { must_pass writers.tcl check-sta }
test real_check_arc     { foreach c [T corners] { must_pass writers.tcl check-arc pterf_1 $c } }
