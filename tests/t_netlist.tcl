# Tests of the netlist step (flow/netlist.tcl): xschem export and its checks.
# Damaged inputs are made in copies of the tree under build/tests/, by a patch
# from tests/cases/ or by a few lines of Tcl here; the product is untouched.

# copy the parts of the tree the netlist step reads into a scratch folder
proc netlist_copy {name} { return [scratch_tree $name {tech flow cells}] }
# run the copy's netlist step; returns {rc output}
proc netlist_run {dir cell {env {}}} {
    set cmd [list tclsh [file join $dir flow netlist.tcl] $cell]
    if {[llength $env]} { set cmd [list env {*}$env {*}$cmd] }
    set rc [catch {exec {*}$cmd 2>@1} out opts]
    if {$rc} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 99}]
    }
    return [list $rc $out]
}
proc netlist_must_fail {dir cell {pattern {}} {env {}}} {
    lassign [netlist_run $dir $cell $env] rc out
    if {$rc == 0} { error "netlist step passed but must fail:\n[string range $out end-1500 end]" }
    if {![regexp {GATE netlist: FAIL} $out]} { error "exited $rc without a FAIL verdict:\n[string range $out end-1500 end]" }
    if {$pattern ne "" && ![regexp -- $pattern $out]} { error "failed, but not for the expected reason ($pattern):\n[string range $out end-1500 end]" }
    return $out
}

# every cell of the template exports and passes; the netlist is where the
# later steps look for it.  Run in copies: a run in the tree itself would
# write build/CELL/CELL.spice anew, newer than the reports make made from
# it, which tests/t_gates.tcl then finds out of date
foreach c [cells] {
    test netlist_$c [string map [list CELL $c] {
        set d [netlist_copy netlist_pass_CELL]
        set out [must_pass [file join $d flow netlist.tcl] CELL]
        assert {[regexp {GATE netlist: PASS} $out]}
        set sp [file join $d build CELL CELL.spice]
        assert {[file exists $sp]} "(no build/CELL/CELL.spice)"
        assert {[regexp -line "^\\.subckt CELL [join [cell_get CELL ports] { }]\$" [slurp $sp]]} "(ports)"
    }]
}

# pterf_1 has exactly the devices the layout script reads by name
test netlist_pterf_1_devices {
    set d [netlist_copy netlist_pass_devices]
    must_pass [file join $d flow netlist.tcl] pterf_1
    set names {}
    foreach l [split [slurp [file join $d build pterf_1 pterf_1.spice]] \n] {
        if {[string match X* $l]} { lappend names [lindex $l 0] }
    }
    set want {XI1P XI1N XNF XNT XPT XPF XL1PA XL1PB XL1NA XL1NB XL2PA XL2PB XL2NA XL2NB XO1P XO1N}
    assert {[lsort $names] eq [lsort $want]} "(got $names)"
}

# tap and fill: an empty .subckt with the template's supply ports in order
test netlist_tap_fill_empty {
    set d [netlist_copy netlist_pass_empty]
    foreach c {tap_1 fill_1} {
        must_pass [file join $d flow netlist.tcl] $c
        set body {}
        foreach l [split [slurp [file join $d build $c $c.spice]] \n] {
            if {$l ne "" && ![string match {\**} $l]} { lappend body $l }
        }
        assert {$body eq [list ".subckt $c [join [cell_get $c ports] { }]" ".ends"]} "($c: $body)"
    }
}

# the schematic truncated half way must fail
test netlist_truncated_sch {
    set d [netlist_copy netlist_truncated]
    set sch [file join $d cells pterf_1 pterf_1.sch]
    set txt [slurp $sch]
    spit $sch [string range $txt 0 [expr {[string length $txt]/2}]]
    netlist_must_fail $d pterf_1
}

# the schematic missing must fail
test netlist_missing_sch {
    set d [netlist_copy netlist_missing]
    file delete [file join $d cells pterf_1 pterf_1.sch]
    netlist_must_fail $d pterf_1 {missing schematic}
}

# a flop schematic reduced to its pins (empty .subckt) must fail.  Pins made
# bidirectional in the schematic and the symbol, as a tap's are, so that
# xschem itself exits 0 and the step's own check is what fails.
test netlist_flop_empty {
    set d [netlist_copy netlist_flop_empty]
    set sym [file join $d cells pterf_1 pterf_1.sym]
    spit $sym [string map {dir=in\} dir=inout\} dir=out\} dir=inout\}} [slurp $sym]]
    set sch [file join $d cells pterf_1 pterf_1.sch]
    set keep {}
    foreach l [split [slurp $sch] \n] {
        if {[regexp {^(v|G|K|V|S|E) } $l]} { lappend keep $l }
        if {[regexp {^C \{(i|o|io)pin\.sym\}(.*)$} $l -> k rest]} { lappend keep "C {iopin.sym}$rest" }
    }
    spit $sch [join $keep \n]\n
    netlist_must_fail $d pterf_1 {empty \.subckt}
}

# the same with its input and output pins left unconnected: xschem exits
# non-zero (10) and the step must fail on that
test netlist_flop_pins_unconnected {
    set d [netlist_copy netlist_flop_pins_unconnected]
    set sch [file join $d cells pterf_1 pterf_1.sch]
    set keep {}
    foreach l [split [slurp $sch] \n] {
        if {[regexp {^(v|G|K|V|S|E) } $l] || [regexp {^C \{(i|o|io)pin\.sym\}} $l]} { lappend keep $l }
    }
    spit $sch [join $keep \n]\n
    netlist_must_fail $d pterf_1 {command failed: \S*xschem}
}

# D and PCLK pins swapped in the symbol (which sets the .subckt order): the
# port order check must fail
test netlist_ports_swapped {
    set d [netlist_copy netlist_ports_swapped]
    apply_patch $d netlist_ports_swapped.patch
    set out [netlist_must_fail $d pterf_1 {port order differs}]
    assert {[regexp {ports: PCLK D Q} $out]} "(the copy's ports were not swapped)"
}

# D and PCLK pin instances swapped in the schematic only: must fail
test netlist_sch_pins_swapped {
    set d [netlist_copy netlist_sch_pins_swapped]
    apply_patch $d netlist_sch_pins_swapped.patch
    netlist_must_fail $d pterf_1 {schematic pin order differs}
}

# a device model renamed to a made-up kit name must fail
test netlist_nokit_model {
    set d [netlist_copy netlist_nokit_model]
    apply_patch $d netlist_nokit_model.patch
    netlist_must_fail $d pterf_1 {nokit_nfet.*not in the template}
}

# L just under the template's lmin must fail (the product itself sits at
# lmin 0.35 for the PMOS, the case just inside, and passes above)
test netlist_l_short {
    set d [netlist_copy netlist_l_short]
    apply_patch $d netlist_l_short.patch
    netlist_must_fail $d pterf_1 {XPT.*L below the template's lmin}
}

# xschem not on the PATH: the step cannot run and must fail
test netlist_no_xschem {
    set d [netlist_copy netlist_no_xschem]
    set tcl [file dirname [info nameofexecutable]]
    netlist_must_fail $d pterf_1 {xschem' not found} [list PATH=$tcl:/bin]
}

# a cell with no template row must fail
test netlist_unknown_cell {
    set d [netlist_copy netlist_unknown_cell]
    netlist_must_fail $d nokit_cell {no template row}
}
