# The runner's own verdicts, on a scratch test folder: a listed miss that
# fails is a miss, an unlisted failure fails the run, a listed miss that
# passes fails the run, a file that dies fails the run.
proc run_fixture {name files unmet} {
    set d [scratch runner_$name]
    dict for {f body} $files { spit $d/t_$f.tcl $body }
    spit $d/UNMET.md $unmet
    set rc [catch {exec tclsh [file join [Troot] tests run.tcl] -j 2 -dir $d -unmet $d/UNMET.md 2>@1} out]
    regsub {\nchild process exited abnormally$} $out {} out
    return [list $rc [lindex [split [string trim $out] \n] end] $out]
}
set ::unmet_one "| kind | item | reason |\n|---|---|---|\n| miss | known_bad | a listed miss |\n"

test runner_counts_listed_miss {
    lassign [run_fixture miss {a {test good {}; test known_bad {error no}}} $::unmet_one] rc last out
    assert {$rc == 0} $out
    assert {$last eq "1 passed, 0 failed"} $last
    assert {[string match "*MISS known_bad*" $out]}
}
test runner_fails_unlisted {
    lassign [run_fixture unlisted {a {test good {}; test other_bad {error no}}} $::unmet_one] rc last out
    assert {$rc != 0}
    assert {$last eq "1 passed, 1 failed"} $last
}
test runner_fails_stale_miss {
    lassign [run_fixture stale {a {test good {}; test known_bad {}}} $::unmet_one] rc last out
    assert {$rc != 0}
    assert {$last eq "1 passed, 1 failed"} $last
}
test runner_fails_dead_file {
    lassign [run_fixture dead {a {test good {}; exit 3} b {this is not tcl [}} $::unmet_one] rc last out
    assert {$rc != 0} $out
    assert {[regexp {(\d+) failed$} $last -> n] && $n >= 2} $last
}
test runner_fails_no_files {
    set d [scratch runner_none]
    spit $d/UNMET.md $::unmet_one
    set rc [catch {exec tclsh [file join [Troot] tests run.tcl] -dir $d -unmet $d/UNMET.md 2>@1} out]
    assert {$rc != 0}
}
