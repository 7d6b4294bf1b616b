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

# a scratch folder NAME holding copies of the tree's folders SUBS (tech and
# flow unless named), for a case that damages the copy and runs the copy's
# own steps there
proc scratch_tree {name {subs {tech flow}}} {
    set d [scratch $name]
    foreach sub $subs { file copy [file join [Troot] $sub] [file join $d $sub] }
    return $d
}

# must_pass / must_fail, and the verdict must be the one of GATE NAME
proc must_pass_as {name script args} {
    set out [must_pass $script {*}$args]
    if {![regexp "GATE $name: PASS" $out]} { error "gate $script $args exited 0 without 'GATE $name: PASS':\n[string range $out end-2000 end]" }
    return $out
}
proc must_fail_as {name script args} {
    set out [must_fail $script {*}$args]
    if {![regexp "GATE $name: FAIL" $out]} { error "gate $script $args failed without 'GATE $name: FAIL':\n[string range $out end-1500 end]" }
    return $out
}

# run BODY in the caller's frame with PATH set to P; PATH is put back after,
# on an error too.  Returns BODY's result.
proc with_path {p body} {
    set old $::env(PATH)
    set ::env(PATH) $p
    try { return [uplevel 1 $body] } finally { set ::env(PATH) $old }
}
# a folder DIR holding links to the named tools only (for a PATH that lacks
# every other tool); returns DIR
proc bare_bin {dir tools} {
    file mkdir $dir
    foreach t $tools { file link -symbolic [file join $dir $t] [need_tool $t] }
    return $dir
}
# a stand-in TOOL in DIR/stubbin, to be put first on PATH: a call whose
# arguments match the glob PATTERN does MODE: kill (SIGKILL itself),
# noreport (exit 0 writing nothing), sleep (30 s, past a shortened time-out);
# every other call goes to the real tool.  Returns the folder.
proc tool_stub {dir tool pattern mode} {
    if {$mode ni {kill noreport sleep}} { error "tool_stub: no mode '$mode'" }
    set real [need_tool $tool]
    set bin [file join $dir stubbin]
    file mkdir $bin
    spit [file join $bin $tool] [string map [list @REAL@ $real @PATTERN@ $pattern @MODE@ $mode] {#!/bin/sh
# deliberate test stub (tests/harness.tcl, tool_stub): misbehaves on the
# calls matching @PATTERN@ only
case "$*" in
  @PATTERN@)
    case @MODE@ in
      kill) kill -9 $$ ;;
      noreport) exit 0 ;;
      sleep) sleep 30; exit 0 ;;
    esac ;;
esac
exec @REAL@ "$@"
}]
    file attributes [file join $bin $tool] -permissions 0755
    return $bin
}

# the kit's KLayout deck the kdrc gate runs, and its manufacturing grid
# (the step of its offgrid checks)
proc kdrc_deck {} { return [file join [pdk_tech] klayout drc [T kdrc deck]] }
proc kdrc_grid {} {
    if {![regexp {ongrid\(([0-9.]+)\)} [slurp [kdrc_deck]] -> g]} { error "no ongrid in the deck" }
    return $g
}

# record NETLIST's md5 in the char dict DPATH of a copy, as a char run on
# that netlist would; nothing else of the dict changes (sp_md5: flow/spice.tcl,
# sourced by the test files that call this)
proc restamp_dict {dpath netlist} {
    set d [slurp $dpath]
    dict set d netlist md5 [sp_md5 $netlist]
    spit_dict $dpath $d
}

# two values the same: numbers within 1e-9 relative, anything else as text
proc same {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} {
        return [expr {abs($a-$b) <= 1e-9*max(abs($a),abs($b))}]
    }
    return [expr {$a eq $b}]
}

# set the tap pitch of the copy D's template to SITES sites (t_drc, t_kdrc)
proc tree_tap_pitch {d sites} {
    set tf [file join $d tech template.tcl]
    set t [slurp $tf]
    set p [format %.3f [expr {$sites * [T site width]}]]
    assert {[regsub {(dict set table tap pitch\s+)[0-9.]+} $t "\\1$p" t] == 1}
    spit $tf $t
    return $d
}

source $::harness_file
