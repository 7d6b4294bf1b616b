# Tests of make on a failing step: a step that fails leaves no output that a
# later make trusts.  Each case runs make twice on a broken copy of the tree
# (tests/cases/make_tree.tcl: the Makefile, tech, flow, cells, lib and the
# named build files, with times that make finds up to date) and needs a
# failure both times.  The mechanism (flow/common.tcl stage_dir,
# stage_commit): the producer steps write into build/CELL/stage_NAME and
# move their outputs into build/CELL only when they pass, so a failed run
# adds nothing there, and what an earlier run left stays older than the
# input that changed, so make runs the step again; the Makefile has
# .DELETE_ON_ERROR for the targets that a recipe writes itself.  A gate
# report made from an output that make must remake (the sim report after a
# failed char) stays on disk with its old verdict, and `make -q` finds it out
# of date: tests/t_gates.tcl fails such a report (make_current).
source [file join [Troot] tests cases make_tree.tcl]

# make TARGET in the copy D must fail with GATE NAME: FAIL and the glob WHY
# in its output; returns the output
proc make_must_fail {d target name why} {
    lassign [make_run $d $target] rc out
    if {$rc == 0} { error "make $target passed but must fail:\n[string range $out end-2000 end]" }
    if {![regexp "GATE $name: FAIL" $out] || ![string match $why $out]} {
        error "make $target failed (exit $rc) without GATE $name: FAIL and '$why':\n[string range $out end-2000 end]"
    }
    return $out
}

# the layout step fails after Magic has written its GDS (a patch of the
# copy's pterf_1 draw script, tests/cases/make_layout_nwell.patch): both
# runs of make fail, and after each no .mag, GDS or LEF is in build/pterf_1
# (the failed run's GDS is in the stage folder, which no rule reads)
test make_layout_fails_twice_leaves_no_gds {
    set d [make_tree make_layout {pterf_1/pterf_1.spice pterf_1/pterf_1.cdl}]
    make_current $d build/pterf_1/pterf_1.spice
    apply_patch $d make_layout_nwell.patch
    set b [file join $d build pterf_1]
    foreach run {1 2} {
        make_must_fail $d layout-pterf_1 layout {*FAIL: nwell top edge*}
        foreach ext {mag gds lef} { assert {![file exists [file join $b pterf_1.$ext]]} "run $run left pterf_1.$ext" }
        assert {[file size [file join $b stage_layout pterf_1.gds]] > 0} "run $run: Magic wrote no GDS before the gate failed"
        assert {[make_q $d build/pterf_1/pterf_1.gds] == 1} "run $run: make finds a GDS up to date"
    }
}

# the same with the GDS of an earlier run in build/pterf_1: both runs fail,
# that GDS stays as it was (the failed runs wrote none over it), older than
# the changed draw script, so make does not take it as up to date
test make_layout_fails_twice_old_gds_not_trusted {
    set d [make_tree make_layout_old {pterf_1/pterf_1.spice pterf_1/pterf_1.cdl pterf_1/pterf_1.mag pterf_1/pterf_1.lef pterf_1/pterf_1.gds}]
    set g [file join $d build pterf_1 pterf_1.gds]
    make_current $d build/pterf_1/pterf_1.gds
    set before [slurp $g]
    apply_patch $d make_layout_nwell.patch
    foreach run {1 2} {
        make_must_fail $d layout-pterf_1 layout {*FAIL: nwell top edge*}
        assert {[slurp $g] eq $before} "run $run changed the earlier GDS"
        set m "make_current took the GDS"
        catch {make_current $d build/pterf_1/pterf_1.gds} m
        assert {[string match "*cells/pterf_1/pterf_1.tcl' is newer than target 'build/pterf_1/pterf_1.gds'*" $m]} "run $run: $m"
    }
}

# the netlist rule writes the LVS netlist and the CDL together (one rule
# with both as its targets): with the CDL removed, make finds the netlist out
# of date and the step writes both again, the CDL the same as the tree's; a
# schematic cut half way (as in tests/t_netlist.tcl netlist_truncated_sch)
# fails both runs of make, and the earlier netlist and CDL stay as they
# were, older than the schematic, so make does not take them as up to date
test make_netlist_cdl_with_the_netlist {
    set d [make_tree make_netlist {pterf_1/pterf_1.spice pterf_1/pterf_1.cdl}]
    set b [file join $d build pterf_1]
    foreach f {spice cdl} { make_current $d build/pterf_1/pterf_1.$f }
    file delete [file join $b pterf_1.cdl]
    assert {[make_q $d build/pterf_1/pterf_1.spice] == 1} "make finds the netlist up to date without its CDL"
    lassign [make_run $d netlist-pterf_1] rc out
    assert {$rc == 0 && [regexp {GATE netlist: PASS} $out]} "make netlist-pterf_1 exited $rc:\n$out"
    assert {[slurp [file join $b pterf_1.cdl]] eq [slurp [file join [Troot] build pterf_1 pterf_1.cdl]]} "the CDL written again differs from the tree's"
    foreach f {spice cdl} { make_current $d build/pterf_1/pterf_1.$f }
    set before [list [slurp [file join $b pterf_1.spice]] [slurp [file join $b pterf_1.cdl]]]
    set sch [file join $d cells pterf_1 pterf_1.sch]
    set txt [slurp $sch]
    spit $sch [string range $txt 0 [expr {[string length $txt]/2}]]
    foreach run {1 2} {
        make_must_fail $d netlist-pterf_1 netlist *
        assert {[list [slurp [file join $b pterf_1.spice]] [slurp [file join $b pterf_1.cdl]]] eq $before} "run $run changed the netlist or the CDL"
        foreach f {spice cdl} { assert {[make_q $d build/pterf_1/pterf_1.$f] == 1} "run $run: make finds pterf_1.$f up to date" }
    }
}

# char fails before ngspice starts: the copy's extracted tt netlist cut
# before its .ends, and its LVS netlist (the file the extract rule names)
# newer, as a new extraction leaves them.  make build/pterf_1/sim_tt.rpt
# fails both times; the char dict of the earlier run stays as it was,
# older than the netlist, and the sim report that said PASS is out of date
# for make (make -q 1), so tests/t_gates.tcl's reader fails it.  The
# Verilog model is held old (make -o): the copy carries no Liberty chain.
test make_char_fails_twice_sim_report_not_trusted {
    set d [make_tree make_char {pterf_1/pterf_1.spice pterf_1/pterf_1.cdl pterf_1/pterf_1.gds pterf_1/pterf_1.pex_tt.spice
        pterf_1/pterf_1.lvs.spice pterf_1/char_tt.dict pterf_1/pterf_1.v pterf_1/sim_tt.rpt}]
    set b [file join $d build pterf_1]
    set rpt build/pterf_1/sim_tt.rpt
    set old {-o build/pterf_1/pterf_1.v}
    make_current $d $rpt {*}$old
    assert {[regexp -line {^GATE sim: PASS$} [slurp [file join $d $rpt]]]} "the copied sim report does not say PASS"
    set pex [file join $b pterf_1.pex_tt.spice]
    set txt [slurp $pex]
    spit $pex [string range $txt 0 [expr {[string first ".ends" $txt] - 1}]]
    exec touch [file join $b pterf_1.lvs.spice]
    set dict [slurp [file join $b char_tt.dict]]
    foreach run {1 2} {
        lassign [make_run $d {*}$old $rpt] rc out
        assert {$rc != 0} "run $run: make passed:\n$out"
        assert {[regexp {GATE char: FAIL} $out] && [string match "*no .ends*" $out]} "run $run: not the char failure:\n$out"
        assert {![string match "*flow/sim.tcl*" $out]} "run $run: the sim gate ran:\n$out"
        assert {[slurp [file join $b char_tt.dict]] eq $dict} "run $run changed the char dict"
        assert {[make_q $d build/pterf_1/char_tt.dict] == 1} "run $run: make finds the char dict up to date"
        lassign [make_run $d -q {*}$old $rpt] rc
        assert {$rc == 1} "run $run: make -q finds the PASS sim report up to date (exit $rc)"
        set m "make_current took the report"
        catch {make_current $d $rpt {*}$old} m
        assert {[string match "*pterf_1.lvs.spice' is newer than target 'build/pterf_1/char_tt.dict'*" $m]} "run $run: $m"
    }
}
