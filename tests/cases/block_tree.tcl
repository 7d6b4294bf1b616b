# Test helper for tests/t_block.tcl and tests/t_sta.tcl (not a damage
# script): copies of the tree under build/tests/NAME holding the flow, the
# template and the build's cell views (LEF, Magic layout, GDS, xschem
# netlist) and Liberty files, so the block flow and its gates run on a copy.
# A view missing from the build is an error: the test then fails.
proc block_tree {name} {
    set d [scratch_tree $name {tech flow cells}]
    foreach c [cells] {
        file mkdir [file join $d build $c]
        foreach ext {lef mag gds spice} {
            set f [file join [Troot] build $c $c.$ext]
            if {![file exists $f]} { error "block_tree: the build has no $f" }
            file copy $f [file join $d build $c $c.$ext]
        }
    }
    file mkdir [file join $d build lib]
    foreach k [T corners] {
        set f [file join [Troot] build lib [Tcorner $k lib].lib]
        if {[file exists $f]} { file copy $f [file join $d build lib] }
    }
    return $d
}
# a copy of another copy's tree, outputs included
proc block_copy {from name} {
    set d [scratch $name]
    foreach sub [glob -tails -directory $from *] { file copy [file join $from $sub] [file join $d $sub] }
    return $d
}
# run a script of a copy (flow/SCRIPT.tcl); returns {rc output}
proc brun {d script args} { return [gate_run [file join $d flow $script.tcl] {*}$args] }
proc bpass {d script args} { return [must_pass [file join $d flow $script.tcl] {*}$args] }
proc bfail {d script args} { return [must_fail [file join $d flow $script.tcl] {*}$args] }
# apply a damage script of tests/cases (a deliberate test damage) to a copy
proc bdamage {d script args} {
    if {![string match [file join [Troot] build tests]/* [file normalize $d]]} {
        error "bdamage: $d is not a copy under build/tests"
    }
    set rc [catch {exec tclsh [file join [Troot] tests cases $script] $d {*}$args 2>@1} out]
    if {$rc} { error "damage $script failed: $out" }
    return $out
}
# the block's build folder in a copy
proc bblock {d} { return [file join $d build [T block name]] }
