# Helpers for the layout, drc and extract tests (sourced by tests/t_layout.tcl,
# t_drc.tcl, t_extract.tcl inside the harness).  Not a test bug: it copies
# the tree into build/tests/NAME so a case can damage the copy and run the
# copy's own flow scripts there.

# copy tech, flow, cells (and the named build/CELL folders) to a scratch tree
proc tree_copy {name {builds {}}} {
    set d [scratch_tree $name {tech flow cells}]
    file mkdir [file join $d build]
    foreach b $builds {
        set src [file join [Troot] build $b]
        if {![file isdirectory $src]} { error "no build/$b to copy" }
        file copy $src [file join $d build $b]
    }
    return $d
}

# a copied tree whose own layout step has drawn CELLS (tap_1 and fill_1
# unless named)
proc laid_tree {name {cells {tap_1 fill_1}}} {
    set d [tree_copy $name]
    foreach c $cells { copy_pass $d layout.tcl $c }
    return $d
}

# a step of a copied tree that must pass / must fail (the harness's
# must_pass and must_fail on the copy's flow/SCRIPT); returns the output
proc copy_pass {dir script args} { return [must_pass [file join $dir flow $script] {*}$args] }
proc copy_fail {dir script args} { return [must_fail [file join $dir flow $script] {*}$args] }
# cases NAME, one per row {NAME COPY PATCH REASON} of ROWS: in the copy COPY
# made by the command TREE, a patch of tests/cases (PATCH) damages a
# Magic-side script; the copy's step STEP on fill_1 must fail, with REASON
# (a glob) in its output when the row names one
proc patch_cases {tree step rows} {
    foreach {name copy patch reason} $rows {
        test $name [list apply {{tree step copy patch reason} {
            set d [{*}$tree $copy]
            apply_patch $d $patch
            set out [copy_fail $d $step fill_1]
            if {$reason ne ""} { assert {[string match $reason $out]} $out }
        }} $tree $step $copy $patch $reason]
    }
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
