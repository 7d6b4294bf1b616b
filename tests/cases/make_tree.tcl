# Helpers for the tests that run make (sourced by tests/t_make.tcl,
# t_gates.tcl and t_resim.tcl inside the harness).  Not a test bug: it
# copies the tree into build/tests/NAME so that a case can damage the copy
# and run the copy's Makefile there, and it asks make whether a target is
# up to date.

# every file under the folders SUBS of DIR (and DIR/F for a file F in SUBS)
proc make_files {dir subs} {
    set out {}
    set todo [lmap s $subs {file join $dir $s}]
    while {[llength $todo]} {
        set p [lindex $todo 0]; set todo [lrange $todo 1 end]
        if {[file isdirectory $p]} {
            foreach q [glob -nocomplain -directory $p -types {f d} *] { lappend todo $q }
            foreach q [glob -nocomplain -directory $p -types {f d hidden} *] {
                if {[file tail $q] ni {. ..}} { lappend todo $q }
            }
        } elseif {[file isfile $p]} { lappend out $p }
    }
    return [lsort -unique $out]
}

# make_tree NAME BUILDS: a copy of the Makefile, tech, flow, cells and lib
# in build/tests/NAME with the build files BUILDS (paths under build/, in
# an order in which make makes them) copied from the tree's build/.  Times:
# every copied source file an hour ago, the build files after it, one second
# apart in the order given, so that make finds the copied targets up to
# date (the cases check that with make_current before they damage the copy).
proc make_tree {name builds} {
    set d [scratch_tree $name {tech flow cells lib}]
    file copy [file join [Troot] Makefile] [file join $d Makefile]
    set t [expr {[clock seconds] - 3600}]
    foreach f [make_files $d {Makefile tech flow cells lib}] { file mtime $f $t }
    foreach b $builds {
        set src [file join [Troot] build $b]
        if {![file isfile $src]} { error "no build/$b to copy (make builds it)" }
        set dst [file join $d build $b]
        file mkdir [file dirname $dst]
        file copy $src $dst
        file mtime $dst [incr t]
    }
    return $d
}

# make in DIR with ARGS, with no make flags inherited from a make that runs
# the tests (its -j or job server); returns {rc output}
proc make_run {dir args} {
    need_tool make
    set rc [catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C $dir {*}$args 2>@1} out opts]
    if {$rc} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 99}]
    }
    return [list $rc $out]
}
# make -q TARGET in DIR: 0 when the target is up to date, 1 when make would
# remake it, 2 when make cannot tell (an error)
proc make_q {dir target} { return [lindex [make_run $dir -q $target] 0] }

# the target TARGET (a path under DIR) is up to date for DIR's Makefile
# (`make -q`, with the make options ARGS); else an error naming the inputs
# that make finds newer or missing.  A make that cannot run is an error too.
proc make_current {dir target args} {
    lassign [make_run $dir -q {*}$args $target] rc out
    if {$rc == 0} { return }
    if {$rc != 1} { error "make -q $target could not run in $dir (exit $rc):\n[string range $out end-1500 end]" }
    lassign [make_run $dir -q --debug=b {*}$args $target] - why
    set lines [regexp -all -inline -line {^\s*(?:Prerequisite .* is newer than target .*|File .* does not exist\.)$} $why]
    error "stale: make would remake $target in $dir:\n[join [lmap l $lines {string trim $l}] \n]"
}
