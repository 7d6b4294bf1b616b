# Test helper for tests/t_writers.tcl and tests/t_liberty.tcl (not a damage
# script): makes a copy of the tree under build/tests/NAME with the example
# inputs of tests/cases (char_example_*.dict, energy_example_*.dict,
# lib_example_*.lef, .spice) in
# place of the build's, so the writers and gates run on known numbers.
# The examples are pterf_1's (and the row cells'); a cell without an example
# LEF (a later flop) gets the build's own LEF, netlist and dicts, so the
# copy's writers still see every cell of the template.
proc example_tree {name {corners {}}} {
    set d [scratch_tree e2_$name]
    foreach c [cells] {
        file mkdir [file join $d cells $c] [file join $d build $c]
        # the schematic (the datasheet states its text as the circuit)
        set sch [file join [Troot] cells $c $c.sch]
        if {[file exists $sch]} { file copy $sch [file join $d cells $c $c.sch] }
        set ex [file join [Troot] tests cases lib_example_$c.lef]
        if {![file exists $ex]} {
            set files [list $c.lef]
            if {[cell_get $c kind] eq "flop"} {
                lappend files $c.spice
                foreach k [T corners] { lappend files char_$k.dict energy_$k.dict }
            }
            foreach f $files {
                set src [file join [Troot] build $c $f]
                if {![file exists $src]} { error "example tree: $c has no example inputs and the build has no $src (run make first)" }
                file copy $src [file join $d build $c $f]
            }
            continue
        }
        file copy $ex [file join $d build $c $c.lef]
        if {[cell_get $c kind] eq "flop"} {
            file copy [file join [Troot] tests cases lib_example_$c.spice] [file join $d build $c $c.spice]
            foreach k [T corners] {
                file copy [file join [Troot] tests cases char_example_$k.dict] [file join $d build $c char_$k.dict]
                file copy [file join [Troot] tests cases energy_example_$k.dict] [file join $d build $c energy_$k.dict]
            }
        }
    }
    file mkdir [file join $d lib]
    return $d
}
# run the copy's writers.tcl; returns {rc output}
proc wrun {d args} { return [gate_run [file join $d flow writers.tcl] {*}$args] }
proc wpass {d args} { return [must_pass [file join $d flow writers.tcl] {*}$args] }
proc wfail {d args} { return [must_fail [file join $d flow writers.tcl] {*}$args] }
# build every view in the copy and commit them (copy build -> committed)
proc example_views {d} {
    foreach k [T corners] { wpass $d liberty $k }
    foreach c [cells] { wpass $d verilog $c; wpass $d datasheet $c }
    foreach k [T corners] {
        file copy -force [file join $d build lib [Tcorner $k lib].lib] [file join $d lib [Tcorner $k lib].lib]
    }
    foreach c [cells] {
        foreach f [list $c.v $c.lef datasheet.md] {
            file copy -force [file join $d build $c $f] [file join $d cells $c $f]
        }
    }
}
# apply tests/cases/lib_damage.tcl (a deliberate test damage) to a file of a copy
proc damage {op file args} {
    if {![string match [file join [Troot] build tests]/* [file normalize $file]]} {
        error "damage refused outside build/tests: $file"
    }
    exec tclsh [file join [Troot] tests cases lib_damage.tcl] $op $file {*}$args 2>@1
}
# a copy with every view written and committed
proc example_committed {name} {
    set d [example_tree $name]
    example_views $d
    return $d
}
# the first line of OUT matching RE (error if none)
proc line_of {out re} {
    foreach l [split $out \n] { if {[regexp $re $l]} { return $l } }
    error "no line /$re/ in:\n$out"
}
