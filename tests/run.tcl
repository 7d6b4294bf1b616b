#!/usr/bin/env tclsh
# joulatch test runner.  Usage: tclsh tests/run.tcl ?-j N? ?FILEGLOB? ?CASEGLOB?
# Runs every tests/t_*.tcl in its own tclsh (N at once), then prints the
# unmet list and a closing line "N passed, N failed".  A failing case named
# in UNMET.md as a listed miss is counted as a miss, not a failure; a listed
# miss that passes is a failure (the list must be mended).
source [file join [file dirname [file normalize [info script]]] .. flow common.tcl]

set jobs 0
set tdir [file join [Troot] tests]
set unmet [file join [Troot] UNMET.md]
set fglob *
set cglob ""
set args $argv
while {[llength $args]} {
    set a [lindex $args 0]; set args [lrange $args 1 end]
    if {$a eq "-j"} { set jobs [lindex $args 0]; set args [lrange $args 1 end]
    } elseif {$a eq "-dir"} { set tdir [lindex $args 0]; set args [lrange $args 1 end]
    } elseif {$a eq "-unmet"} { set unmet [lindex $args 0]; set args [lrange $args 1 end]
    } elseif {$fglob eq "*"} { set fglob $a } else { set cglob $a }
}
if {$jobs <= 0} {
    # the cores this process may use; nproc would report OMP_NUM_THREADS
    # instead when it is set (the Makefile sets it to 1 for ngspice)
    set jobs [expr {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} n] ? 2 : $n}]
}

set misses [dict create]
foreach line [split [slurp $unmet] \n] {
    if {[regexp {^\|\s*miss\s*\|\s*`?([^|`]+?)`?\s*\|\s*(.*?)\s*\|\s*$} $line -> name why]} {
        dict set misses $name $why
    }
}

set files [lsort [glob -nocomplain [file join $tdir t_$fglob.tcl]]]
if {![llength $files]} { puts "no test files match $fglob"; puts "0 passed, 1 failed"; exit 1 }

# each file's timeout, a guard against a hung tool: a time-out is a failure
set limit [expr {[T limit ci_minutes] * 60}]
set queue $files
set running 0
array set out {}
proc launch {} {
    global queue running jobs limit out cglob
    while {$running < $jobs && [llength $queue]} {
        set f [lindex $queue 0]; set ::queue [lrange $queue 1 end]
        set h [open "|timeout $limit tclsh [file join [Troot] tests harness.tcl] $f [list $cglob] 2>@1" r]
        fconfigure $h -blocking 0
        set out($h) [list $f ""]
        fileevent $h readable [list collect $h]
        incr running
    }
    if {$running == 0} { set ::done 1 }
}
proc collect {h} {
    global out running
    set data [read $h]
    lset out($h) 1 "[lindex $out($h) 1]$data"
    if {[eof $h]} {
        fconfigure $h -blocking 1
        set rc [catch {close $h} err]
        set f [lindex $out($h) 0]
        set text [lindex $out($h) 1]
        if {$rc} { append text "\nFAIL [file rootname [file tail $f]]: file ended badly: $err\n" }
        report $f $text
        unset out($h)
        incr running -1
        launch
    }
}
set pass 0; set fail 0; set miss 0
set failed {}; set missed {}; set stale {}
proc report {f text} {
    global pass fail miss failed missed stale misses
    puts "== [file tail $f]"
    foreach line [split $text \n] {
        if {[regexp {^PASS (\S+)} $line -> name]} {
            if {[dict exists $misses $name]} {
                incr fail; lappend stale $name
                puts "$line  <- listed miss now passes: take it off UNMET.md"
            } else { incr pass; puts $line }
        } elseif {[regexp {^FAIL ([^: ]+)} $line -> name]} {
            if {[dict exists $misses $name]} {
                incr miss; lappend missed $name; puts "MISS [string range $line 5 end]"
            } else { incr fail; lappend failed $name; puts $line }
        } elseif {[string trim $line] ne ""} {
            puts "   $line"
        }
    }
    flush stdout
}
set t_start [clock seconds]
launch
vwait ::done

# the comparison of the flops (make compare; its claims are printed, not gated)
set cmp [file join [Troot] build compare.rpt]
puts "\n==== comparison of the flops ([file join build compare.rpt])"
puts [expr {[file exists $cmp] ? [slurp $cmp] : "missing: make compare did not run (gate_compare fails)"}]
puts "\n==== unmet list (UNMET.md)"
puts [slurp $unmet]
if {[llength $missed]} { puts "listed misses that failed as listed: [join $missed {, }]" }
if {[llength $failed]} { puts "failed: [join $failed {, }]" }
if {[llength $stale]} { puts "listed misses that now pass: [join $stale {, }]" }
puts "test files ran [expr {[clock seconds] - $t_start}] s with $jobs at once"
puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
