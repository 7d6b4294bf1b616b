# The sign-off gates on the library as built by `make`: each report that the
# Makefile's gate rules leave in build/ must exist and end with a PASS verdict,
# and be up to date for make (`make -q REPORT` in the tree exits 0: no input
# it was made from is newer, tests/cases/make_tree.tcl make_current).  A
# missing report, one without a verdict line, or a stale one is a failure.
source [file join [Troot] tests cases make_tree.tcl]

proc report_verdict {path} {
    if {![file exists $path]} { error "missing report $path (the gate did not run)" }
    set lines [split [string trimright [slurp $path]] \n]
    set v {}
    foreach l $lines { if {[regexp {^GATE (\S+): (PASS|FAIL)$} $l -> n r]} { lappend v $n $r } }
    if {![llength $v]} { error "no GATE verdict in $path:\n[join [lrange $lines end-15 end] \n]" }
    return $v
}
# PATH: a report; with ROOT, a report target of ROOT's Makefile (PATH under
# ROOT), which must also be up to date for make
proc expect_pass {path {root ""}} {
    set full [expr {$root eq "" ? $path : [file join $root $path]}]
    set v [report_verdict $full]
    dict for {n r} $v {
        if {$r ne "PASS"} {
            error "$n: $r in $full:\n[join [lrange [split [slurp $full] \n] end-30 end] \n]"
        }
    }
    if {$root ne ""} { make_current $root $path }
}

foreach c [cells] {
    foreach step {drc kdrc lvs xor} {
        test gate_${step}_$c [list expect_pass build/$c/$step.rpt [Troot]]
    }
    if {[dict exists [T cell $c] dc]} {
        # the DC test of a cell with no logic (flow/sim.tcl on the extracted
        # placement of its row's dc entry)
        foreach k [T corners] {
            test gate_sim_${c}_$k [list expect_pass build/$c/sim_$k.rpt [Troot]]
        }
    }
    if {[cell_get $c kind] eq "flop"} {
        foreach k [T corners] {
            test gate_sim_${c}_$k [list expect_pass build/$c/sim_$k.rpt [Troot]]
            # check-arc: the re-simulation (flow/char.tcl -resim) against lib/
            test gate_arc_${c}_$k [list expect_pass build/$c/arc_$k.rpt [Troot]]
            # the acceptance session (flow/energy.tcl) and check-energy
            test gate_energy_${c}_$k [list expect_pass build/$c/energy_$k.rpt [Troot]]
            test gate_echeck_${c}_$k [list expect_pass build/$c/echeck_$k.rpt [Troot]]
        }
        # the minimum working supply, first corner only
        test gate_vmin_$c [list expect_pass build/$c/vmin_[lindex [T corners] 0].rpt [Troot]]
        # its independent re-simulation at each figure and one step below
        test gate_vmincheck_$c [list expect_pass build/$c/vmincheck_[lindex [T corners] 0].rpt [Troot]]
    }
}
# the comparison of the flops (flow/compare.tcl): every input read
test gate_compare [list expect_pass build/compare.rpt [Troot]]
foreach step {block drc kdrc lvs sta} {
    test gate_${step}_[T block name] [list expect_pass build/[T block name]/$step.rpt [Troot]]
}

# the reader itself: a report with no verdict, a FAIL, a missing file
test gate_reader_rejects_bad_reports {
    set d [scratch gate_reader]
    spit $d/none.rpt "drc ran\n0 errors\n"
    spit $d/fail.rpt "x\nGATE drc: FAIL\n"
    spit $d/mixed.rpt "GATE a: PASS\nGATE b: FAIL\n"
    spit $d/ok.rpt "GATE a: PASS\n"
    foreach f {none.rpt fail.rpt mixed.rpt missing.rpt} {
        assert {[catch {expect_pass $d/$f}]} "$f accepted"
    }
    expect_pass $d/ok.rpt
}
# the reader on a stale report: a copy of the tree (make_tree) holding
# fill_1's netlist, CDL and GDS with times make finds up to date, and an XOR
# report saying PASS written after them; the report is taken, then refused
# once its gate script, or the draw script the GDS was made from, is newer
# than it, or the GDS is missing
test gate_reader_rejects_stale_reports {
    set rpt build/fill_1/xor.rpt
    set d [make_tree gate_stale [list fill_1/fill_1.spice fill_1/fill_1.cdl fill_1/fill_1.gds]]
    spit [file join $d $rpt] "xor ran\nGATE xor: PASS\n"
    file mtime [file join $d $rpt] [expr {[clock seconds] - 60}]
    expect_pass $rpt $d
    foreach f {flow/xor.tcl cells/fill_1/fill_1.tcl build/fill_1/fill_1.gds} {
        set p [file join $d $f]
        set t [file mtime $p]
        if {[string match build/* $f]} { file rename $p $p.away } else { exec touch $p }
        set m "expect_pass took the report"
        catch {expect_pass $rpt $d} m
        assert {[string match "stale: make would remake $rpt*" $m]} "$f: $m"
        if {[string match build/* $f]} { file rename $p.away $p } else { file mtime $p $t }
        expect_pass $rpt $d
    }
}

# The committed .mag views equal the regenerated ones, all but Magic's
# timestamp line (Magic writes the save time there)
proc mag_same {committed built} {
    set a [mag_body $committed]; set b [mag_body $built]
    if {$a ne $b} {
        foreach x $a y $b n [lsearch -all $a *] {
            if {$x ne $y} { error "$committed differs from $built at line [expr {$n+2}]: '$x' vs '$y'" }
        }
    }
}
foreach c [cells] {
    test view_mag_$c [list mag_same [file join [Troot] cells $c $c.mag] [file join [Troot] build $c $c.mag]]
}
# The committed CDL views (check-cdl, flow/netlist.tcl): each equals the
# regenerated one line for line, and that one the LVS netlist it was
# exported with; the regenerated one up to date for make.  Its damaged and
# missing copies: tests/t_netlist.tcl checkcdl_*
foreach c [cells] {
    test view_cdl_$c [string map [list CELL $c] {
        must_pass_as check-cdl netlist.tcl check-cdl CELL
        make_current [Troot] build/CELL/CELL.cdl
    }]
}
test view_mag_damaged_fails {
    set d [scratch view_mag]
    set c [lindex [cells] 0]
    set t [slurp [file join [Troot] build $c $c.mag]]
    regsub {rect (-?\d+) } $t {rect 9\1 } t2
    spit $d/bad.mag $t2
    assert {[catch {mag_same $d/bad.mag [file join [Troot] build $c $c.mag]}]}
    assert {[catch {mag_same $d/missing.mag [file join [Troot] build $c $c.mag]}]}
}
