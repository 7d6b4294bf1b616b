# The routed block (flow/block.tcl) and the cell gates on its merged layout.
# Every case runs on a copy of the tree under build/tests (tests/cases/block_tree.tcl);
# the first case builds the block there and the later ones copy that build.
source [file join [Troot] tests cases block_tree.tcl]
set ::B [T block name]
set ::base [file join [Troot] build tests block_base]

test block_flow_passes {
    set d [block_tree block_base]
    set t0 [clock milliseconds]
    set out [bpass $d block]
    set secs [expr {([clock milliseconds]-$t0)/1000.0}]
    puts "  block flow: $secs s"
    foreach f [list $::B.v $::B.sdc $::B.def $::B.routed.v $::B.gds $::B.mag $::B.spice $::B.lvs.spice] {
        assert {[file size [file join [bblock $d] $f]] > 0} "$f missing or empty"
    }
    # the routers' reports list violations only: empty when there are none
    foreach f {drt.rpt check_drc.rpt} { assert {[file exists [file join [bblock $d] $f]]} "$f missing" }
    assert {[regexp {detailed router: 0 violations in drt.rpt, last iteration reports 0 } $out]} $out
    assert {[regexp {re-check of the routed DEF: 0 violations} $out]} $out
}

# the Tcl-written netlist: every cell of the table, each chain in order, one
# forked clock net per chain
test block_netlist_chain {
    set v [slurp [file join [bblock $::base] $::B.v]]
    foreach c [cells] { assert {[regexp "\n  $c \\S+ \\(" $v]} "cell $c not instanced" }
    foreach ch [T block chains] {
        set clk [dict get $ch clock]
        set net [dict get $ch data]
        set flops [dict get $ch flops]
        foreach {inst c} $flops {
            assert {[regexp "\n  $c $inst \\((\[^;\]*)\\);" $v -> conns]} "$inst ($c) missing"
            assert {[regexp "\\.[cell_get $c data]\\((\\w+)\\)" $conns -> din]} "$inst data: $conns"
            assert {[regexp "\\.[cell_get $c out]\\((\\w+)\\)" $conns -> dout]} "$inst out: $conns"
            assert {$din eq $net} "$inst data on $din, the chain's previous net is $net"
            assert {[string match "*.[cell_get $c clock]($clk)*" $conns]} "$inst clock: $conns"
            set net $dout
        }
        assert {$net eq [dict get $ch out]} "the chain's last flop drives $net, not [dict get $ch out]"
        # the clock net reaches only the chain's flops' clock pins (no buffer)
        assert {[regexp -all "\\($clk\\)" $v] == [llength $flops]/2} "clock net $clk fan-out"
        assert {[regexp "\n  input $clk;" $v]} "clock port $clk"
    }
    # the routed netlist keeps every cell
    set r [slurp [file join [bblock $::base] $::B.routed.v]]
    foreach c [cells] { assert {[regexp "\n\\s*$c \\S+ \\(" $r]} "cell $c not in the routed netlist" }
}

test block_route_clean {
    assert {[file exists [file join [bblock $::base] drt.rpt]]}
    assert {[regexp -all -line {^\s*violation type:} [slurp [file join [bblock $::base] drt.rpt]]] == 0}
    assert {[regexp -all -line {^\s*violation type:} [slurp [file join [bblock $::base] check_drc.rpt]]] == 0}
}

# a short planted in the routed DEF: the re-check must see it
test block_def_short_fails {
    set d [block_copy $::base block_def_short]
    bdamage $d block_def_short.tcl
    set out [bfail $d block $::B check]
    assert {[regexp {re-check of the routed DEF: ([1-9]\d*) violations} $out]} $out
}

test block_drt_report_missing_fails {
    set d [block_copy $::base block_drt_missing]
    file delete [file join [bblock $d] drt.rpt]
    set out [bfail $d block $::B check]
    assert {[string match "*drt.rpt is missing*" $out]} $out
}

# one violation, just past the specification's limit of zero
test block_drt_one_violation_fails {
    set d [block_copy $::base block_drt_one]
    bdamage $d block_drt_one.tcl
    set out [bfail $d block $::B check]
    assert {[regexp {detailed router: 1 violations} $out]} $out
}

test block_pnr_log_garbled_fails {
    set d [block_copy $::base block_pnr_log]
    set log [file join [bblock $d] pnr.log]
    spit $log [regsub -all {Number of violations} [slurp $log] {Number of vio}]
    bfail $d block $::B check
}

test block_check_inside_passes {
    set d [block_copy $::base block_check_again]
    bpass $d block $::B check
}

# a tap one site off: one tap distance is the pitch plus one site
test block_tap_pitch_just_past_fails {
    set d [block_copy $::base block_tap_shift]
    bdamage $d block_tap_shift.tcl
    set out [bfail $d block $::B check]
    set lim [format %.4f [expr {[T tap pitch] + [T site width]}]]
    assert {[string match "*largest tap pitch $lim*" $out]} $out
}

# each cell's LEF missing in turn
foreach c [cells] {
    test block_missing_lef_${c}_fails [string map [list %C $c] {
        set d [block_copy $::base block_no_lef_%C]
        foreach cc [cells] { assert {[file exists [file join $d build $cc $cc.lef]]} "the base copy has no $cc.lef" }
        file delete [file join $d build %C %C.lef]
        set out [bfail $d block]
        assert {[string match "*%C.lef*" $out]} $out
    }]
}

# the chains' data: each malformed entry fails with its reason, before OpenROAD
foreach {op msg} {
    mixed      {*on the square clock*}
    port_twice {*port * is named twice*}
    inst_twice {*instance * is named twice*}
    not_flop   {*is not a flop of the cell table*}
    odd        {*are not instance-cell pairs*}
    none       {*names no chain*}
    drop       {*of the table is not instanced*}
} {
    test block_chains_${op}_fails [string map [list %O $op %M $msg] {
        set d [block_copy $::base block_chains_%O]
        bdamage $d block_chains.tcl %O
        set out [bfail $d block]
        assert {[string match {%M} $out]} $out
        assert {![string match "*pnr: OpenROAD ran*" $out]} $out
    }]
}
# a new chain is row data: a third chain added to a copy's template is
# placed, routed, merged and passes LVS with no flow edit
test block_third_chain_passes {
    set d [block_copy $::base block_chains_third]
    bdamage $d block_chains.tcl third
    set out [bpass $d block]
    assert {[string match "*plan: [expr {[llength [T block chains]] + 1}] chains*PCLK2 sine: pterf_1)*" $out]} $out
    set v [slurp [file join [bblock $d] $::B.v]]
    assert {[regexp {\n  pterf_1 fx0 \(\.D\(D_x\), \.PCLK\(PCLK2\), \.Q\(Q_x\)\);} $v]} $v
    assert {[string match "*create_clock -name PCLK2 *" [slurp [file join [bblock $d] $::B.sdc]]]}
    bpass $d lvs $::B
}

test block_wrong_name_fails {
    set out [bfail $::base block nokit]
    assert {[string match "*no block 'nokit'*" $out]} $out
}

test block_unknown_stage_fails {
    bfail $::base block $::B nokit
}

# the cell gates accept the block and pass on its merged layout
test block_drc {
    set d [block_copy $::base block_drc]
    bpass $d drc $::B
}
test block_kdrc {
    set d [block_copy $::base block_kdrc]
    bpass $d kdrc $::B
}
test block_lvs {
    set d [block_copy $::base block_lvs]
    bpass $d lvs $::B
}
