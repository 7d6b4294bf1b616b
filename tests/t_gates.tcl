# The sign-off gates on the library as built by `make`: each report that the
# Makefile's gate rules leave in build/ must exist and end with a PASS verdict.
# A missing report or one without a verdict line is a failure.

proc report_verdict {path} {
    if {![file exists $path]} { error "missing report $path (the gate did not run)" }
    set lines [split [string trimright [slurp $path]] \n]
    set v {}
    foreach l $lines { if {[regexp {^GATE (\S+): (PASS|FAIL)$} $l -> n r]} { lappend v $n $r } }
    if {![llength $v]} { error "no GATE verdict in $path:\n[join [lrange $lines end-15 end] \n]" }
    return $v
}
proc expect_pass {path} {
    set v [report_verdict $path]
    dict for {n r} $v {
        if {$r ne "PASS"} {
            error "$n: $r in $path:\n[join [lrange [split [slurp $path] \n] end-30 end] \n]"
        }
    }
}

foreach c [cells] {
    foreach step {drc kdrc lvs xor} {
        test gate_${step}_$c [list expect_pass [file join [Troot] build $c $step.rpt]]
    }
    if {[cell_get $c kind] eq "flop"} {
        foreach k [T corners] {
            test gate_sim_${c}_$k [list expect_pass [file join [Troot] build $c sim_$k.rpt]]
        }
    }
}
foreach step {block drc kdrc lvs sta} {
    test gate_${step}_[T block name] [list expect_pass [file join [Troot] build [T block name] $step.rpt]]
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
test view_mag_damaged_fails {
    set d [scratch view_mag]
    set c [lindex [cells] 0]
    set t [slurp [file join [Troot] build $c $c.mag]]
    regsub {rect (-?\d+) } $t {rect 9\1 } t2
    spit $d/bad.mag $t2
    assert {[catch {mag_same $d/bad.mag [file join [Troot] build $c $c.mag]}]}
    assert {[catch {mag_same $d/missing.mag [file join [Troot] build $c $c.mag]}]}
}
