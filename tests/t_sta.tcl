# The block's SDC and the OpenSTA gate (flow/sta.tcl), on a copy of the tree
# under build/tests (tests/cases/block_tree.tcl) where the block is built first.
source [file join [Troot] tests cases block_tree.tcl]
source [file join [Troot] tests cases block_spec_values.tcl]
set ::B [T block name]
set ::base [file join [Troot] build tests sta_base]

# same A B: tests/harness.tcl

# the template's block section against the values written in tests/cases
test sta_template_values {
    set bad {}
    foreach {key want} $::block_template {
        set have [T {*}$key]
        if {[llength $want] > 1} {
            if {$have ne $want} { lappend bad "$key: $have != $want" }
        } elseif {![same $have $want]} { lappend bad "$key: $have != $want" }
    }
    # the chains entry by entry, key by key
    set have [T block chains]
    if {[llength $have] != [llength $::block_chains]} {
        lappend bad "block chains: [llength $have] entries, tests/cases holds [llength $::block_chains]"
    } else {
        foreach h $have w $::block_chains {
            if {[lsort [dict keys $h]] ne [lsort [dict keys $w]]} { lappend bad "chain keys {[dict keys $h]} != {[dict keys $w]}" }
            dict for {k v} $w {
                if {![dict exists $h $k] || [list {*}[dict get $h $k]] ne [list {*}$v]} {
                    lappend bad "chain [dict get $w clock] $k: [expr {[dict exists $h $k] ? [dict get $h $k] : {none}}] != $v"
                }
            }
        }
    }
    # each clock's cells' clocking and its transition
    set pi [expr {acos(-1)}]
    set f [expr {(acos(-0.6) - acos(0.6))/(2*$pi)}]
    assert {abs($f - [T pclk sine_slew_per_period]) < 1e-4} "sine 20-80 % = $f of the period"
    foreach ch [T block chains] {
        set clk [dict get $ch clock]
        if {![dict exists $::block_clocking $clk]} { lappend bad "clock $clk: nothing in tests/cases"; continue }
        set w [dict get $::block_clocking $clk]
        foreach {inst c} [dict get $ch flops] {
            if {[cell_get $c clocking] ne [dict get $w clocking]} { lappend bad "$inst ($c): clocking [cell_get $c clocking] != [dict get $w clocking]" }
        }
        switch -- [dict get $w clocking] {
            sine   { set tr [expr {[T pclk sine_slew_per_period]*[T block period]}] }
            square {
                set tr [tcl::mathfunc::min {*}[T square slews]]
                if {$tr > [T limit dffpg_ramp_max]} { lappend bad "$clk: least square slew $tr past dffpg_ramp_max" }
            }
        }
        if {abs($tr - [dict get $w transition]) > 1e-4*[dict get $w transition]} {
            lappend bad "$clk: transition $tr != [dict get $w transition]"
        }
    }
    assert {![llength $bad]} [join $bad {; }]
}

test sta_base_block {
    set d [block_tree sta_base]
    bpass $d block
}

# the SDC the flow wrote, command by command, against the values written in tests/cases
test sta_sdc_values {
    set s [slurp [file join [bblock $::base] $::B.sdc]]
    set cmds {}
    foreach l [split $s \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        lappend cmds $l
    }
    # {shape number}: %P stands for the number
    set want [list [list "set_units [dict get $::block_sdc units]" {}]]
    dict for {clk v} [dict get $::block_sdc clocks] {
        lassign [dict get $v input_delay] din ind
        lassign [dict get $v output_delay] qout outd
        lassign [dict get $v input_transition] tin tr
        lassign [dict get $v load] lout ld
        lappend want [list "create_clock -name $clk -period %P \[get_ports $clk\]" [dict get $v period]] \
            [list "set_clock_transition %P \[get_clocks $clk\]" [dict get $v transition]] \
            [list "set_input_delay %P -clock $clk \[get_ports $din\]" $ind] \
            [list "set_output_delay %P -clock $clk \[get_ports $qout\]" $outd] \
            [list "set_input_transition %P \[get_ports $tin\]" $tr] \
            [list "set_load %P \[get_ports $lout\]" $ld]
    }
    lappend want [list "set_timing_derate -early %P" [dict get $::block_sdc derate_early]] \
        [list "set_timing_derate -late %P" [dict get $::block_sdc derate_late]]
    assert {[llength $cmds] == [llength $want]} "SDC has [llength $cmds] commands, tests/cases gives [llength $want]: $cmds"
    foreach w $want cmd $cmds {
        lassign $w shape num
        if {[string first %P $shape] < 0} {
            assert {$cmd eq $shape} "'$cmd' != '$shape'"
            continue
        }
        set re "^[string map {%P (\\S+)} [regsub -all {[][$^.*+?(){}\\|]} $shape {\\&}]]$"
        assert {[regexp $re $cmd -> got]} "'$cmd' is not '$shape'"
        assert {[string is double -strict $got] && abs($got - $num) <= 1e-6*abs($num)} "'$cmd': $got != $num"
    }
}

# the chains' endpoints: each flop's data pin and each chain's out port
proc sta_endpoints {} {
    set ends {}
    foreach ch [T block chains] {
        lappend ends [dict get $ch out]
        foreach {inst c} [dict get $ch flops] { lappend ends $inst/[cell_get $c data] }
    }
    return $ends
}
test sta_passes {
    set out [bpass $::base sta]
    set n [llength [sta_endpoints]]
    foreach ch [T block chains] {
        assert {[regexp "clock: [dict get $ch clock] period " $out]} "clock [dict get $ch clock]: $out"
    }
    foreach c [T corners] {
        foreach k {setup hold} {
            assert {[regexp "$c $k: worst slack \\S+ ns over $n endpoints" $out]} "$c $k: $out"
            foreach e [sta_endpoints] {
                assert {[string first "\n  $c $k $e: slack " $out] >= 0} "$c $k $e: $out"
            }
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
    bdamage $d block_sdc_damage.tcl slew 10000 0
    set out [bfail $d sta]
    assert {[string match "*drv: D_in*VIOLATED*" $out] || [string match "*drv: ff0/D*VIOLATED*" $out]} $out
}

# chain K's data-in transition one hundredth of a time unit past, then
# inside, the least max_transition of the data pin of its first flop's cell
# over the corners' Liberty files; returns {limit first-flop-pin}
proc d_max_transition {d k} {
    lassign [dict get [lindex [T block chains] $k] flops] inst c
    set pin [cell_get $c data]
    set least ""
    foreach kk [T corners] {
        set t [slurp [file join $d build lib [Tcorner $kk lib].lib]]
        # (\x7b and \x7d: the Liberty's braces)
        if {![regexp "cell \\(\"?$c\"?\\) \\x7b(.*)" $t -> rest]} { error "no cell $c in the $kk Liberty" }
        if {![regexp "pin \\(\"?$pin\"?\\) \\x7b\[^\\x7d\]*?max_transition : (\\S+) ;" $rest -> v]} {
            error "no max_transition on $c/$pin in the $kk Liberty"
        }
        if {$least eq "" || $v < $least} { set least $v }
    }
    return [list $least $inst/$pin]
}
# Q slacks of chain K's out port read from the base run: {corner kind} -> slack (ns)
proc qout_slacks {k} {
    set q [dict get [lindex [T block chains] $k] out]
    lassign [brun $::base sta] rc out
    set s {}
    foreach {all c kind v} [regexp -all -inline -line "^\\s*(\\S+) (setup|hold) $q: slack (\\S+) ns$" $out] {
        dict set s $c $kind $v
    }
    if {[dict size $s] != [llength [T corners]]} { error "$q slacks not read: $out" }
    return $s
}
# move chain K's out port's output delay so its least slack of KIND becomes
# -DELTA (just past the limit) or +DELTA (just inside); the other corner
# keeps its margin when the corners' slacks differ
proc slack_case {name kind delta k} {
    set s [qout_slacks $k]
    set least ""
    foreach c [T corners] {
        set v [dict get $s $c $kind]
        if {$least eq "" || $v < $least} { set least $v; set lc $c }
    }
    set od [expr {[T block output_delay_frac]*[T block period]*1e9}]
    set d [block_copy $::base $name]
    if {$kind eq "setup"} {
        bdamage $d block_sdc_damage.tcl setup_out [format %.4f [expr {$od + $least + $delta}]] $k
    } else {
        bdamage $d block_sdc_damage.tcl hold_out [format %.4f [expr {$od - $least - $delta}]] $k
    }
    return [list $d $lc]
}
# each chain: its data-in transition and its out port's slacks just past and
# just inside
for {set k 0} {$k < [llength [T block chains]]} {incr k} {
    set clk [dict get [lindex [T block chains] $k] clock]
    set q [dict get [lindex [T block chains] $k] out]
    test sta_max_slew_just_past_${clk}_fails [string map [list %K $k] {
        set d [block_copy $::base sta_slew_past_%K]
        lassign [d_max_transition $d %K] lim pin
        bdamage $d block_sdc_damage.tcl slew [expr {$lim + 0.01}] %K
        set out [bfail $d sta]
        assert {[string match "*drv: $pin*VIOLATED*" $out]} $out
    }]
    test sta_max_slew_just_inside_${clk} [string map [list %K $k] {
        set d [block_copy $::base sta_slew_inside_%K]
        lassign [d_max_transition $d %K] lim pin
        bdamage $d block_sdc_damage.tcl slew [expr {$lim - 0.01}] %K
        lassign [brun $d sta] rc out
        assert {[regexp {ran: yes} $out]} $out
        assert {![string match "*drv: $pin*" $out]} $out
    }]
    foreach kind {setup hold} {
        test sta_${kind}_${clk}_just_past_fails [string map [list %K $kind %C $k %Q $q] {
            lassign [slack_case sta_%K_past_%C %K 0.01 %C] d lc
            set out [bfail $d sta]
            assert {[regexp "$lc %K %Q: slack -0\\.0\\d+ ns \\(negative\\)" $out]} $out
        }]
        test sta_${kind}_${clk}_just_inside_passes [string map [list %K $kind %C $k %Q $q] {
            lassign [slack_case sta_%K_inside_%C %K -0.01 %C] d lc
            set out [bpass $d sta]
            assert {[regexp "$lc %K %Q: slack 0\\.0\\d+ ns" $out]} $out
        }]
    }
}

test sta_garbled_liberty_fails {
    set d [block_copy $::base sta_garbled_lib]
    set lib [file join $d build lib [Tcorner [lindex [T corners] 0] lib].lib]
    set t [slurp $lib]
    spit $lib [string range $t 0 [expr {[string length $t]/2}]]
    bfail $d sta
}

# one chain's clock missing from the SDC (its create_clock line taken out):
# the gate must name the clock
test sta_clock_missing_fails {
    foreach ch [T block chains] {
        set clk [dict get $ch clock]
        set d [block_copy $::base sta_no_clock_$clk]
        bdamage $d block_sdc_damage.tcl drop_clock $clk
        set out [bfail $d sta]
        assert {[string match "*clock: $clk reported 0 times*" $out]} $out
    }
}
