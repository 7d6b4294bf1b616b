# Helpers for the layout, drc and extract tests (sourced by tests/t_layout.tcl,
# t_drc.tcl, t_extract.tcl inside the harness).  Not a test bug: it copies
# the tree into build/tests/NAME so a case can damage the copy and run the
# copy's own flow scripts there.

# copy tech, flow, cells (and the named build/CELL folders) to a scratch tree
proc tree_copy {name {builds {}}} {
    set d [scratch $name]
    foreach sub {tech flow cells} { file copy [file join [Troot] $sub] [file join $d $sub] }
    file mkdir [file join $d build]
    foreach b $builds {
        set src [file join [Troot] build $b]
        if {![file isdirectory $src]} { error "no build/$b to copy" }
        file copy $src [file join $d build $b]
    }
    return $d
}

# run a step of a copied tree: {rc output}
proc copy_run {dir script args} {
    set rc [catch {exec tclsh [file join $dir flow $script] {*}$args 2>@1} out opts]
    if {$rc} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} { set rc [lindex $code 2] } else { set rc 99 }
    }
    return [list $rc $out]
}
proc copy_pass {dir script args} {
    lassign [copy_run $dir $script {*}$args] rc out
    if {$rc != 0} { error "copy's $script $args failed (rc $rc):\n[string range $out end-2000 end]" }
    return $out
}
proc copy_fail {dir script args} {
    lassign [copy_run $dir $script {*}$args] rc out
    if {$rc == 0} { error "copy's $script $args passed but must fail:\n[string range $out end-2000 end]" }
    if {![regexp {GATE \S+: FAIL} $out]} { error "copy's $script $args exited $rc without a FAIL verdict:\n[string range $out end-1500 end]" }
    return $out
}
# a case script from tests/cases run on a copy
proc case_run {script args} {
    exec tclsh [file join [Troot] tests cases $script] {*}$args 2>@1
}
# replace text in a file of a copy; error when the text is not there once
proc copy_edit {path old new} {
    set t [slurp $path]
    if {[llength [regexp -all -inline -- [string map {\\ \\\\ . \\. * \\* + \\+ ? \\? ( \\( ) \\) [ \\[ ] \\] \{ \\\{ \} \\\} $ \\$ ^ \\^ | \\|} $old] $t]] != 1} {
        error "text '$old' is not in $path exactly once"
    }
    spit $path [string map [list $old $new] $t]
}
