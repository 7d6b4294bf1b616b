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

# the element lines of a netlist (CDL or LVS netlist), as written
proc element_lines {path} {
    return [lsearch -all -inline -regexp [split [slurp $path] \n] {^[Xx]}]
}

# every cell of the template exports and passes; the netlist and the CDL
# are where the later steps look for them.  Run in copies: a run in the
# tree itself would write build/CELL/CELL.spice anew, newer than the reports
# make made from it, which tests/t_gates.tcl then finds out of date.  The
# CDL: .SUBCKT and .ENDS in upper case, the row's ports in order, the
# *.PININFO line, no absolute path, and the element lines of the LVS
# netlist as they are written there
foreach c [cells] {
    test netlist_$c [string map [list CELL $c] {
        set d [netlist_copy netlist_pass_CELL]
        set out [must_pass [file join $d flow netlist.tcl] CELL]
        assert {[regexp {GATE netlist: PASS} $out]}
        set sp [file join $d build CELL CELL.spice]
        assert {[file exists $sp]} "(no build/CELL/CELL.spice)"
        assert {[regexp -line "^\\.subckt CELL [join [cell_get CELL ports] { }]\$" [slurp $sp]]} "(ports)"
        set cdl [file join $d build CELL CELL.cdl]
        assert {[file exists $cdl]} "(no build/CELL/CELL.cdl)"
        set t [slurp $cdl]
        assert {[regexp -line "^\\.SUBCKT CELL [join [cell_get CELL ports] { }]\$" $t]} "(CDL .SUBCKT line)"
        assert {[regexp -line {^\.ENDS$} $t]} "(CDL .ENDS line)"
        assert {[regexp -line {^\*\.PININFO } $t]} "(CDL *.PININFO line)"
        assert {[string first [file normalize $d] $t] < 0 && ![regexp {(^|\s)/\w} $t]} "(an absolute path in the CDL: $t)"
        assert {[regexp -line {^\*\* sch_path: cells/CELL/CELL\.sch$} $t]} "(CDL sch_path line)"
        assert {[element_lines $cdl] eq [element_lines $sp]} "(CDL devices differ from the LVS netlist's)"
        assert {![file exists [file join $d build CELL stage_netlist]]} "(the stage folder stayed)"
    }]
}

# the CDL holds nothing that changes from build to build: the step run in
# two copies of the tree at other paths writes the same bytes
test netlist_cdl_same_in_two_trees {
    set d1 [netlist_copy netlist_cdl_tree1]
    set d2 [netlist_copy netlist_cdl_tree_two]
    foreach d [list $d1 $d2] { must_pass [file join $d flow netlist.tcl] dffdk_1 }
    set a [slurp [file join $d1 build dffdk_1 dffdk_1.cdl]]
    assert {$a eq [slurp [file join $d2 build dffdk_1 dffdk_1.cdl]]} "(the two trees' CDLs differ)"
    assert {[slurp [file join $d1 build dffdk_1 dffdk_1.spice]] ne [slurp [file join $d2 build dffdk_1 dffdk_1.spice]]} "(the LVS netlists name no path: this case tests nothing)"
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
    # the CDL of the failed run: its own check names the same swap, and it
    # stays in the stage folder; nothing moves into build/pterf_1
    assert {[regexp {CDL pterf_1.cdl: MISS .SUBCKT ports PCLK D Q} $out]} "(the CDL check did not see the swap)"
    foreach f {pterf_1.cdl pterf_1.spice} {
        assert {![file exists [file join $d build pterf_1 $f]]} "(the failed run left build/pterf_1/$f)"
        assert {[file exists [file join $d build pterf_1 stage_netlist $f]]} "(no $f in the stage folder)"
    }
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

# --- check-cdl: the committed CDL against the build's and the LVS netlist ----------
# A copy of the tree (tech, flow, cells) with each cell's build/CELL/CELL.cdl
# and CELL.spice from the tree's build; damage is made in the copy by a few
# lines of Tcl here
proc cdl_copy {name} {
    set d [scratch_tree $name {tech flow cells}]
    foreach c [cells] {
        file mkdir [file join $d build $c]
        foreach f [list $c.cdl $c.spice] { file copy [file join [Troot] build $c $f] [file join $d build $c $f] }
    }
    return $d
}
proc cdl_gate {d} { return [file join $d flow netlist.tcl] }
# replace OLD by NEW in the file P (once; an error when OLD is not there)
proc cdl_edit {p old new} {
    set t [slurp $p]
    set i [string first $old $t]
    if {$i < 0} { error "'$old' not in $p" }
    spit $p [string replace $t $i [expr {$i + [string length $old] - 1}] $new]
}
proc cdl_committed {d c} { return [file join $d cells $c $c.cdl] }
proc cdl_built {d c} { return [file join $d build $c $c.cdl] }

test checkcdl_clean_passes {
    set d [cdl_copy cdl_clean]
    set out [must_pass_as check-cdl [cdl_gate $d] check-cdl]
    foreach c [cells] {
        assert {[regexp "$c: cells/$c/$c.cdl equals build/$c/$c.cdl" $out]} "($c: $out)"
        assert {[regexp "$c: build/$c/$c.cdl: .SUBCKT $c [join [cell_get $c ports] { }] \\(the template row's order\\)" $out]} "($c ports: $out)"
    }
}
# one device's W changed in the committed copy (0.9 -> 0.91, the least
# change of its text): fails naming the cell and the line; the other cells pass
test checkcdl_committed_w_changed_fails {
    set d [cdl_copy cdl_w]
    set line [lsearch -inline -regexp [split [slurp [cdl_committed $d pterf_1]] \n] {^XO1N .* W=0\.9 }]
    cdl_edit [cdl_committed $d pterf_1] $line [string map {W=0.9 W=0.91} $line]
    set out [must_fail_as check-cdl [cdl_gate $d] check-cdl]
    assert {[regexp {pterf_1: MISS cells/pterf_1/pterf_1.cdl differs from build/pterf_1/pterf_1.cdl at line \d+: committed 'XO1N .*W=0.91} $out]} $out
    assert {[regexp {pterf_1: MISS cells/pterf_1/pterf_1.cdl: XO1N W: CDL 0.91, pterf_1.spice 0.9} $out]} $out
    assert {[regexp {tap_1: cells/tap_1/tap_1.cdl equals} $out] && ![regexp {tap_1: MISS} $out]} $out
}
# two ports swapped on the committed copy's .SUBCKT line
test checkcdl_committed_ports_swapped_fails {
    set d [cdl_copy cdl_ports]
    cdl_edit [cdl_committed $d pterf_1] ".SUBCKT pterf_1 D PCLK " ".SUBCKT pterf_1 PCLK D "
    set out [must_fail_as check-cdl [cdl_gate $d] check-cdl pterf_1]
    assert {[regexp {pterf_1: MISS cells/pterf_1/pterf_1.cdl differs from build/pterf_1/pterf_1.cdl at line 2: committed '.SUBCKT pterf_1 PCLK D } $out]} $out
    assert {[regexp {MISS cells/pterf_1/pterf_1.cdl: .SUBCKT ports PCLK D Q VPWR VGND VPB VNB differ from the template row's} $out]} $out
    # the supply ports of a cell with no devices too
    set d [cdl_copy cdl_ports_tap]
    cdl_edit [cdl_committed $d tap_1] ".SUBCKT tap_1 VPWR VGND" ".SUBCKT tap_1 VGND VPWR"
    set out [must_fail_as check-cdl [cdl_gate $d] check-cdl tap_1]
    assert {[regexp {tap_1: MISS cells/tap_1/tap_1.cdl differs .* at line 2} $out]} $out
}
# the committed copy missing, truncated, or garbled
test checkcdl_committed_missing_truncated_garbled_fails {
    set d [cdl_copy cdl_missing]
    file delete [cdl_committed $d fill_1]
    set out [must_fail_as check-cdl [cdl_gate $d] check-cdl]
    assert {[regexp {fill_1: MISS missing cells/fill_1/fill_1.cdl} $out]} $out
    foreach c {dffpg_1 tap_1} {
        set d [cdl_copy cdl_trunc]
        set t [slurp [cdl_committed $d $c]]
        spit [cdl_committed $d $c] [string range $t 0 [expr {[string length $t] / 2}]]
        set out [must_fail_as check-cdl [cdl_gate $d] check-cdl]
        assert {[regexp "$c: MISS cells/$c/$c.cdl differs from build/$c/$c.cdl at line" $out]} "($c truncated) $out"
        # the last line only gone: its .ENDS
        set d [cdl_copy cdl_trunc_end]
        spit [cdl_committed $d $c] [string range $t 0 [string last .ENDS $t]-1]
        set out [must_fail_as check-cdl [cdl_gate $d] check-cdl $c]
        assert {[regexp "$c: MISS cells/$c/$c.cdl differs .* regenerated '.ENDS'" $out]} "($c without .ENDS) $out"
    }
    set d [cdl_copy cdl_garbled]
    set p [cdl_committed $d dffdk_1]
    set l [split [slurp $p] \n]
    spit $p [join [linsert $l 4 "XQQ st # garbled %%"] \n]
    set out [must_fail_as check-cdl [cdl_gate $d] check-cdl dffdk_1]
    assert {[regexp {dffdk_1: MISS cells/dffdk_1/dffdk_1.cdl differs from build/dffdk_1/dffdk_1.cdl at line 5: committed 'XQQ st} $out]} $out
    set d [cdl_copy cdl_crlf]
    set p [cdl_committed $d fill_1]
    spit $p [string map [list \n \r\n] [slurp $p]]
    set out [must_fail_as check-cdl [cdl_gate $d] check-cdl fill_1]
    assert {[regexp {fill_1: MISS cells/fill_1/fill_1.cdl differs from build/fill_1/fill_1.cdl at line 1: committed '[^']*\\r'} $out]} $out
    set d [cdl_copy cdl_empty]
    spit [cdl_committed $d pterf_1] ""
    must_fail_as check-cdl [cdl_gate $d] check-cdl pterf_1
}
# the build's CDL drifts from the LVS netlist the LVS reads: the committed
# copy and the build's equal, both with one W changed, the LVS netlist not
test checkcdl_drift_from_lvs_netlist_fails {
    set d [cdl_copy cdl_drift]
    foreach p [list [cdl_committed $d dffpg_1] [cdl_built $d dffpg_1]] {
        set line [lsearch -inline -regexp [split [slurp $p] \n] {^XO1N }]
        regexp {W=(\S+)} $line -> w
        cdl_edit $p $line [string map [list W=$w W=[expr {$w + 0.01}]] $line]
    }
    set out [must_fail_as check-cdl [cdl_gate $d] check-cdl dffpg_1]
    assert {[regexp {dffpg_1: cells/dffpg_1/dffpg_1.cdl equals build/dffpg_1/dffpg_1.cdl} $out]} $out
    assert {[regexp {dffpg_1: MISS build/dffpg_1/dffpg_1.cdl: XO1N W: CDL \S+, dffpg_1.spice} $out]} $out
    # a terminal, a model, an instance name
    foreach {old new why} {
        "XO1N Q " "XO1N Qx " {XO1N terminals}
        "XO1N Q s2 VGND VNB sky130_fd_pr__nfet_01v8_lvt" "XO1N Q s2 VGND VNB sky130_fd_pr__nfet_01v8" {XO1N model}
        "XO1N " "XO1M " {instance XO1N of dffpg_1.spice is not in the CDL}
    } {
        set d [cdl_copy cdl_drift2]
        foreach p [list [cdl_committed $d dffpg_1] [cdl_built $d dffpg_1]] { cdl_edit $p $old $new }
        set out [must_fail_as check-cdl [cdl_gate $d] check-cdl dffpg_1]
        assert {[regexp "MISS build/dffpg_1/dffpg_1.cdl: $why" $out]} "($new) $out"
    }
}
# both copies equal but wrong against the template row: ports swapped, a
# *.PININFO direction, the .SUBCKT in lower case, an absolute path
test checkcdl_both_copies_wrong_fails {
    foreach {c old new why} {
        pterf_1 ".SUBCKT pterf_1 D PCLK " ".SUBCKT pterf_1 PCLK D " {.SUBCKT ports PCLK D}
        pterf_1 " Q:O " " Q:B " {\*.PININFO .* differs from the row's}
        fill_1 ".SUBCKT fill_1" ".subckt fill_1" {no .SUBCKT line in upper case}
        tap_1 "** sch_path: cells/" "** sch_path: /work/cells/" {line 1 holds an absolute path}
    } {
        set d [cdl_copy cdl_both]
        foreach p [list [cdl_committed $d $c] [cdl_built $d $c]] { cdl_edit $p $old $new }
        set out [must_fail_as check-cdl [cdl_gate $d] check-cdl $c]
        assert {[regexp "$c: cells/$c/$c.cdl equals" $out]} "($new) $out"
        assert {[regexp "$c: MISS build/$c/$c.cdl: $why" $out]} "($new) $out"
    }
}
# an input of the gate missing, and a cell with no template row
test checkcdl_inputs_missing_fails {
    foreach f {pterf_1.cdl pterf_1.spice} {
        set d [cdl_copy cdl_in]
        file delete [file join $d build pterf_1 $f]
        set out [must_fail_as check-cdl [cdl_gate $d] check-cdl pterf_1]
        assert {[regexp "pterf_1: MISS missing build/pterf_1/$f" $out]} $out
    }
    set d [cdl_copy cdl_in]
    spit [file join $d build pterf_1 pterf_1.spice] "garbage\n"
    must_fail_as check-cdl [cdl_gate $d] check-cdl pterf_1
    must_fail_as check-cdl [cdl_gate $d] check-cdl nokit_cell
}
