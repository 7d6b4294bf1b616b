# The block's SDC and the OpenSTA gate (flow/sta.tcl), on a copy of the tree
# under build/tests (tests/cases/block_tree.tcl) where the block is built first.
source [file join [Troot] tests cases block_tree.tcl]
source [file join [Troot] tests cases block_spec_values.tcl]
set ::B [T block name]
set ::base [file join [Troot] build tests sta_base]

# same A B: tests/harness.tcl

# the template's block section against the values typed in tests/cases
test sta_template_values {
    set bad {}
    foreach {key want} $::block_template {
        set have [T {*}$key]
        if {[llength $want] > 1} {
            if {$have ne $want} { lappend bad "$key: $have != $want" }
        } elseif {![same $have $want]} { lappend bad "$key: $have != $want" }
    }
    assert {![llength $bad]} [join $bad {; }]
    # a full-swing sine's 20-80 % transition, as a fraction of its period
    set pi [expr {acos(-1)}]
    set f [expr {(acos(-0.6) - acos(0.6))/(2*$pi)}]
    assert {abs($f - [T pclk sine_slew_per_period]) < 1e-4} "sine 20-80 % = $f of the period"
}

test sta_base_block {
    set d [block_tree sta_base]
    bpass $d block
}

# the SDC the flow wrote, command by command, against the typed values
test sta_sdc_values {
    set s [slurp [file join [bblock $::base] $::B.sdc]]
    set cmds {}
    foreach l [split $s \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        lappend cmds $l
    }
    set want [dict create \
        units            "set_units [dict get $::block_sdc units]" \
        clock            "create_clock -name [lindex [dict get $::block_sdc clock] 0] -period %P \[get_ports [lindex [dict get $::block_sdc clock] 0]\]" \
        clock_transition "set_clock_transition %P \[get_clocks PCLK\]" \
        input_delay      "set_input_delay %P -clock PCLK \[get_ports [lindex [dict get $::block_sdc input_delay] 0]\]" \
        output_delay     "set_output_delay %P -clock PCLK \[get_ports [lindex [dict get $::block_sdc output_delay] 0]\]" \
        input_transition "set_input_transition %P \[get_ports [lindex [dict get $::block_sdc input_transition] 0]\]" \
        load             "set_load %P \[get_ports [lindex [dict get $::block_sdc load] 0]\]" \
        derate_early     "set_timing_derate -early %P" \
        derate_late      "set_timing_derate -late %P"]
    assert {[llength $cmds] == [dict size $want]} "SDC has [llength $cmds] commands: $cmds"
    foreach {key shape} $want cmd $cmds {
        set v [dict get $::block_sdc $key]
        set num [lindex $v end]
        if {[string first %P $shape] < 0} {
            assert {$cmd eq $shape} "$key: '$cmd' != '$shape'"
            continue
        }
        set re "^[string map {%P (\\S+)} [regsub -all {[][$^.*+?(){}\\|]} $shape {\\&}]]$"
        assert {[regexp $re $cmd -> got]} "$key: '$cmd' is not '$shape'"
        assert {[string is double -strict $got] && abs($got - $num) <= 1e-6*abs($num)} "$key: $got != $num"
    }
}

test sta_passes {
    set out [bpass $::base sta]
    foreach c [T corners] {
        foreach k {setup hold} {
            assert {[regexp "$c $k: worst slack \\S+ ns over [expr {[llength [T block chain]]+1}] endpoints" $out]} "$c $k: $out"
        }
    }
}

test sta_wrong_name_fails {
    set out [bfail $::base sta nokit]
    assert {[string match "*no block 'nokit'*" $out]} $out
}

test sta_garbled_sdc_fails {
    set d [block_copy $::base sta_garbled]
    bdamage $d block_sdc_damage.tcl garble
    bfail $d sta
}

test sta_missing_sdc_fails {
    set d [block_copy $::base sta_no_sdc]
    file delete [file join [bblock $d] $::B.sdc]
    bfail $d sta
}

test sta_unexplained_warning_fails {
    set d [block_copy $::base sta_warning]
    bdamage $d block_sdc_damage.tcl warning
    set out [bfail $d sta]
    assert {[string match "*unexplained:*nokit_port*" $out]} $out
}

# one corner's Liberty missing, the other present: each in turn
foreach k [T corners] {
    test sta_missing_liberty_${k}_fails [string map [list %K $k] {
        set d [block_copy $::base sta_no_lib_%K]
        file delete [file join $d build lib [Tcorner %K lib].lib]
        set out [bfail $d sta]
        assert {[string match "*[Tcorner %K lib].lib*" $out]} $out
    }]
    test sta_missing_spef_${k}_fails [string map [list %K $k] {
        set d [block_copy $::base sta_no_spef_%K]
        file delete [file join [bblock $d] ${::B}_%K.spef]
        bfail $d sta
    }]
}

# a D_in transition far past any Liberty limit: the max-slew check must fail
test sta_max_slew_fails {
    set d [block_copy $::base sta_slew]
    bdamage $d block_sdc_damage.tcl slew 10000
    set out [bfail $d sta]
    assert {[string match "*drv: D_in*VIOLATED*" $out] || [string match "*drv: ff0/D*VIOLATED*" $out]} $out
}

# D_in's transition one hundredth of a time unit past, then inside, the
# least max_transition of the chain's data pin over the corners' Liberty files
proc d_max_transition {d} {
    set c [lindex [T block chain] 0]
    set pin [cell_get $c data]
    set least ""
    foreach k [T corners] {
        set t [slurp [file join $d build lib [Tcorner $k lib].lib]]
        # (\x7b and \x7d: the Liberty's braces)
        if {![regexp "cell \\(\"?$c\"?\\) \\x7b(.*)" $t -> rest]} { error "no cell $c in the $k Liberty" }
        if {![regexp "pin \\(\"?$pin\"?\\) \\x7b\[^\\x7d\]*?max_transition : (\\S+) ;" $rest -> v]} {
            error "no max_transition on $c/$pin in the $k Liberty"
        }
        if {$least eq "" || $v < $least} { set least $v }
    }
    return $least
}
test sta_max_slew_just_past_fails {
    set d [block_copy $::base sta_slew_past]
    set lim [d_max_transition $d]
    bdamage $d block_sdc_damage.tcl slew [expr {$lim + 0.01}]
    set out [bfail $d sta]
    assert {[string match "*drv: ff0/D*VIOLATED*" $out]} $out
}
test sta_max_slew_just_inside {
    set d [block_copy $::base sta_slew_inside]
    set lim [d_max_transition $d]
    bdamage $d block_sdc_damage.tcl slew [expr {$lim - 0.01}]
    lassign [brun $d sta] rc out
    assert {[regexp {ran: yes} $out]} $out
    assert {![string match "*drv: ff0/D*" $out]} $out
}

test sta_garbled_liberty_fails {
    set d [block_copy $::base sta_garbled_lib]
    set lib [file join $d build lib [Tcorner [lindex [T corners] 0] lib].lib]
    set t [slurp $lib]
    spit $lib [string range $t 0 [expr {[string length $t]/2}]]
    bfail $d sta
}

# Q_out slack read from the base run: {corner kind} -> slack (ns)
proc qout_slacks {} {
    lassign [brun $::base sta] rc out
    set s {}
    foreach {all c k v} [regexp -all -inline -line {^\s*(\S+) (setup|hold) Q_out: slack (\S+) ns$} $out] {
        dict set s $c $k $v
    }
    if {[dict size $s] != [llength [T corners]]} { error "Q_out slacks not read: $out" }
    return $s
}
# move Q_out's output delay so the least Q_out slack of KIND becomes -DELTA
# (just past the limit) or +DELTA (just inside); the other corner keeps its
# margin when the corners' slacks differ
proc slack_case {name kind delta} {
    set s [qout_slacks]
    set least ""
    foreach c [T corners] {
        set v [dict get $s $c $kind]
        if {$least eq "" || $v < $least} { set least $v; set lc $c }
    }
    set od [expr {[T block output_delay_frac]*[T block period]*1e9}]
    set d [block_copy $::base $name]
    if {$kind eq "setup"} {
        bdamage $d block_sdc_damage.tcl setup_out [format %.4f [expr {$od + $least + $delta}]]
    } else {
        bdamage $d block_sdc_damage.tcl hold_out [format %.4f [expr {$od - $least - $delta}]]
    }
    return [list $d $lc]
}
foreach kind {setup hold} {
    test sta_${kind}_just_past_fails [string map [list %K $kind] {
        lassign [slack_case sta_%K_past %K 0.01] d lc
        set out [bfail $d sta]
        assert {[regexp "$lc %K Q_out: slack -0\\.0\\d+ ns \\(negative\\)" $out]} $out
    }]
    test sta_${kind}_just_inside_passes [string map [list %K $kind] {
        lassign [slack_case sta_%K_inside %K -0.01] d lc
        set out [bpass $d sta]
        assert {[regexp "$lc %K Q_out: slack 0\\.0\\d+ ns" $out]} $out
    }]
}
