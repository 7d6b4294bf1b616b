# Tests of flow/extract.tcl (LVS and parasitic netlists) on tap_1 and
# fill_1, each in its own copy of the tree under build/tests/.
source [file join [Troot] tests cases drc_copy.tcl]

proc ext_tree {name {cells {tap_1 fill_1}}} { return [laid_tree $name $cells] }

test extract_tap_1_fill_1_pass {
    set d [ext_tree ext_base]
    foreach c {tap_1 fill_1} {
        set out [copy_pass $d extract.tcl $c]
        set files [list $c.lvs.spice]
        foreach k [T corners] { lappend files $c.pex_$k.spice }
        foreach f $files {
            set t [slurp [file join $d build $c $f]]
            assert {[regexp -line "^\\.subckt $c [cell_get $c ports]$" $t]} "$f:\n$t"
        }
        # the parasitic netlists carry C; the LVS one none
        foreach k [T corners] {
            assert {[regexp -line {^C\d+ } [slurp [file join $d build $c $c.pex_$k.spice]]]} $k
        }
        assert {![regexp -line {^C\d+ } [slurp [file join $d build $c $c.lvs.spice]]]}
    }
    # the tap's nets are its ports: no device and no resistor
    set t [slurp [file join $d build tap_1 tap_1.lvs.spice]]
    assert {![regexp -line {^[XRxr]} $t]} $t
}

# the corners' styles differ: the ss (hrhc) C differs from the tt one
test extract_corner_styles_differ {
    set d [ext_tree ext_styles {fill_1}]
    set out [copy_pass $d extract.tcl fill_1]
    set sums {}
    foreach k [T corners] {
        regexp "fill_1.pex_$k.spice \[^\n\]*sum (\[\\d.e+-\]+) fF" $out -> s
        lappend sums $s
    }
    assert {[llength [lsort -unique $sums]] == [llength [T corners]]} "$sums\n$out"
}

test extract_missing_mag_fails {
    set d [ext_tree ext_nomag {fill_1}]
    file delete [file join $d build fill_1 fill_1.mag]
    copy_fail $d extract.tcl fill_1
}
test extract_garbled_mag_fails {
    set d [ext_tree ext_garbled {fill_1}]
    set m [file join $d build fill_1 fill_1.mag]
    set t [slurp $m]
    spit $m [string range $t 0 [expr {[string length $t] / 2}]]
    copy_fail $d extract.tcl fill_1
}
test extract_magic_crash_fails {
    set d [ext_tree ext_crash {fill_1}]
    apply_patch $d drc_extract_crash.patch
    copy_fail $d extract.tcl fill_1
}
test extract_unknown_corner_fails {
    set d [ext_tree ext_corner {fill_1}]
    copy_fail $d extract.tcl fill_1 nocorner
}
# ports in another order than the template row's fail
test extract_port_order_fails {
    set d [ext_tree ext_order {fill_1}]
    copy_edit [file join $d tech template.tcl] "cell fill_1  \{kind fill ports \{VPWR VGND VPB VNB\}" \
        "cell fill_1  \{kind fill ports \{VGND VPWR VPB VNB\}"
    set out [copy_fail $d extract.tcl fill_1]
    assert {[string match "*ports are not the template's*" $out]} $out
}

# the flop: devices, R and C in each corner's netlist
test extract_pterf_1 {
    set d [tree_copy ext_pterf]
    copy_pass $d netlist.tcl pterf_1
    copy_pass $d layout.tcl pterf_1
    set out [copy_pass $d extract.tcl pterf_1]
    foreach k [T corners] {
        assert {[regexp "pterf_1.pex_$k.spice \[^\n\]* (\\d+) devices, (\\d+) R \\((\\d+) of 0 ohm" $out -> n r r0] && $n > 0 && $r > $r0} $out
    }
}
# without extresist's resistors the flop's parasitic netlists have no R: fail
test extract_pterf_1_no_r_fails {
    set d [tree_copy ext_pterf_nor]
    apply_patch $d drc_extract_no_r.patch
    copy_pass $d netlist.tcl pterf_1
    copy_pass $d layout.tcl pterf_1
    set out [copy_fail $d extract.tcl pterf_1]
    assert {[string match "*has no R*" $out]} $out
}
