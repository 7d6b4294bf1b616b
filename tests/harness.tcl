# Test harness: runs one tests/t_*.tcl file and prints one line per case,
#   PASS name | FAIL name: reason
# Sourced by tests/run.tcl in a child tclsh per file.
source [file join [file dirname [file normalize [info script]]] .. flow common.tcl]

set ::harness_file [lindex $argv 0]
set ::harness_filter [lindex $argv 1]

proc test {name body} {
    if {$::harness_filter ne "" && ![string match $::harness_filter $name]} { return }
    set t0 [clock milliseconds]
    if {[catch {uplevel #0 $body} res]} {
        set res [string map {\n " | "} $res]
        puts "FAIL $name: [string range $res 0 1500]"
    } else {
        puts "PASS $name ([expr {([clock milliseconds]-$t0)/1000.0}] s)"
    }
    flush stdout
}

proc assert {cond {msg ""}} {
    if {![uplevel 1 [list expr $cond]]} {
        error "assertion failed: $cond $msg"
    }
}

# run a gate script (flow/NAME.tcl) with args; returns {rc output}
proc gate_run {script args} {
    set cmd [list tclsh [file join [Troot] flow $script] {*}$args]
    set rc [catch {exec {*}$cmd 2>@1} out opts]
    if {$rc} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} { set rc [lindex $code 2] } else { set rc 99 }
    }
    return [list $rc $out]
}
proc must_pass {script args} {
    lassign [gate_run $script {*}$args] rc out
    if {$rc != 0} { error "gate $script $args failed (rc $rc):\n[string range $out end-2000 end]" }
    return $out
}
proc must_fail {script args} {
    lassign [gate_run $script {*}$args] rc out
    if {$rc == 0} { error "gate $script $args passed but must fail:\n[string range $out end-2000 end]" }
    if {![regexp {GATE \S+: FAIL} $out]} { error "gate $script $args exited $rc without a FAIL verdict:\n[string range $out end-1500 end]" }
    return $out
}

# a scratch folder for one case, under build/tests
proc scratch {name} {
    set d [file join [Troot] build tests $name]
    file delete -force $d
    file mkdir $d
    return $d
}

# apply a patch file from tests/cases to a copy made under DIR
proc apply_patch {dir patch} {
    exec patch -s -p1 -d $dir -i [file join [Troot] tests cases $patch] 2>@1
}

source $::harness_file
