# Tests of the DC test of the cells with no logic (a template row with a dc
# entry: tap_1, fill_1): the placement's extraction (tclsh flow/extract.tcl
# dc CELL CORNER) and its ngspice op (tclsh flow/sim.tcl CELL CORNER).
# Every case works on a copy under build/tests/NAME (tech, flow and
# the build's .mag and placement netlists); the damaged copies come from
# tests/cases/dc_series.tcl (a resistor in series with one port of the
# netlist) and tests/cases/damage_mag.tcl (a contact of tap_1 erased, a rail
# of fill_1 slit, in the layout).
set argv0 harness
source [file join [Troot] flow sim.tcl]

proc dc_cells_all {} {
    set out {}
    foreach c [cells] { if {[dict exists [T cell $c] dc]} { lappend out $c } }
    return $out
}
# a copy holding what the DC test reads: tech, flow; the placed
# cells' .mag and CELL's placement netlists from the tree's build
proc dc_tree {name cell} {
    set d [scratch_tree $name {tech flow}]
    foreach c [dc_cells $cell] {
        set src [file join [Troot] build $c $c.mag]
        if {![file exists $src]} { error "build output missing: $src (run make layout-$c)" }
        file mkdir [file join $d build $c]
        file copy $src [file join $d build $c]
    }
    foreach k [T corners] {
        set src [dc_netlist $cell $k]
        if {![file exists $src]} { error "build output missing: $src (run make build/$cell/[file tail $src])" }
        file copy $src [file join $d build $cell]
    }
    return $d
}
proc dc_sim {d args} { return [gate_run [file join $d flow sim.tcl] {*}$args] }
proc dc_must_fail {d args} { return [must_fail_as sim [file join $d flow sim.tcl] {*}$args] }
proc dc_must_pass {d args} { return [must_pass_as sim [file join $d flow sim.tcl] {*}$args] }
# the probe line's verdict in a gate output
proc probe_verdict {out p} {
    if {![regexp -line "^\\s*probe $p \\(.*: (PASS|FAIL)\$" $out -> v]} { error "no line of probe $p in:\n$out" }
    return $v
}
# the series resistance that puts a probe's deviation at K x the limit:
# the pull and the resistor divide VDD
proc dc_ohms {k} {
    set t [expr {$k * [T dc tol]}]
    return [expr {[T dc pull] * $t / (1.0 - $t)}]
}

# --- the built cells pass at both corners ----------------------------------
foreach cell [dc_cells_all] {
    test dc_pass_$cell [list apply {{cell} {
        set d [dc_tree dc_pass_$cell $cell]
        set out [dc_must_pass $d $cell]
        foreach k [T corners] {
            assert {[string match "*corner $k: PASS*" $out]} $out
            set rpt [file join $d build $cell sim_$k.rpt]
            assert {[file exists $rpt]} "no $rpt"
            assert {[regexp -line {^GATE sim: PASS$} [slurp $rpt]]} [slurp $rpt]
        }
        dict for {p v} [dict get [dc_entry $cell] probes] {
            assert {[probe_verdict $out $p] eq "PASS"} $out
        }
    }} $cell]
    # the copy's own extraction of the placement gives the same ports
    test dc_extract_$cell [list apply {{cell} {
        set d [dc_tree dc_extract_$cell $cell]
        set k [lindex [T corners] end]
        file delete [file join $d build $cell [file tail [dc_netlist $cell $k]]]
        must_pass_as extract [file join $d flow extract.tcl] dc $cell $k
        dc_must_pass $d $cell $k
    }} $cell]
}

# --- each probe, each corner: a series resistor just past and just inside ---
# the limit (1.01 and 0.99 times T dc tol of VDD across the pull): past,
# that probe alone fails; inside, the corner passes
foreach cell [dc_cells_all] {
    foreach p [dict keys [dict get [dc_entry $cell] probes]] {
        foreach k [T corners] {
            foreach {side f want} {past 1.01 FAIL inside 0.99 PASS} {
                test dc_${side}_${cell}_${p}_$k [list apply {{cell p k side f want} {
                    set d [dc_tree dc_${side}_${cell}_${p}_$k $cell]
                    set nl [file join $d build $cell [file tail [dc_netlist $cell $k]]]
                    exec tclsh [file join [Troot] tests cases dc_series.tcl] $nl $p [dc_ohms $f]
                    if {$want eq "FAIL"} { set out [dc_must_fail $d $cell $k] } else { set out [dc_must_pass $d $cell $k] }
                    dict for {q v} [dict get [dc_entry $cell] probes] {
                        set w [expr {$q eq $p ? $want : "PASS"}]
                        assert {[probe_verdict $out $q] eq $w} "probe $q: want $w\n$out"
                    }
                    # the deviation printed is the planted one
                    regexp -line "^\\s*probe $p \\(.*deviation (\\S+) V \\(limit (\\S+) V" $out -> dev lim
                    assert {abs($dev / $lim - $f) < 1e-3} "deviation $dev, limit $lim, want $f x"
                }} $cell $p $k $side $f $want]
            }
        }
    }
}

# --- layout copies damaged by tests/cases/damage_mag.tcl ------------------------
# CELL's .mag in a copy damaged by OP on label LAB; the copy's placement is
# extracted again at each corner (that passes: a netlist is made), and its
# DC test must fail at every corner on the probes BAD names (a list) alone
proc dc_layout_damage {cell op lab bad} {
    set d [dc_tree dc_damage_${cell}_${op}_$lab $cell]
    set w [file join $d build $cell]
    set txt [run_magic [file join $w damage_mag.log] [file join [Troot] tests cases damage_mag.tcl] \
        work $w cell $cell tech [file join [pdk_tech] magic [T pdk name].tech] op $op args [list $lab]]
    assert {[regexp -line {^DAMAGE-DONE .*$} $txt line]} [string range $txt end-1500 end]
    puts "  $line"
    foreach k [T corners] {
        file delete [file join $d build $cell [file tail [dc_netlist $cell $k]]]
        must_pass_as extract [file join $d flow extract.tcl] dc $cell $k
    }
    set out [dc_must_fail $d $cell]
    foreach k [T corners] { assert {[string match "*corner $k: FAIL*" $out]} $out }
    dict for {q v} [dict get [dc_entry $cell] probes] {
        set want [expr {$q in $bad ? "FAIL" : "PASS"}]
        set ls [regexp -all -inline -line "^\\s*probe $q \\(.*\$" $out]
        assert {[llength $ls] == [llength [T corners]]} "probe $q: [llength $ls] lines\n$out"
        foreach l $ls { assert {[string match "*: $want" $l]} "probe $q: want $want\n$out" }
    }
}
# tap_1's n-tap contact (under its VPB label): the wells of the fills beside
# it no longer reach VPWR, the substrate still reaches VGND; the p-tap
# contact (under VNB): the other way round.
foreach {lab bad} {VPB {nwell_left nwell_right} VNB {sub_left sub_right}} {
    test dc_damage_tap_1_contact_$lab [list dc_layout_damage tap_1 contact_at $lab $bad]
}
# fill_1's VPWR or VGND rail slit at its left end: in tap_1 | fill_1 |
# fill_1 the far fill's rail no longer reaches the tap, so that rail's probe
# fails and the other probes pass (the wells and the substrate still reach
# the tap).
foreach {lab bad} {VPWR vpwr_far VGND vgnd_far} {
    test dc_damage_fill_1_slit_$lab [list dc_layout_damage fill_1 slit $lab $bad]
}

# --- missing or garbled inputs ------------------------------------------------
foreach cell [dc_cells_all] {
    test dc_missing_netlist_$cell [list apply {{cell} {
        set d [dc_tree dc_missing_$cell $cell]
        file delete [file join $d build $cell [file tail [dc_netlist $cell ss]]]
        set out [dc_must_fail $d $cell]
        assert {[string match "*missing netlist*" $out]} $out
        assert {[string match "*corner tt: PASS*" $out] && [string match "*corner ss: FAIL*" $out]} $out
    }} $cell]
    test dc_truncated_netlist_$cell [list apply {{cell} {
        set d [dc_tree dc_trunc_$cell $cell]
        set p [file join $d build $cell [file tail [dc_netlist $cell tt]]]
        set txt [slurp $p]
        spit $p [string range $txt 0 [string first .ends $txt]-1]
        set out [dc_must_fail $d $cell tt]
        assert {[string match "*no .ends*" $out]} $out
    }} $cell]
    test dc_garbled_netlist_$cell [list apply {{cell} {
        # an element line the netlist reader does not read
        set d [dc_tree dc_garbled_$cell $cell]
        set p [file join $d build $cell [file tail [dc_netlist $cell tt]]]
        set txt [slurp $p]
        spit $p [string map {.ends "Q1 a b c\n.ends"} $txt]
        set out [dc_must_fail $d $cell tt]
        assert {[string match "*not read*" $out]} $out
    }} $cell]
    test dc_ports_swapped_$cell [list apply {{cell} {
        # the .subckt line's last two ports exchanged: not the dc entry's order
        set d [dc_tree dc_ports_$cell $cell]
        set p [file join $d build $cell [file tail [dc_netlist $cell tt]]]
        set ports [dc_ports $cell]
        set sw [concat [lrange $ports 0 end-2] [lindex $ports end] [lindex $ports end-1]]
        set txt [slurp $p]
        spit $p [string map [list ".subckt ${cell}_dc $ports" ".subckt ${cell}_dc $sw"] $txt]
        assert {[slurp $p] ne $txt}
        set out [dc_must_fail $d $cell tt]
        assert {[string match "*ports are*" $out]} $out
    }} $cell]
    test dc_ngspice_killed_$cell [list apply {{cell} {
        set d [dc_tree dc_killed_$cell $cell]
        set bin [tool_stub $d ngspice "*dc_ss*" kill]
        set out [with_path "$bin:$::env(PATH)" { dc_must_fail $d $cell }]
        assert {[string match "*corner tt: PASS*" $out] && [string match "*corner ss: FAIL*" $out]} $out
    }} $cell]
    test dc_ngspice_silent_$cell [list apply {{cell} {
        set d [dc_tree dc_silent_$cell $cell]
        set bin [tool_stub $d ngspice "*dc_tt*" noreport]
        set out [with_path "$bin:$::env(PATH)" { dc_must_fail $d $cell }]
        assert {[string match "*corner tt: FAIL*" $out]} $out
    }} $cell]
    test dc_missing_mag_$cell [list apply {{cell} {
        # a placed cell's layout missing: the placement's extraction fails
        # and moves no netlist into build/CELL
        set d [dc_tree dc_nomag_$cell $cell]
        set c [lindex [dc_cells $cell] 0]
        file delete [file join $d build $c $c.mag]
        set nl [file join $d build $cell [file tail [dc_netlist $cell tt]]]
        file delete $nl
        must_fail_as extract [file join $d flow extract.tcl] dc $cell tt
        assert {![file exists $nl]} "a netlist was left in build/$cell"
    }} $cell]
}
# the report's verdict is the comparison: a probe's deviation on each side
# of the limit, on values written in the test
test dc_judge_limits {
    set cell [lindex [dc_cells_all] 0]
    set k [lindex [T corners] 0]
    set vdd [Tcorner $k vdd]
    set lim [expr {[T dc tol] * $vdd}]
    set e [dc_entry $cell]
    foreach {f want} {0.99 1 1.01 0} {
        set r [dict create op [dict create dcv_vpwr $vdd dcv_vgnd 0]]
        dict for {p v} [dict get $e probes] {
            set x [expr {[lindex $v 2] eq "VPWR" ? $vdd - $f * $lim : $f * $lim}]
            dict set r op dcv_$p $x
        }
        lassign [dc_judge $cell $k $r] ok lines
        assert {$ok == $want} "$f x limit: ok $ok\n[join $lines \n]"
    }
    # a probe missing from the results is an error, not a pass
    set r [dict create op [dict create dcv_vpwr $vdd dcv_vgnd 0]]
    assert {[catch {dc_judge $cell $k $r}]}
}
test dc_entry_checked {
    # a row without a dc entry, and a flop: the gate takes neither as a DC test
    assert {[catch {dc_entry pterf_1}]}
}
