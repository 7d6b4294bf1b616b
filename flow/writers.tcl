#!/usr/bin/env tclsh
# The project's own writers of the cell views, and the gates that compare
# them.  Usage:
#   tclsh flow/writers.tcl liberty CORNER      build/lib/<lib>.lib, all cells
#   tclsh flow/writers.tcl verilog CELL        build/CELL/CELL.v
#   tclsh flow/writers.tcl datasheet CELL      build/CELL/datasheet.md
#   tclsh flow/writers.tcl check-lib ?CORNER..?     committed lib/ vs build/lib
#   tclsh flow/writers.tcl check-verilog ?CELL..?   specify delays vs Liberty
#   tclsh flow/writers.tcl check-lef ?CELL..?       committed LEF vs build LEF
#   tclsh flow/writers.tcl check-datasheet ?CELL..? committed datasheet.md vs build, figure by figure
#   tclsh flow/writers.tcl check-arc CELL CORNER    re-simulated points vs lib/, every entry type
#   tclsh flow/writers.tcl check-energy CELL CORNER energy figures and power entries vs the re-simulation
#   tclsh flow/writers.tcl check-sta ?FILE..?       OpenSTA reads the Liberty
# Inputs: build/CELL/char_CORNER.dict (flow/char.tcl), build/CELL/CELL.lef
# (flow/layout.tcl), build/CELL/CELL.spice (flow/netlist.tcl),
# build/CELL/sim_CORNER.rpt (flow/sim.tcl), build/CELL/resim_CORNER.dict
# (the re-simulation of flow/char.tcl).
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $here liberty.tcl]
source [file join $here spice.tcl]
source [file join $here figures.tcl]

# --- names and paths -----------------------------------------------------
proc libname {corner} { return [Tcorner $corner lib] }
proc build_lib {corner} { return [file join [Troot] build lib [libname $corner].lib] }
proc committed_lib {corner} { return [file join [Troot] lib [libname $corner].lib] }
proc char_path {cell corner} { return [file join [Troot] build $cell char_$corner.dict] }
proc supply_nets {} { return [T supply nets] }
proc signal_ports {cell} {
    return [lmap p [cell_get $cell ports] { if {$p in [supply_nets]} continue; set p }]
}
proc kind {cell} { return [cell_get $cell kind] }
# the supply ports of a cell, in its row's order
proc cell_supplies {cell} {
    return [lmap p [cell_get $cell ports] { if {$p ni [supply_nets]} continue; set p }]
}
# Liberty units as scale factors (s per unit, F per unit)
proc unit_scale {u} {
    set u [string tolower $u]
    if {![regexp {^1(ps|ns|us|ff|pf)$} $u -> k]} { error "unit '$u' not known" }
    return [dict get {ps 1e-12 ns 1e-9 us 1e-6 ff 1e-15 pf 1e-12} $k]
}
proc tscale {} { return [unit_scale [T liberty time_unit]] }
proc cscale {} { return [unit_scale [T liberty cap_unit]] }
# the clock transition of the stated point (s): a sine clock's at the
# nominal frequency, a square clock's the least of its index (sp_clk_slew)
proc nominal_slew {cell} { return [sp_clk_slew $cell [T pclk f_nominal]] }
# the stated point's clock in words
proc nominal_clock_words {cell} {
    if {[sp_clocking $cell] eq "sine"} { return "a sine at [format %g [expr {[T pclk f_nominal]/1e6}]] MHz, transition [T pclk sine_slew_per_period] T" }
    return "a square clock's sharp edge, the least transition of the index"
}

# the text between the first match of START and the next match of END after
# it ("" when either is absent)
proc between {text start end} {
    if {![regexp -indices $start $text m]} { return "" }
    set from [expr {[lindex $m 1] + 1}]
    if {![regexp -indices -start $from $end $text e]} { return "" }
    return [string range $text $from [expr {[lindex $e 0] - 1}]]
}

# --- inputs ----------------------------------------------------------------
# area (um^2) and size of a cell from its LEF: MACRO CELL ... SIZE w BY h ;
proc lef_size {path cell} {
    set t [slurp $path]
    set body [between $t "\\nMACRO\\s+$cell\\s*\\n" "\\nEND\\s+$cell\\s*\\n"]
    if {$body eq ""} { error "$path: no MACRO $cell ... END $cell" }
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> w h]
        || ![string is double -strict $w] || ![string is double -strict $h] || $w <= 0 || $h <= 0} {
        error "$path: no SIZE w BY h in MACRO $cell"
    }
    return [list $w $h]
}

# read and validate one char dict (E1's format, units s F V)
proc char_read {cell corner} {
    set p [char_path $cell $corner]
    set d [slurp $p]
    if {[catch {dict size $d}]} { error "$p: not a Tcl dict" }
    foreach k {cell corner vdd temp rc index_slew index_load index_dslew pins arcs setup hold} {
        if {![dict exists $d $k]} { error "$p: no key '$k'" }
    }
    if {[dict get $d cell] ne $cell || [dict get $d corner] ne $corner} {
        error "$p: made for [dict get $d cell] [dict get $d corner], not $cell $corner"
    }
    foreach k {vdd temp rc} {
        if {[dict get $d $k] != [Tcorner $corner $k] && [dict get $d $k] ne [Tcorner $corner $k]} {
            error "$p: $k [dict get $d $k] differs from the template's [Tcorner $corner $k] (stale?)"
        }
    }
    foreach k {index_slew index_load index_dslew} {
        lib::check_index "$p $k" [dict get $d $k]
        if {[lib::least [dict get $d $k]] <= 0} { error "$p: $k has a value <= 0" }
    }
    set ns [llength [dict get $d index_slew]]
    set nl [llength [dict get $d index_load]]
    set nd [llength [dict get $d index_dslew]]
    set clk [cell_get $cell clock]; set dat [cell_get $cell data]; set out [cell_get $cell out]
    foreach pin [list $dat $clk] {
        if {![dict exists $d pins $pin cap]} { error "$p: no pins $pin cap" }
        set c [dict get $d pins $pin cap]
        if {![string is double -strict $c] || $c <= 0} { error "$p: pin $pin cap '$c' is not a positive number" }
    }
    set key [list $clk $out [cell_get $cell edge]_edge]
    if {![dict exists [dict get $d arcs] $key]} { error "$p: no arc {$key}" }
    foreach t {cell_rise cell_fall rise_transition fall_transition} {
        if {![dict exists [dict get $d arcs] $key $t]} { error "$p: arc {$key} has no $t" }
        check_rows "$p $t" [dict get $d arcs $key $t] $ns $nl 1
    }
    foreach k {setup hold} {
        foreach e {rise fall} {
            if {![dict exists $d $k $e]} { error "$p: no $k $e" }
            check_rows "$p $k $e" [dict get $d $k $e] $ns $nd 0
        }
    }
    return $d
}
proc check_rows {what rows nr nc positive} {
    if {[llength $rows] != $nr} { error "$what: [llength $rows] rows, index has $nr" }
    foreach r $rows {
        if {[llength $r] != $nc} { error "$what: a row of [llength $r], index has $nc" }
        foreach x $r {
            if {![string is double -strict $x] || [string match -nocase *n* $x]} { error "$what: '$x' is not a number" }
            if {$positive && $x <= 0} { error "$what: $x <= 0" }
        }
    }
}
# a dict table -> {i1 i2 values} dict, same form as lib::table returns
proc char_table {d rows which} {
    set i2 [expr {$which eq "load" ? [dict get $d index_load] : [dict get $d index_dslew]}]
    return [dict create i1 [dict get $d index_slew] i2 $i2 values $rows]
}

# --- the figures at the stated point (shared by Verilog, datasheet, checks)
# Point: clock transition = nominal_slew (sine: at T pclk f_nominal; square: the least index transition),
# interpolated linearly along index_1; delays at the least load of index_2;
# setup and hold the greatest over both D edges and every D transition.
# Tables are dicts {i1 i2 values} in one unit system.
proc delay_at_point {tab slew} {
    set col [lib::row_at $tab $slew]
    set j [lsearch -exact [dict get $tab i2] [lib::least [dict get $tab i2]]]
    return [lindex $col $j]
}
proc constraint_at_point {rise fall slew} {
    return [lib::greatest [concat [lib::row_at $rise $slew] [lib::row_at $fall $slew]]]
}

proc mtime_utc {path} { return [clock format [file mtime $path] -format {%Y-%m-%d %H:%M UTC} -gmt 1] }

# --- energy per cycle and leakage (flow/energy.tcl) ---------------------------
proc energy_path {cell corner} { return [file join [Troot] build $cell energy_$corner.dict] }
# the keys of each segment of an energy dict (SI: J per cycle)
proc energy_keys {seg} {
    set k {total pclk pclk_delivered pclk_returned vpwr driver load}
    if {$seg eq "toggle"} { return [concat $k rise fall] }
    return [concat $k rise_half fall_half]
}
# validate the energy and leakage part of a dict written by flow/energy.tcl
# (the main session's or the re-simulation's): every frequency, segment and
# key present and a finite number; WHAT names the file in errors
proc energy_check_dict {e what cell corner} {
    if {[catch {dict size $e}]} { error "$what: not a Tcl dict" }
    foreach k {cell corner freqs energy leakage load} { if {![dict exists $e $k]} { error "$what: no key '$k'" } }
    if {[dict get $e cell] ne $cell || [dict get $e corner] ne $corner} { error "$what: made for [dict get $e cell] [dict get $e corner], not $cell $corner" }
    if {![llength [dict get $e freqs]]} { error "$what: no frequencies" }
    foreach f [dict get $e freqs] {
        foreach seg {idle0 idle1 toggle} {
            foreach k [energy_keys $seg] {
                if {![dict exists $e energy $f $seg $k]} { error "$what: no energy $f $seg $k" }
                set v [dict get $e energy $f $seg $k]
                if {![string is double -strict $v] || [string match -nocase *n* $v]} { error "$what: energy $f $seg $k '$v' is not a number" }
            }
        }
        if {![dict exists $e energy $f follows]} { error "$what: no energy $f follows" }
    }
    foreach lv {trough peak} {
        foreach b {0 1} {
            foreach k {total pclk vpwr} {
                if {![dict exists $e leakage $lv $b $k]} { error "$what: no leakage $lv $b $k" }
                set v [dict get $e leakage $lv $b $k]
                if {![string is double -strict $v] || [string match -nocase *n* $v]} { error "$what: leakage $lv $b $k '$v' is not a number" }
            }
        }
    }
    return $e
}
proc energy_read {cell corner} {
    set p [energy_path $cell $corner]
    set e [energy_check_dict [slurp $p] $p $cell $corner]
    foreach k {vdd leak_worst} { if {![dict exists $e $k]} { error "$p: no key '$k'" } }
    if {[dict get $e vdd] != [Tcorner $corner vdd]} { error "$p: vdd [dict get $e vdd] differs from the template's [Tcorner $corner vdd] (stale?)" }
    if {[dict get $e load] != [T energy load]} { error "$p: load [dict get $e load] differs from the template's [T energy load] (stale?)" }
    return $e
}
# the frequency key of an energy dict at PCLK transition SLEW (a sine's)
proc energy_freq_at {e slew} {
    set f [expr {[T pclk sine_slew_per_period] / $slew}]
    foreach k [dict get $e freqs] { if {abs($k - $f) <= 1e-6 * $f} { return $k } }
    error "no energy figures at [format %g $f] Hz (PCLK transition $slew s); the energy session ran at [dict get $e freqs]"
}
# the energy figures of one clock transition SLEW of the index and the
# period they were measured at: {segments T}.  A sine clock's are those of
# the frequency whose sine has that transition; a square clock's those of
# the crossover run whose ramp is SLEW (at the dict's crossover_f).
proc energy_at {cell e slew} {
    if {[sp_clocking $cell] eq "sine"} {
        set f [energy_freq_at $e $slew]
        return [list [dict get $e energy $f] [expr {1.0 / $f}]]
    }
    foreach k {crossover crossover_f} { if {![dict exists $e $k]} { error "the energy dict has no '$k' (a square-clock flop's power comes from its crossover runs)" } }
    dict for {r en} [dict get $e crossover] {
        if {[string is double -strict $r] && abs($r - $slew) <= 1e-6 * $slew} { return [list $en [expr {1.0 / [dict get $e crossover_f]}]] }
    }
    error "no crossover figures at clock transition $slew s; the crossover runs are at [dict keys [dict get $e crossover]]"
}
# The switching energy a timing tool adds per transition of the clock pin
# (1/2 C V^2 of its Liberty capacitance), which the clock pin's
# internal_power leaves out: a square clock's part of each idle half-period
# is what a CMOS driver spends, C V^2 per cycle on the pin and the flop's own
# part, so that half of C V^2 is taken off each transition (the fall's can
# then be negative).  A sine clock's part is the net energy of an
# energy-recovering source, charge returned counted: nothing is taken off,
# and a tool that adds 1/2 C V^2 on its clock net overstates it.  E: the
# energy dict (cpin, the char dict's clock pin capacitance; vdd).
proc clock_switching {cell e} {
    if {[sp_clocking $cell] eq "sine"} { return 0.0 }
    foreach k {cpin vdd} { if {![dict exists $e $k]} { error "the energy dict of $cell has no '$k'" } }
    return [expr {0.5 * [dict get $e cpin] * [dict get $e vdd] * [dict get $e vdd]}]
}
# The Liberty's power figures of a flop from an energy dict E at the PCLK
# transitions SLEWS (SI: J, W).  Leakage: one state per PCLK level and D
# (Q = D, as the cell holds it); cell_leakage_power their mean, as the kit's
# libraries write it.  PCLK internal_power for each held D: over the rising
# and the falling half-period of an idle cycle, less the mean leakage of
# that D's two states over the half-period and less clock_switching.  Q internal_power related to
# PCLK: a toggling cycle whose Q rises (falls) less the mean idle cycle of
# the two D states and less the load's C V^2 / 2, which a tool counts as
# switching power.  Returns dict leak {WHEN W ...} cell_leak W clk {WHEN
# {rise {J per slew} fall {...}}} q {rise {...} fall {...}}.
proc power_figures {cell e slews} {
    set clk [cell_get $cell clock]; set dat [cell_get $cell data]; set out [cell_get $cell out]
    set vdd [dict get $e vdd]
    set lk [dict get $e leakage]
    set leak {}
    foreach lv {trough peak} cn [list "!$clk" $clk] {
        foreach b {0 1} dn [list "!$dat" $dat] qn [list "!$out" $out] {
            lappend leak "$cn&$dn&$qn" [dict get $lk $lv $b total]
        }
    }
    set ls [dict values $leak]
    set res [dict create leak $leak cell_leak [expr {[en_mean $ls]}]]
    set sw [expr {0.5 * [dict get $e load] * $vdd * $vdd}]
    set csw [clock_switching $cell $e]
    foreach s $slews {
        lassign [energy_at $cell $e $s] en T
        foreach b {0 1} w [list "!$dat&!$out" "$dat&$out"] {
            set l [expr {0.5 * ([dict get $lk trough $b total] + [dict get $lk peak $b total])}]
            dict lappend res clk_$b [list [expr {[dict get $en idle$b rise_half] - $l * $T / 2 - $csw}] [expr {[dict get $en idle$b fall_half] - $l * $T / 2 - $csw}]]
            dict set res when_$b $w
        }
        set base [expr {0.5 * ([dict get $en idle0 total] + [dict get $en idle1 total])}]
        dict lappend res q [list [expr {[dict get $en toggle rise] - $base - $sw}] [expr {[dict get $en toggle fall] - $base - $sw}]]
    }
    set clkd [dict create]
    foreach b {0 1} {
        dict set clkd [dict get $res when_$b] [dict create rise [lmap x [dict get $res clk_$b] {lindex $x 0}] fall [lmap x [dict get $res clk_$b] {lindex $x 1}]]
    }
    return [dict create leak $leak cell_leak [dict get $res cell_leak] clk $clkd \
        q [dict create rise [lmap x [dict get $res q] {lindex $x 0}] fall [lmap x [dict get $res q] {lindex $x 1}]]]
}
proc en_sum {l} { set s 0.0; foreach x $l { set s [expr {$s + $x}] }; return $s }
proc en_mean {l} {
    if {![llength $l]} { error "mean of nothing" }
    return [expr {[en_sum $l] / [llength $l]}]
}
# Liberty units of energy (J per unit: capacitive_load_unit x 1 V^2) and leakage (W per unit)
proc escale {} { return [cscale] }
proc lscale {} { return 1e-9 }

# --- Liberty writer --------------------------------------------------------
proc tnode {type rows i1 i2 tmpl} {
    set ts [tscale]
    return [lib::table_node $type $tmpl $i1 $i2 [lmap r $rows { lmap x $r {expr {$x / $ts}} }]]
}
proc pg_pins {cell} {
    set roles {VPWR primary_power VGND primary_ground VPB nwell VNB pwell}
    set out {}
    foreach n [cell_supplies $cell] {
        lappend out [list g pg_pin [list $n] [list [list a pg_type [dict get $roles $n]] [list a voltage_name $n]]]
    }
    return $out
}
# the name of a table template NODE (a group whose name list is left
# empty here) in the dict TVAR of the templates written so far: NAME when it
# is free or holds the same template, else NAME_2, NAME_3 ... (cells whose
# indices have the same size but other values, e.g. a sine-clocked flop
# characterised at other frequencies)
proc lib_template {tvar name node} {
    upvar 1 $tvar templates
    for {set k 1} {1} {incr k} {
        set n [expr {$k == 1 ? $name : "${name}_$k"}]
        set t [lreplace $node 2 2 [list $n]]
        if {![dict exists $templates $n]} { dict set templates $n $t; return $n }
        if {[dict get $templates $n] eq $t} { return $n }
    }
}
proc liberty {corner} {
    set ts [tscale]; set cs [cscale]
    set vdd [Tcorner $corner vdd]
    set cells {}; set templates [dict create]; set sources {}
    foreach cell [cells] {
        set lef [file join [Troot] build $cell $cell.lef]
        lassign [lef_size $lef $cell] w h
        set area [expr {$w * $h}]
        lappend sources "$cell: LEF SIZE $w x $h from build/$cell/$cell.lef"
        set kids [list [list a area [format %.6g $area]]]
        if {[kind $cell] ne "flop"} {
            if {[kind $cell] ni {tap fill}} { error "liberty: cell kind '[kind $cell]' of $cell has no writer" }
            lappend kids [list a dont_touch true] [list a dont_use true]
            lappend cells [list g cell [list $cell] [concat $kids [pg_pins $cell]]]
            continue
        }
        set d [char_read $cell $corner]
        set src "$cell: build/$cell/[file tail [char_path $cell $corner]] of [mtime_utc [char_path $cell $corner]]"
        if {[dict exists $d run command]} { append src ", made by '[dict get $d run command]'" }
        if {[dict exists $d netlist file]} { append src " on [dict get $d netlist file]" }
        if {[dict exists $d note]} { append src " ([dict get $d note])" }
        lappend sources $src
        set i1 [lmap x [dict get $d index_slew] {expr {$x / $ts}}]
        set i2 [lmap x [dict get $d index_load] {expr {$x / $cs}}]
        set id [lmap x [dict get $d index_dslew] {expr {$x / $ts}}]
        set dt "delay_[llength $i1]x[llength $i2]"
        set ct "constraint_[llength $i1]x[llength $id]"
        foreach {nv v1 v2 x1 x2} [list dt input_net_transition total_output_net_capacitance $i1 $i2 \
                                      ct related_pin_transition constrained_pin_transition $i1 $id] {
            set $nv [lib_template templates [set $nv] [list g lu_table_template {} [list [list a variable_1 $v1] [list a variable_2 $v2] \
                    [list c index_1 [list "\x01[lib::qlist $x1]"]] [list c index_2 [list "\x01[lib::qlist $x2]"]]]]]
        }
        set clk [cell_get $cell clock]; set dat [cell_get $cell data]; set out [cell_get $cell out]
        set edge [cell_get $cell edge]
        set arc [dict get $d arcs [list $clk $out ${edge}_edge]]
        # power: leakage per state, internal energy per PCLK transition
        set e [energy_read $cell $corner]
        set ep [energy_path $cell $corner]
        lset sources end "[lindex $sources end]; power from build/$cell/[file tail $ep] of [mtime_utc $ep], made by '[dict get $e run command]'"
        set pw [power_figures $cell $e [dict get $d index_slew]]
        set es [escale]; set ls [lscale]
        foreach {w v} [dict get $pw leak] {
            lappend kids [list g leakage_power {} [list [list a value [lib::fmt [expr {$v / $ls}]]] [list a when $w]]]
        }
        lappend kids [list a cell_leakage_power [lib::fmt [expr {[dict get $pw cell_leak] / $ls}]]]
        set pt [lib_template templates "power_[llength $i1]" [list g power_lut_template {} [list {a variable_1 input_transition_time} \
            [list c index_1 [list "\x01[lib::qlist $i1]"]]]]]
        set ptab {{type vals} {
            upvar 1 pt pt i1 i1 es es
            return [lib::table_node $type $pt $i1 {} [list [lmap x $vals {expr {$x / $es}}]]]
        }}
        set clkpow {}
        dict for {w rf} [dict get $pw clk] {
            lappend clkpow [list g internal_power {} [list [list a when $w] \
                [apply $ptab rise_power [dict get $rf rise]] [apply $ptab fall_power [dict get $rf fall]]]]
        }
        set qpow [list g internal_power {} [list [list a related_pin $clk] \
            [apply $ptab rise_power [dict get $pw q rise]] [apply $ptab fall_power [dict get $pw q fall]]]]
        lappend kids [list g ff {IQ IQN} [list [list a clocked_on $clk] [list a next_state $dat]]]
        set kids [concat $kids [pg_pins $cell]]
        set pinattrs {{a related_power_pin VPWR} {a related_ground_pin VGND}}
        # D: setup and hold against the clock edge
        set dk [list {a direction input} [list a capacitance [lib::fmt [expr {[dict get $d pins $dat cap] / $cs}]]] \
                    [list a max_transition [lib::fmt [lib::greatest $id]]] {*}$pinattrs]
        foreach k {setup hold} {
            lappend dk [list g timing {} [list [list a related_pin $clk] [list a timing_type ${k}_${edge}] \
                [tnode rise_constraint [dict get $d $k rise] $i1 $id $ct] \
                [tnode fall_constraint [dict get $d $k fall] $i1 $id $ct]]]
        }
        lappend kids [list g pin [list $dat] $dk]
        lappend kids [list g pin [list $clk] [list {a direction input} {a clock true} \
            [list a capacitance [lib::fmt [expr {[dict get $d pins $clk cap] / $cs}]]] \
            [list a max_transition [lib::fmt [lib::greatest $i1]]] {*}$pinattrs {*}$clkpow]]
        set tk [list [list a related_pin $clk] [list a timing_type ${edge}_edge] {a timing_sense non_unate}]
        foreach t {cell_rise rise_transition cell_fall fall_transition} {
            lappend tk [tnode $t [dict get $arc $t] $i1 $i2 $dt]
        }
        lappend kids [list g pin [list $out] [list {a direction output} {a function IQ} \
            [list a max_capacitance [lib::fmt [lib::greatest $i2]]] {*}$pinattrs $qpow [list g timing {} $tk]]]
        lappend cells [list g cell [list $cell] $kids]
    }
    lassign [T liberty slew_pct] lo hi
    set dp [T liberty delay_pct]
    set head [list {c technology {cmos}} {a delay_model table_lookup} \
        [list a time_unit [T liberty time_unit]] {a voltage_unit 1V} {a current_unit 1mA} \
        {a leakage_power_unit 1nW} {a pulling_resistance_unit 1kohm} \
        [list c capacitive_load_unit [list 1 [string range [T liberty cap_unit] 1 end]]] \
        [list a input_threshold_pct_rise $dp] [list a input_threshold_pct_fall $dp] \
        [list a output_threshold_pct_rise $dp] [list a output_threshold_pct_fall $dp] \
        [list a slew_lower_threshold_pct_rise $lo] [list a slew_lower_threshold_pct_fall $lo] \
        [list a slew_upper_threshold_pct_rise $hi] [list a slew_upper_threshold_pct_fall $hi] \
        {a slew_derate_from_library 1} \
        {a nom_process 1} [list a nom_temperature [Tcorner $corner temp]] [list a nom_voltage $vdd] \
        [list a default_operating_conditions $corner] \
        [list g operating_conditions [list $corner] [list {a process 1} [list a temperature [Tcorner $corner temp]] \
            [list a voltage $vdd] {a tree_type balanced_tree}]]]
    foreach n [supply_nets] {
        set v [expr {$n in {VPWR VPB} ? $vdd : 0}]
        lappend head [list c voltage_map [list $n $v]]
    }
    set top [list g library [list [libname $corner]] [concat $head [dict values $templates] $cells]]
    set text "/* [libname $corner]: joulatch cells at corner $corner ([Tcorner $corner vdd] V, [Tcorner $corner temp] C, RC [Tcorner $corner rc]).\n"
    append text "   Written by: tclsh flow/writers.tcl liberty $corner.  Read from:\n"
    foreach s $sources { append text "     [string map {*/ *_/} $s]\n" }
    append text "   Thresholds: delays at $dp %, transitions $lo-$hi % of supply. */\n"
    append text [lib::emit $top]
    # the written file must read back (a writer bug is caught here)
    lib::parse $text
    set path [build_lib $corner]
    spit $path $text
    puts "liberty: wrote $path ([llength $cells] cells)"
}

# --- Verilog writer ----------------------------------------------------------
# figures of the specify block, read from a Liberty file (SI units)
proc verilog_figures {libpath cell} {
    set L [lib::read_file $libpath]
    set u [lib::units $L]
    set ts [dict get $u time]; set cs [dict get $u cap]
    set c [lib::group $L cell $cell]
    set clk [cell_get $cell clock]; set dat [cell_get $cell data]; set out [cell_get $cell out]
    set edge [cell_get $cell edge]
    set tg [lib::timing [lib::group $c pin $out] $clk ${edge}_edge]
    set slew [nominal_slew $cell]
    set f [dict create slew $slew]
    foreach {k t} {rise cell_rise fall cell_fall} {
        set tab [lib::table [lib::one $tg $t] $ts $ts $cs]
        dict set f $k [delay_at_point $tab $slew]
        dict set f load [lib::least [dict get $tab i2]]
    }
    set dp [lib::group $c pin $dat]
    foreach k {setup hold} {
        set g [lib::timing $dp $clk ${k}_${edge}]
        set r [lib::table [lib::one $g rise_constraint] $ts $ts $ts]
        set fl [lib::table [lib::one $g fall_constraint] $ts $ts $ts]
        dict set f $k [constraint_at_point $r $fl $slew]
    }
    return $f
}
proc ns3 {x} { return [format %.3f [expr {$x / 1e-9}]] }
proc supply_decl {sup} {
    set pw [lmap n $sup { if {$n ni {VPWR VPB}} continue; set n }]
    set gn [lmap n $sup { if {$n in {VPWR VPB}} continue; set n }]
    set s "`ifdef USE_POWER_PINS\n    inout [join $sup {, }];\n`else\n"
    if {[llength $pw]} { append s "    supply1 [join $pw {, }];\n" }
    if {[llength $gn]} { append s "    supply0 [join $gn {, }];\n" }
    return "$s`endif\n"
}
proc verilog {cell} {
    set sig [signal_ports $cell]
    set sup [cell_supplies $cell]
    set v "`timescale 1ns/1ps\n"
    if {[kind $cell] eq "flop"} {
        set corner [T liberty verilog_corner]
        set lp [build_lib $corner]
        set f [verilog_figures $lp $cell]
        set clk [cell_get $cell clock]; set dat [cell_get $cell data]; set out [cell_get $cell out]
        set head "// $cell: behavioural model of the joulatch flop: a [cell_get $cell edge] edge of $clk\n"
        append head "// captures $dat; $out follows after the clock-to-$out delay.\n"
        append head "// Written by: tclsh flow/writers.tcl verilog $cell, from build/lib/[file tail $lp]\n"
        append head "// (corner $corner).  Table point used: $clk transition [ns3 [dict get $f slew]] ns\n"
        append head "// ([nominal_clock_words $cell]), interpolated linearly along\n"
        append head "// index_1; delays at the least load of index_2 ([format %.4g [expr {[dict get $f load] / 1e-12}]] pF); setup and hold are\n"
        append head "// the greatest over both $dat edges and every $dat transition of the table.\n"
        set v "$head$v`celldefine\nmodule $cell ([join $sig {, }]\n`ifdef USE_POWER_PINS\n    , [join $sup {, }]\n`endif\n);\n"
        foreach p $sig {
            append v "    [expr {$p eq $out ? {output} : {input}}] $p;\n"
        }
        append v [supply_decl $sup]
        append v "    reg IQ;\n"
        set ev [expr {[cell_get $cell edge] eq "rising" ? "posedge" : "negedge"}]
        append v "    always @($ev $clk) IQ <= $dat;\n    buf (${out}, IQ);\n"
        append v "    specify\n"
        append v "        ($clk => $out) = ([ns3 [dict get $f rise]], [ns3 [dict get $f fall]]);\n"
        append v "        \$setuphold($ev $clk, $dat, [ns3 [dict get $f setup]], [ns3 [dict get $f hold]]);\n"
        append v "    endspecify\nendmodule\n`endcelldefine\n"
    } else {
        set role [dict get {tap "well tap: ties the n-well to VPWR and the p-substrate to VGND" fill "filler: continues rails and wells, no devices"} [kind $cell]]
        set head "// $cell: $role.  No logic: a module with only supply ports.\n"
        append head "// Written by: tclsh flow/writers.tcl verilog $cell\n"
        set v "$head$v`celldefine\nmodule $cell (\n`ifdef USE_POWER_PINS\n    [join $sup {, }]\n`endif\n);\n"
        append v [supply_decl $sup]
        append v "endmodule\n`endcelldefine\n"
    }
    set path [file join [bdir $cell] $cell.v]
    spit $path $v
    puts "verilog: wrote $path"
}

# --- datasheet -----------------------------------------------------------------
proc git_head {} {
    if {[catch {exec git -C [Troot] rev-parse --short HEAD} h]} { return "no git commit" }
    set dirty ""
    catch { if {[exec git -C [Troot] status --porcelain -- flow cells tech] ne ""} { set dirty ", with uncommitted changes in flow/ cells/ tech/" } }
    return "commit $h$dirty"
}
# the run records a datasheet prints (check-datasheet tells them apart from
# figures): a run's date (ISO, or a report's UTC minute), the md5 of the
# netlist it ran on (each extraction writes its parasitics in another
# order), and git_head's words
proc datasheet_run_records {} {
    return [list {[0-9]{4}-[0-9]{2}-[0-9]{2}T[0-9]{2}:[0-9]{2}:[0-9]{2}Z} \
                {[0-9]{4}-[0-9]{2}-[0-9]{2} [0-9]{2}:[0-9]{2} UTC} \
                {md5 [0-9a-f]{32}} \
                {commit [0-9a-f]{7,40}(?:, with uncommitted changes in flow/ cells/ tech/)?} \
                {no git commit}]
}
# devices of a subcircuit netlist (xschem's): name model W L nf m
proc netlist_devices {path cell} {
    set t [slurp $path]
    set body [between $t "(^|\\n)\\.subckt\\s+$cell\\s" "\\n\\.ends"]
    if {$body eq ""} { error "$path: no .subckt $cell ... .ends" }
    set out {}
    foreach line [split $body \n] {
        if {![regexp {^[Xx]} $line]} continue
        set w [regexp -all -inline {\S+} $line]
        set m [lsearch -inline -regexp $w {^sky130_fd_pr__}]
        if {$m eq ""} { error "$path: device line without a kit model: $line" }
        set p [dict create]
        foreach kv $w { if {[regexp {^(\w+)=(\S+)$} $kv -> k x]} { dict set p [string tolower $k] $x } }
        foreach k {w l} { if {![dict exists $p $k]} { error "$path: no [string toupper $k]= on: $line" } }
        lappend out [list [lindex $w 0] $m [dict get $p w] [dict get $p l] \
            [expr {[dict exists $p nf] ? [dict get $p nf] : 1}] [expr {[dict exists $p m] ? [dict get $p m] : 1}] \
            [lrange $w 1 4]]
    }
    return $out
}
proc datasheet {cell} {
    set lef [file join [Troot] build $cell $cell.lef]
    lassign [lef_size $lef $cell] w h
    set k [kind $cell]
    set md "# $cell\n\n"
    if {$k eq "flop"} {
        set clk [cell_get $cell clock]; set dat [cell_get $cell data]; set out [cell_get $cell out]
        append md "**Function.** Flip-flop of the joulatch library ([cell_get $cell title]).\n"
        append md "A [cell_get $cell edge] edge of $clk captures $dat; $out = $dat captured\n"
        append md "(Liberty: `ff (IQ, IQN)`, `clocked_on $clk`, `next_state $dat`, `$out = IQ`). "
        if {[sp_clocking $cell] eq "sine"} {
            append md "$clk is meant to be a sine\nbiased at half the supply, from [format %g [expr {[T pclk f_min]/1e6}]] to [format %g [expr {[T pclk f_max]/1e6}]] MHz (the project's operating range).\n\n"
            if {[dict exists [T cell $cell] alt]} { append md [datasheet_alt $cell] }
        } else {
            if {[info commands char_index] eq ""} { source [file join [Troot] flow char.tcl] }
            set sl [dict get [char_index $cell] slews]
            append md "$clk is meant to be a square clock;\nits Liberty is characterised at $clk transitions from [format %g [expr {[lindex $sl 0]/1e-9}]] to [format %g [expr {[lindex $sl end]/1e-9}]] ns (20-80 %; the last is the specification's slowest ramp), at [format %g [expr {[T pclk f_min]/1e6}]] MHz.\n\n"
        }
    } elseif {$k eq "tap"} {
        append md "**Function.** Well tap, no logic. DC role: ties the n-well to VPWR and the p-substrate\n"
        append md "to VGND; placed at the template's tap pitch ([T tap pitch] um centre to centre) in every row.\n\n"
    } else {
        append md "**Function.** Filler, no logic and no devices. DC role: continues the VPWR/VGND rails and the wells\n"
        append md "across gaps in a row.\n\n"
    }
    append md "## Ports\n\n| port | direction | role |\n|---|---|---|\n"
    foreach p [cell_get $cell ports] {
        if {$p in [supply_nets]} {
            set r [dict get {VPWR "supply" VGND "ground" VPB "n-well bias" VNB "p-substrate bias"} $p]
            append md "| $p | inout | $r |\n"
        } elseif {$k eq "flop" && $p eq [cell_get $cell out]} { append md "| $p | output | data out |\n"
        } elseif {$k eq "flop" && $p eq [cell_get $cell clock]} { append md "| $p | input | [expr {[sp_clocking $cell] eq {sine} ? ([dict exists [T cell $cell] alt] ? {clock, a sine (drives gates only)} : {power-clock}) : {clock}}] |\n"
        } else { append md "| $p | input | data in |\n" }
    }
    append md "\n## Size\n\n[format %.3f $w] x [format %.3f $h] um ([format %.4g [expr {$w*$h}]] um^2, [format %.3g [expr {$w / [T site width]}]] sites of [T site width] um),\n"
    append md "read from build/$cell/$cell.lef (written by flow/layout.tcl).\n\n"
    append md "## Devices\n\n"
    set net [file join [Troot] build $cell $cell.spice]
    if {$k eq "flop"} {
        set devs [netlist_devices $net $cell]
        append md "From the schematic netlist build/$cell/$cell.spice (xschem, flow/netlist.tcl): [llength $devs] devices.\n\n"
        append md "| device | model | W (um) | L (um) | nf | m | terminals (d g s b) |\n|---|---|---|---|---|---|---|\n"
        foreach d $devs {
            lassign $d n m dw dl nf mm term
            append md "| $n | $m | $dw | $dl | $nf | $mm | [join $term { }] |\n"
        }
        set circ [datasheet_circuit $cell]
        if {[llength $circ]} {
            append md "\n## Circuit\n\nAs the schematic's text states it (cells/$cell/$cell.sch):\n\n"
            foreach t $circ { foreach l [split [string trim $t] \n] { append md "> $l\n" } }
        }
    } elseif {[file exists $net]} {
        set devs [netlist_devices $net $cell]
        append md "From build/$cell/$cell.spice: [llength $devs] devices.\n"
    } else {
        append md "No transistors; the layout holds only taps/wells and rails (no schematic netlist is read for this cell).\n"
    }
    if {$k eq "flop"} {
        append md "\n## Figures per corner\n\n"
        append md "Point: $clk transition [format %.4g [expr {[nominal_slew $cell]/1e-9}]] ns ([nominal_clock_words $cell]), least table load; setup and hold\n"
        append md "the greatest over both $dat edges and every $dat transition. Each figure names its run, listed below the table.\n\n"
        set runs {}
        set rows [dict create]
        foreach corner [T corners] {
            set d [char_read $cell $corner]
            set run "r[expr {[llength $runs] + 1}]"
            if {[dict exists $d run command]} {
                set desc "`[dict get $d run command]`"
                if {[dict exists $d run date]} { append desc " run [dict get $d run date]" }
                if {[dict exists $d netlist file]} { append desc " on [dict get $d netlist file]" }
                if {[dict exists $d netlist md5]} { append desc " (md5 [dict get $d netlist md5])" }
                append desc ", wrote build/$cell/char_$corner.dict; [git_head] when this datasheet was written"
            } else {
                set desc "build/$cell/char_$corner.dict of [mtime_utc [char_path $cell $corner]] (the dict holds no run record; the flow's step that writes it is tclsh flow/char.tcl $cell $corner; [git_head] when this datasheet was written)"
            }
            if {[dict exists $d note]} { append desc " -- [dict get $d note]" }
            lappend runs "\[$run\] $corner: $desc"
            set slew [nominal_slew $cell]
            set arc [dict get $d arcs [list $clk $out [cell_get $cell edge]_edge]]
            set f [dict create]
            dict set f vdd "[dict get $d vdd] V"
            dict set f temp "[dict get $d temp] C, RC [dict get $d rc]"
            foreach p [list $dat $clk] { dict set f "cap $p" "[format %.4g [expr {[dict get $d pins $p cap]/1e-15}]] fF \[$run\]" }
            foreach {n t} {"$clk->$out rise" cell_rise "$clk->$out fall" cell_fall "$out rise transition" rise_transition "$out fall transition" fall_transition} {
                set n [subst $n]
                dict set f $n "[format %.4g [expr {[delay_at_point [char_table $d [dict get $arc $t] load] $slew]/1e-9}]] ns \[$run\]"
            }
            foreach c {setup hold} {
                set v [constraint_at_point [char_table $d [dict get $d $c rise] dslew] [char_table $d [dict get $d $c fall] dslew] $slew]
                dict set f "$c ($dat)" "[format %.4g [expr {$v/1e-9}]] ns \[$run\]"
            }
            if {[dict exists $d max_freq] && [sp_clocking $cell] eq "sine"} { dict set f "highest characterised PCLK frequency (the sweep below goes further)" "[format %.4g [expr {[dict get $d max_freq]/1e6}]] MHz \[$run\]" }
            dict set rows $corner $f
        }
        set names {}
        foreach corner [T corners] { foreach n [dict keys [dict get $rows $corner]] { if {$n ni $names} { lappend names $n } } }
        append md "| figure | [join [T corners] { | }] |\n|---|[string repeat ---| [llength [T corners]]]\n"
        foreach n $names {
            set cellsv {}
            foreach corner [T corners] {
                lappend cellsv [expr {[dict exists $rows $corner $n] ? [dict get $rows $corner $n] : "not measured"}]
            }
            append md "| $n | [join $cellsv { | }] |\n"
        }
        append md "\nRuns:\n\n"
        foreach r $runs { append md "- $r\n" }
    }
    if {$k eq "flop"} { append md [datasheet_energy $cell] }
    append md "\n## Simulation reports\n\n"
    if {[dict exists [T cell $cell] dc]} {
        append md "The DC test of a cell with no logic (tclsh flow/sim.tcl $cell CORNER, on the extracted placement of\n"
        append md "tclsh flow/extract.tcl dc $cell CORNER; its limit T dc tol and pull T dc pull in tech/template.tcl).\n"
        append md "The placement's netlist holds no well or rail resistance (C only), so the test measures the extracted connectivity.\n\n"
    }
    foreach corner [T corners] {
        if {[dict exists [T cell $cell] dc]} {
            set reps [list sim "tclsh flow/sim.tcl $cell $corner" {^\s*(placement|drive|limit|probe|corner)[: ]|GATE}]
        } else {
            set reps [list sim "tclsh flow/sim.tcl $cell $corner" {equal;|not run here|GATE} \
                           energy "tclsh flow/energy.tcl $cell $corner" {highest|paper's claim|greatest leakage|GATE}]
        }
        foreach {rname cmd pat} $reps {
            set rpt [file join [Troot] build $cell ${rname}_$corner.rpt]
            if {![file exists $rpt]} {
                append md "- $corner: build/$cell/${rname}_$corner.rpt not present: `$cmd` was not run for this datasheet.\n"
                continue
            }
            set all [split [slurp $rpt] \n]
            append md "- $corner: build/$cell/${rname}_$corner.rpt of [mtime_utc $rpt] ($cmd):\n"
            foreach l [lsearch -all -inline -regexp $all $pat] {
                append md "    - `[string trim $l]`\n"
            }
            # the frequency sweep as a table: header line f_Hz ... in_range, then one row per frequency
            set h [lsearch -regexp $all {^\s*f_Hz\s.*in_range}]
            if {$h >= 0} {
                set head [regexp -all -inline {\S+} [lindex $all $h]]
                append md "\n  | [join $head { | }] |\n  |[string repeat ---| [llength $head]]\n"
                foreach l [lrange $all [expr {$h+1}] end] {
                    set row [regexp -all -inline {\S+} $l]
                    if {[llength $row] != [llength $head] || ![string is double -strict [lindex $row 0]]} break
                    append md "  | [join $row { | }] |\n"
                }
                append md "\n"
            }
        }
    }
    append md "\nWritten by: tclsh flow/writers.tcl datasheet $cell ([git_head]).\n"
    set path [file join [bdir $cell] datasheet.md]
    spit $path $md
    puts "datasheet: wrote $path"
}

# the datasheet's energy part of a flop: energy per cycle, leakage and the
# minimum working supply per corner, each naming its run; the plots
# the energy section of a square-clocked flop: the energy per cycle on the
# bench's clock driver, the crossover against the clock's ramp, the ideal
# source's figure and the same flop on the sine clock; returns {md plot-rows}
# the energy section's words on the Q load and the D driver (DAT: the data
# pin's name): the load is charged from VPWR through the cell, so the cell's
# figures hold it; the Q load column tells that part (flow/energy.tcl: v(VPWR)
# times the charge into the load while it charges)
proc datasheet_load_words {dat} {
    set c [format %g [expr {[T energy load]/1e-15}]]
    return "The cell's figures include charging the $c fF Q load: it is charged from VPWR through the cell's
output stage, so total and VPWR hold C V^2 per rising Q (half stored in the load, half spent in the
output PMOS), about C V^2 / 2 per cycle when $dat toggles every cycle. Q load, active gives that part:
VPWR x the charge into the load while it charges. The $dat driver's supply is not part of the cell's
energy and is listed on its own (driver, active)."
}
proc datasheet_energy_square {cell} {
    set clk [cell_get $cell clock]; set dat [cell_get $cell data]
    set fj {apply {{x} {format %.3f [expr {$x/1e-15}]}}}
    set md "\n## Energy per cycle\n\n"
    append md "fJ per $clk cycle (the pattern [T energy cycles] of the template, $dat through a bench inverter on its own\n"
    append md "supply, Q loaded with [format %g [expr {[T energy load]/1e-15}]] fF). idle: $dat held at 0 or 1; active: $dat toggling every cycle. $clk comes from\n"
    append md "the bench's CMOS clock driver (T square driver: an inverter chain on a supply of its own); clock: that\n"
    append md "supply's energy less an identical chain's driving nothing, the part a clock tree must deliver to this\n"
    append md "pin; VPWR: VPWR and the n-well, from one source. [datasheet_load_words $dat]\n\n"
    set runs {}; set plot {}
    foreach corner [T corners] {
        set e [energy_read $cell $corner]
        foreach k {crossover crossover_f ideal ideal_f ideal_slew sine sine_f cpin} { if {![dict exists $e $k]} { error "[energy_path $cell $corner]: no '$k' (a square-clocked flop's session writes it)" } }
        set run "e[expr {[llength $runs] + 1}]"
        lappend runs "\[$run\] $corner: `[dict get $e run command]` run [dict get $e run date] on [dict get $e netlist file] (md5 [dict get $e netlist md5]), wrote build/$cell/energy_$corner.dict; [git_head] when this datasheet was written"
        append md "### $corner ([dict get $e vdd] V, [dict get $e temp] C, RC [dict get $e rc]) \[$run\]\n\n"
        append md "| f (MHz) | idle $dat=0 (fJ) | idle $dat=1 (fJ) | active (fJ) | active clock (fJ) | active VPWR (fJ) | $clk rise / fall (ns) | driver, active (fJ) | Q load, active (fJ) | Q follows $dat |\n"
        append md "|---|---|---|---|---|---|---|---|---|---|\n"
        foreach f [dict get $e freqs] {
            set en [dict get $e energy $f]
            set t [dict get $en toggle]
            set inr [expr {$f >= [T pclk f_min]*(1-1e-9) && $f <= [T pclk f_max]*(1+1e-9)}]
            set pr [expr {[dict exists $en ramp_rise] ? "[format %.2f [expr {[dict get $en ramp_rise]/1e-9}]] / [format %.2f [expr {[dict get $en ramp_fall]/1e-9}]]" : "-"}]
            append md "| [format %g [expr {$f/1e6}]][expr {$inr ? {} : { (outside the range)}}] | [{*}$fj [dict get $en idle0 total]] | [{*}$fj [dict get $en idle1 total]] | [{*}$fj [dict get $t total]] | [{*}$fj [dict get $t pclk]] | [{*}$fj [dict get $t vpwr]] | $pr | [{*}$fj [dict get $t driver]] | [{*}$fj [dict get $t load]] | [expr {[dict get $en follows] ? {yes} : {no}}] |\n"
            set dq [expr {[dict exists $e dq $f] ? [lib::greatest [dict get $e dq $f]] : ""}]
            lappend plot [list $corner $f $dq [dict get $en idle0 total] [dict get $en idle1 total] [dict get $t total]]
        }
        set cv2 [expr {[dict get $e cpin] * [dict get $e vdd] * [dict get $e vdd]}]
        append md "\nCrossover at [format %g [expr {[dict get $e crossover_f]/1e6}]] MHz against $clk's 20-80 % transition at the pin (the driver through a series resistor\n"
        append md "R = target / (ln 4 x [format %.3g [expr {[dict get $e cpin]/1e-15}]] fF, the characterised $clk capacitance); the least target is the driver alone;\n"
        append md "added: over that sharp point, total (clock / VPWR); the flop's own crossover shows in VPWR):\n\n"
        append md "| target (ns) | measured rise / fall (ns) | idle $dat=0 (fJ) | idle $dat=1 (fJ) | active (fJ) | added idle $dat=0 (fJ) | added active (fJ) |\n|---|---|---|---|---|---|---|\n"
        foreach r [lsort -real [dict keys [dict get $e crossover]]] {
            set x [dict get $e crossover $r]
            set ad [dict get $x added]
            append md "| [format %g [expr {$r/1e-9}]] | [format %.2f [expr {[dict get $x ramp_rise]/1e-9}]] / [format %.2f [expr {[dict get $x ramp_fall]/1e-9}]] | [{*}$fj [dict get $x idle0 total]] | [{*}$fj [dict get $x idle1 total]] | [{*}$fj [dict get $x toggle total]] | [{*}$fj [dict get $ad idle0 total]] ([{*}$fj [dict get $ad idle0 pclk]] / [{*}$fj [dict get $ad idle0 vpwr]]) | [{*}$fj [dict get $ad toggle total]] ([{*}$fj [dict get $ad toggle pclk]] / [{*}$fj [dict get $ad toggle vpwr]]) |\n"
        }
        set id [dict get $e ideal]
        append md "\nIdeal source (named as such, not what a clock driver spends): $clk from an ideal square of [format %g [expr {[dict get $e ideal_slew]/1e-9}]] ns at [format %g [expr {[dict get $e ideal_f]/1e6}]] MHz, its integral\n"
        append md "with returned charge counted: idle $dat=0 [{*}$fj [dict get $id idle0 pclk]] fJ (delivered [{*}$fj [dict get $id idle0 pclk_delivered]], returned [{*}$fj [dict get $id idle0 pclk_returned]]),\n"
        append md "against the driver's clock part at its own sharp edge [{*}$fj [dict get $e energy [dict get $e ideal_f] idle0 pclk]] fJ and C V^2 = [{*}$fj $cv2] fJ of the pin.\n\n"
        set sn [dict get $e sine]
        append md "On the sine clock of a sine-clocked flop at [format %g [expr {[dict get $e sine_f]/1e6}]] MHz (an ideal source, returned charge counted): idle $dat=0\n"
        append md "[{*}$fj [dict get $sn idle0 total]] fJ (clock [{*}$fj [dict get $sn idle0 pclk]], VPWR [{*}$fj [dict get $sn idle0 vpwr]]), active [{*}$fj [dict get $sn toggle total]] fJ (clock [{*}$fj [dict get $sn toggle pclk]], VPWR [{*}$fj [dict get $sn toggle vpwr]]).\n"
        append md [datasheet_leakage $cell $e $run]
    }
    append md "Runs:\n\n"
    foreach r $runs { append md "- $r\n" }
    append md "\nThe Liberty's $clk internal_power is read from the crossover runs at the index's transitions, less 1/2 C V^2 of\n"
    append md "the pin per transition, which a timing tool adds as switching power.\n"
    return [list $md $plot]
}
# the leakage line of an energy dict E (run label RUN): the clock held at
# its trough and peak (a square clock: low and high, by an ideal level), D held
proc datasheet_leakage {cell e run} {
    set clk [cell_get $cell clock]; set dat [cell_get $cell data]
    set sq [expr {[sp_clocking $cell] eq "square"}]
    set l {}
    foreach lv {trough peak} {
        set at [expr {$sq ? ($lv eq "trough" ? "$clk low" : "$clk high") : "$clk at its $lv"}]
        foreach b {0 1} { lappend l "$at, $dat=$b: [format %.4g [expr {[dict get $e leakage $lv $b total]/1e-9}]]" }
    }
    return "\nLeakage, $clk held[expr {$sq ? { by an ideal level} : {}}] and $dat held (Q = $dat), nW: [join $l {; }]; the greatest [format %.4g [expr {[dict get $e leak_worst]/1e-9}]] nW \[$run\].\n\n"
}
proc datasheet_energy {cell} {
    if {[sp_clocking $cell] eq "square"} {
        lassign [datasheet_energy_square $cell] md plot
        return "$md[datasheet_vmin $cell][datasheet_plots $cell $plot]"
    }
    set md "\n## Energy per cycle\n\n"
    append md "fJ per PCLK cycle, integrated over whole periods as -v i on each source, so that charge returned to\n"
    append md "PCLK counts against what it delivered (the pattern [T energy cycles] of the template, D through a bench\n"
    append md "inverter on its own supply, Q loaded with [format %g [expr {[T energy load]/1e-15}]] fF). idle: D held at 0 or 1; active: D toggling every\n"
    append md "cycle. PCLK: net; delivered / returned: the integrals of the positive and negative part of PCLK's\n"
    append md "power, with the returned fraction; VPWR: VPWR and the n-well, from one source. [datasheet_load_words D]\n\n"
    set runs {}
    set plot {}
    foreach corner [T corners] {
        set e [energy_read $cell $corner]
        set run "e[expr {[llength $runs] + 1}]"
        lappend runs "\[$run\] $corner: `[dict get $e run command]` run [dict get $e run date] on [dict get $e netlist file] (md5 [dict get $e netlist md5]), wrote build/$cell/energy_$corner.dict; [git_head] when this datasheet was written"
        append md "### $corner ([dict get $e vdd] V, [dict get $e temp] C, RC [dict get $e rc]) \[$run\]\n\n"
        append md "| f (MHz) | idle D=0 (fJ) | idle D=1 (fJ) | active (fJ) | active PCLK (fJ) | active VPWR (fJ) | PCLK delivered (fJ) | PCLK returned (fJ) | returned | idle PCLK returned | driver, active (fJ) | Q load, active (fJ) | Q follows D |\n"
        append md "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
        foreach f [dict get $e freqs] {
            set en [dict get $e energy $f]
            set fj {apply {{x} {format %.3f [expr {$x/1e-15}]}}}
            set t [dict get $en toggle]
            set ret [expr {[dict get $t pclk_delivered] > 0 ? [format %.0f%% [expr {100.0*[dict get $t pclk_returned]/[dict get $t pclk_delivered]}]] : "-"}]
            set iret [expr {[dict get $en idle0 pclk_delivered] > 0 ? [format %.0f%% [expr {100.0*[dict get $en idle0 pclk_returned]/[dict get $en idle0 pclk_delivered]}]] : "-"}]
            set inr [expr {$f >= [T pclk f_min]*(1-1e-9) && $f <= [T pclk f_max]*(1+1e-9)}]
            append md "| [format %g [expr {$f/1e6}]][expr {$inr ? {} : { (outside the range)}}] | [{*}$fj [dict get $en idle0 total]] | [{*}$fj [dict get $en idle1 total]] | [{*}$fj [dict get $t total]] | [{*}$fj [dict get $t pclk]] | [{*}$fj [dict get $t vpwr]] | [{*}$fj [dict get $t pclk_delivered]] | [{*}$fj [dict get $t pclk_returned]] | $ret | $iret | [{*}$fj [dict get $t driver]] | [{*}$fj [dict get $t load]] | [expr {[dict get $en follows] ? {yes} : {no}}] |\n"
            set dq [expr {[dict exists $e dq $f] ? [lib::greatest [dict get $e dq $f]] : ""}]
            lappend plot [list $corner $f $dq [dict get $en idle0 total] [dict get $en idle1 total] [dict get $t total]]
        }
        append md [datasheet_leakage $cell $e $run]
    }
    append md "Runs:\n\n"
    foreach r $runs { append md "- $r\n" }
    append md "\nThe paper's idle-energy claim (\"A 225 MHz Resonant Clocked ASIC Chip\", section 5: near-zero idle energy) is\n"
    append md "printed, not gated, in each corner's report (build/$cell/energy_CORNER.rpt): idle over active energy per cycle.\n"
    return "$md[datasheet_vmin $cell][datasheet_plots $cell $plot]"
}
# the clock shape of a row with an `alt` (flow/energy.tcl en_alt) and its
# keeper-held nodes (en_hold): what each corner's session measured, and the
# circuit as the schematic's text block states it
proc datasheet_alt {cell} {
    set a [cell_get $cell alt]; set own [sp_clocking $cell]
    set md "**Clock shape.** Its Liberty is characterised on the $own, the shape that gave the lower energy per\n"
    append md "cycle in its acceptance sessions: at [format %g [expr {[T pclk f_min]/1e6}]] and [format %g [expr {[T pclk f_nominal]/1e6}]] MHz the same pattern ran on the $own\n"
    append md "(ideal source, returned charge counted) and on the bench's $a clock (the driver [T square driver],\n"
    append md "its clock part the driver's supply less the same chain unloaded); fJ per cycle, and the clock-to-Q on the $a clock\n"
    append md "(the pin's 50 % rising crossing to Q's 50 %, ns):\n\n"
    append md "| corner | f (MHz) | idle D=0 $own / $a (fJ) | active $own / $a (fJ) | idle D=1 $own / $a (fJ) | lower in every segment | $a clock-to-Q rise / fall (ns) |\n|---|---|---|---|---|---|---|\n"
    foreach corner [T corners] {
        set e [energy_read $cell $corner]
        if {![dict exists $e alt freqs]} { error "[energy_path $cell $corner]: no alt figures" }
        foreach f [dict get $e alt freqs] {
            set cells {}
            set all 1
            foreach seg {idle0 toggle idle1} {
                set x [dict get $e energy $f $seg total]; set y [dict get $e alt $f energy $seg total]
                lappend cells "[format %.3f [expr {$x/1e-15}]] / [format %.3f [expr {$y/1e-15}]]"
                if {![dict get $e alt $f lower $seg]} { set all 0 }
            }
            lassign [dict get $e alt $f ctq] cr cf
            append md "| $corner | [format %g [expr {$f/1e6}]] | [join $cells { | }] | [expr {$all ? $own : "not $own"}] | [format %.2f [expr {$cr/1e-9}]] / [format %.2f [expr {$cf/1e-9}]] |\n"
        }
    }
    append md "\nFrom build/$cell/energy_CORNER.dict (`tclsh flow/energy.tcl $cell CORNER`), checked against the\nre-simulation by check-energy. The D-Q delay on the $a clock is not measured (the setup is characterised on the $own only).\n\n"
    if {[dict exists [T cell $cell] hold]} {
        append md "**Keepers.** The precharged nodes held by their keepers alone while the clock is high: the least of\n"
        append md "their values at the end of the high half-periods of the idle cycles at [format %g [expr {[T pclk f_min]/1e6}]] MHz (the longest half-period;\n"
        append md "the session's limit: above (1 - [T char settle_frac]) x VDD), and their least anywhere in those cycles:"
        foreach corner [T corners] {
            set e [energy_read $cell $corner]
            set f [format %.6g [T pclk f_min]]
            set l {}
            foreach {nd seg} [cell_get $cell hold] {
                if {![dict exists $e hold $nd $f end]} { error "[energy_path $cell $corner]: no hold $nd $f" }
                lappend l "$nd [format %.4f [dict get $e hold $nd $f end]] V (least anywhere [format %.4f [dict get $e hold $nd $f min]] V)"
            }
            append md " $corner ([Tcorner $corner vdd] V): [join $l {, }];"
        }
        set md "[string trimright $md {;}].\n\n"
    }
    return $md
}
# the schematic's text blocks (its T {...} lines), as the circuit's description
proc datasheet_circuit {cell} {
    set sch [file join [Troot] cells $cell $cell.sch]
    set txt [slurp $sch]
    set out {}
    foreach {m t} [regexp -all -inline -line {^T \{((?:[^{}]|\n)*?)\} -?[0-9]} $txt] { lappend out $t }
    return $out
}
# the datasheet's minimum working supply (first corner)
proc datasheet_vmin {cell} {
    set md ""
    set c0 [lindex [T corners] 0]
    append md "\n## Minimum working supply\n\n"
    set vr [file join [Troot] build $cell vmin_$c0.rpt]
    if {![file exists $vr]} {
        append md "build/$cell/vmin_$c0.rpt not present: `tclsh flow/sim.tcl vmin $cell $c0` was not run for this datasheet.\n"
    } else {
        append md "From build/$cell/vmin_$c0.rpt of [mtime_utc $vr] (`tclsh flow/sim.tcl vmin $cell $c0`; [T vmin step] V steps):\n\n"
        foreach l [lsearch -all -inline -regexp [split [slurp $vr] \n] {least working supply|paper's claim|GATE}] { append md "- `[string trim $l]`\n" }
        foreach c [lrange [T corners] 1 end] { append md "- $c: not run (the search runs at [lindex [T corners] 0] only).\n" }
    }
    return $md
}
proc datasheet_plots {cell plot} { return "\n## Plots\n\n[plots $cell $plot]" }
# gnuplot (Debian's gnuplot-nox) writes build/CELL/dq.svg (D-Q delay, D at
# the setup) and build/CELL/energy.svg (energy per cycle) against frequency
# for every corner, from ROWS {corner f dq idle0 idle1 active} (SI units)
proc plots {cell rows} {
    set gp [need_tool gnuplot]
    set bd [bdir $cell]
    set script "set terminal svg size 640,420 font 'sans,11'\nset logscale x\nset grid\nset key top left\nset xlabel '[cell_get $cell clock] frequency (MHz)'\n"
    set pl_dq {}; set pl_e {}
    foreach corner [T corners] {
        set dat [file join $bd plot_$corner.dat]
        set txt "# $cell $corner: f_MHz DQ_ns idle0_fJ idle1_fJ active_fJ (from build/$cell/energy_$corner.dict)\n"
        foreach r $rows {
            lassign $r c f dq i0 i1 a
            if {$c ne $corner} continue
            # gnuplot leaves out a point written as NaN (no capture, no delay)
            set dqs [expr {$dq eq "" ? "N" : [format %.5g [expr {$dq/1e-9}]]}]
            if {$dqs eq "N"} { set dqs NaN }
            append txt [format "%g %s %.5g %.5g %.5g\n" [expr {$f/1e6}] $dqs [expr {$i0/1e-15}] [expr {$i1/1e-15}] [expr {$a/1e-15}]]
        }
        spit $dat $txt
        lappend pl_dq "'$dat' using 1:2 with linespoints title '$corner D-Q (greater edge)'"
        lappend pl_e "'$dat' using 1:5 with linespoints title '$corner active'" "'$dat' using 1:3 with linespoints title '$corner idle D=0'" "'$dat' using 1:4 with linespoints title '$corner idle D=1'"
    }
    append script "set output '[file join $bd dq.svg]'\nset ylabel 'D-Q delay, D at the setup (ns)'\nplot [join $pl_dq {, }]\n"
    append script "set output '[file join $bd energy.svg]'\nset ylabel 'energy per [cell_get $cell clock] cycle (fJ)'\nset logscale y\nplot [join $pl_e {, }]\n"
    spit [file join $bd plots.gp] $script
    foreach f {dq.svg energy.svg} { file delete -force [file join $bd $f] }
    run_logged [file join $bd plots.log] $gp [file join $bd plots.gp]
    foreach f {dq.svg energy.svg} {
        set p [file join $bd $f]
        if {![file exists $p] || [file size $p] < 200 || ![string match *</svg>* [slurp $p]]} { error "gnuplot wrote no complete $p" }
    }
    return "build/$cell/dq.svg (D-Q delay against frequency, both corners) and build/$cell/energy.svg (idle and active\nenergy per cycle against frequency, both corners), written by gnuplot from build/$cell/plot_CORNER.dat\n(tclsh flow/writers.tcl datasheet $cell); not committed: they are made again with the datasheet.\n"
}

# --- check-lib: committed Liberty against the regenerated one ---------------
# Groups are matched by type and arguments (timing groups by related_pin and
# timing_type); every group, attribute and table must be in both files.
# Numbers: table values and max_transition are times, within
# max(liberty_rel x |regenerated|, liberty_abs); capacitances within
# max(liberty_rel x |regenerated|, liberty cap_abs); area within liberty_rel;
# table indices, units and every other number exactly equal; strings equal.
namespace eval ::cmp {
    variable table_types {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint}
    variable cap_attrs {capacitance rise_capacitance fall_capacitance max_capacitance}
    variable time_attrs {max_transition}
    # leakage (leakage_power_unit) and internal energy tables
    variable leak_attrs {value cell_leakage_power}
    variable power_types {rise_power fall_power}
}
proc ::cmp::reset {} {
    variable n 0; variable misses {}; variable worst {0 "" 0 0 0}
}
proc ::cmp::miss {msg} { variable misses; lappend misses $msg }
# one figure: REF regenerated, NEW committed (SI); KIND time|cap|area
proc ::cmp::fig {path kind ref new} {
    variable n; variable worst
    incr n
    set rel [T limit liberty_rel]
    set lim [expr {$rel * abs($ref)}]
    if {$kind eq "time"} { set lim [expr {max($lim, [T limit liberty_abs])}] }
    if {$kind eq "cap"}  { set lim [expr {max($lim, [T liberty cap_abs])}] }
    if {$kind eq "energy"} { set lim [expr {max($lim, [T energy abs])}] }
    if {$kind eq "leak"} { set lim [expr {max($lim, [T energy leak_abs])}] }
    set d [expr {abs($new - $ref)}]
    set r [expr {$lim > 0 ? $d / $lim : ($d > 0 ? 1e9 : 0)}]
    if {$r > [lindex $worst 0]} { set worst [list $r $path $ref $new $lim] }
    if {$d > $lim} {
        cmp::miss "$path: committed [format %.6g $new], regenerated [format %.6g $ref] (off by [format %.4g $d], limit [format %.4g $lim])"
    }
}
proc ::cmp::key {k} {
    switch -- [lindex $k 0] {
        a { return "[lindex $k 1]" }
        c {
            if {[lindex $k 1] eq "voltage_map"} { return "voltage_map([lindex $k 2 0])" }
            return "[lindex $k 1]()"
        }
        g {
            if {[lindex $k 1] eq "timing"} {
                return "timing([lib::attr $k related_pin ?],[lib::attr $k timing_type ?])"
            }
            if {[lindex $k 1] eq "internal_power"} {
                return "internal_power([lib::attr $k related_pin ?],[lib::attr $k when ?])"
            }
            if {[lindex $k 1] eq "leakage_power"} { return "leakage_power([lib::attr $k when ?])" }
            return "[lindex $k 1]([join [lindex $k 2] ,])"
        }
    }
}
proc ::cmp::keyed {node path} {
    set d [dict create]
    foreach k [lindex $node 3] {
        set key [cmp::key $k]
        if {[dict exists $d $key]} { error "$path/$key appears twice" }
        dict set d $key $k
    }
    return $d
}
proc ::cmp::same_numbers {path a b} {
    if {[llength $a] != [llength $b]} { cmp::miss "$path: [llength $b] entries committed, [llength $a] regenerated"; return 0 }
    foreach x $a y $b {
        if {abs($x - $y) > 1e-9 * max(abs($x), abs($y))} { cmp::miss "$path: committed $y, regenerated $x (must be equal)"; return 0 }
    }
    return 1
}
proc ::cmp::node {path ref new} {
    variable table_types; variable cap_attrs; variable time_attrs; variable U
    variable leak_attrs; variable power_types
    set kr [cmp::keyed $ref $path]; set kn [cmp::keyed $new $path]
    foreach key [dict keys $kr] { if {![dict exists $kn $key]} { cmp::miss "$path/$key: only in the regenerated file" } }
    foreach key [dict keys $kn] { if {![dict exists $kr $key]} { cmp::miss "$path/$key: only in the committed file" } }
    foreach key [dict keys $kr] {
        if {![dict exists $kn $key]} continue
        set r [dict get $kr $key]; set n [dict get $kn $key]
        set p "$path/$key"
        if {[lindex $r 0] ne [lindex $n 0]} { cmp::miss "$p: different statement kinds"; continue }
        switch -- [lindex $r 0] {
            a {
                set rv [lindex $r 2]; set nv [lindex $n 2]
                set num [expr {[string is double -strict $rv] && [string is double -strict $nv]}]
                set name [lindex $r 1]
                if {$name in $cap_attrs || $name in $time_attrs || $name in $leak_attrs || $name eq "area"} {
                    if {!$num} { cmp::miss "$p: not a number ('$nv' committed, '$rv' regenerated)"; continue }
                    if {$name in $leak_attrs} {
                        cmp::fig $p leak [expr {$rv * [lscale]}] [expr {$nv * [lscale]}]
                    } elseif {$name in $cap_attrs} {
                        cmp::fig $p cap [expr {$rv * [dict get $U ref cap]}] [expr {$nv * [dict get $U new cap]}]
                    } elseif {$name in $time_attrs} {
                        cmp::fig $p time [expr {$rv * [dict get $U ref time]}] [expr {$nv * [dict get $U new time]}]
                    } else { cmp::fig $p area $rv $nv }
                } elseif {$num} {
                    if {$rv != $nv} { cmp::miss "$p: committed $nv, regenerated $rv (must be equal)" }
                } elseif {$rv ne $nv} { cmp::miss "$p: committed '$nv', regenerated '$rv'" }
            }
            c {
                set ra [lindex $r 2]; set na [lindex $n 2]
                if {[llength $ra] != [llength $na]} { cmp::miss "$p: committed ($na), regenerated ($ra)"; continue }
                foreach x $ra y $na {
                    if {[string is double -strict $x] && [string is double -strict $y]} {
                        if {$x != $y} { cmp::miss "$p: committed ($na), regenerated ($ra)" ; break }
                    } elseif {[string trim $x] ne [string trim $y]} { cmp::miss "$p: committed ($na), regenerated ($ra)"; break }
                }
            }
            g {
                if {[lindex $r 1] in $table_types} { cmp::table $p $r $n
                } elseif {[lindex $r 1] in $power_types} { cmp::ptable $p $r $n
                } else { cmp::node $p $r $n }
            }
        }
    }
}
# a table: template, shape and indices equal; values times within the limit
proc ::cmp::table {p r n} {
    variable U
    if {[lindex $r 2] ne [lindex $n 2]} { cmp::miss "$p: template [lindex $n 2] committed, [lindex $r 2] regenerated" }
    set constraint [string match *_constraint [lindex $r 1]]
    set s2r [expr {$constraint ? [dict get $U ref time] : [dict get $U ref cap]}]
    set s2n [expr {$constraint ? [dict get $U new time] : [dict get $U new cap]}]
    set tr [lib::table $r [dict get $U ref time] [dict get $U ref time] $s2r]
    set tn [lib::table $n [dict get $U new time] [dict get $U new time] $s2n]
    if {![cmp::same_numbers "$p index_1" [dict get $tr i1] [dict get $tn i1]]} return
    if {![cmp::same_numbers "$p index_2" [dict get $tr i2] [dict get $tn i2]]} return
    set i 0
    foreach rr [dict get $tr values] nr [dict get $tn values] {
        set j 0
        foreach x $rr y $nr { cmp::fig "$p\[$i,$j\]" time $x $y; incr j }
        incr i
    }
}
# an internal energy table (one index, input transition): template and
# index equal; values energies within max(liberty_rel x |regenerated|, T energy abs)
proc ::cmp::ptable {p r n} {
    variable U
    if {[lindex $r 2] ne [lindex $n 2]} { cmp::miss "$p: template [lindex $n 2] committed, [lindex $r 2] regenerated" }
    set tr [lib::table $r [dict get $U ref cap] [dict get $U ref time]]
    set tn [lib::table $n [dict get $U new cap] [dict get $U new time]]
    if {![cmp::same_numbers "$p index_1" [dict get $tr i1] [dict get $tn i1]]} return
    if {[llength [dict get $tr i2]] || [llength [dict get $tn i2]]} { cmp::miss "$p: an index_2 in a power table"; return }
    set j 0
    foreach x [lindex [dict get $tr values] 0] y [lindex [dict get $tn values] 0] { cmp::fig "$p\[$j\]" energy $x $y; incr j }
}
proc check_lib {corners} {
    set ok 1; set lines {}
    foreach corner $corners {
        set cp [committed_lib $corner]; set bp [build_lib $corner]
        cmp::reset
        if {[catch {
            set R [lib::read_file $bp]
            set N [lib::read_file $cp]
            set ::cmp::U [dict create ref [lib::units $R] new [lib::units $N]]
            if {[lindex $R 2] ne [lindex $N 2]} { cmp::miss "library name: committed [lindex $N 2], regenerated [lindex $R 2]" }
            cmp::node "[lindex $R 2 0]" $R $N
            if {$::cmp::n == 0} { cmp::miss "no figures compared" }
        } err]} {
            lappend lines "$corner: cannot compare: $err"
            set ok 0
            continue
        }
        set w $::cmp::worst
        set m [llength $::cmp::misses]
        lappend lines "$corner: lib/[file tail $cp] vs build/lib/[file tail $bp]: $::cmp::n figures compared, $m off their limit"
        if {[lindex $w 1] ne ""} {
            lappend lines "$corner: closest to its limit: [lindex $w 1] committed [format %.6g [lindex $w 3]] regenerated [format %.6g [lindex $w 2]] ([format %.3g [expr {100*[lindex $w 0]}]] % of limit [format %.3g [lindex $w 4]])"
        }
        foreach x [lrange $::cmp::misses 0 19] { lappend lines "$corner: MISS $x" }
        if {$m > 20} { lappend lines "$corner: ... [expr {$m - 20}] more" }
        if {$m} { set ok 0 }
    }
    gate_end check-lib $ok $lines
}

# --- check-verilog: specify figures against the Liberty ----------------------
proc verilog_read {path cell} {
    set t [slurp $path]
    regsub -all {//[^\n]*} $t {} t
    if {![regexp "module\\s+$cell\\s*\\((\[^;\]*)\\)\\s*;" $t -> plist]} { error "$path: no module $cell (...);" }
    if {[regexp -all {\mendmodule\M} $t] != 1} { error "$path: not one endmodule" }
    regsub -all {`ifdef\s+USE_POWER_PINS|`endif} $plist { } plist
    set ports [regexp -all -inline {[A-Za-z_]\w*} $plist]
    set f [dict create ports $ports text $t]
    set num {(-?[0-9]+(?:\.[0-9]+)?)}
    set paths [regexp -all -inline "\\(\\s*(\\w+)\\s*=>\\s*(\\w+)\\s*\\)\\s*=\\s*\\(\\s*$num\\s*,\\s*$num\\s*\\)\\s*;" $t]
    dict set f paths {}
    foreach {- a b r fl} $paths { dict lappend f paths [list $a $b $r $fl] }
    set sh [regexp -all -inline "\\\$setuphold\\s*\\(\\s*(posedge|negedge)\\s+(\\w+)\\s*,\\s*(\\w+)\\s*,\\s*$num\\s*,\\s*$num\\s*\\)\\s*;" $t]
    dict set f setuphold {}
    foreach {- e c d s h} $sh { dict lappend f setuphold [list $e $c $d $s $h] }
    # every specify line must be one of the two forms read above
    if {[regexp {specify(.*?)endspecify} $t -> sp]} {
        foreach l [split $sp \n] {
            set l [string trim $l]
            if {$l eq ""} continue
            if {![regexp "^\\(\\s*\\w+\\s*=>\\s*\\w+\\s*\\)\\s*=\\s*\\(\\s*$num\\s*,\\s*$num\\s*\\)\\s*;$" $l]
                && ![regexp "^\\\$setuphold\\s*\\(\\s*(posedge|negedge)\\s+\\w+\\s*,\\s*\\w+\\s*,\\s*$num\\s*,\\s*$num\\s*\\)\\s*;$" $l]} {
                error "$path: specify line not read: $l"
            }
        }
    }
    return $f
}
# Icarus compiles the model with and without USE_POWER_PINS; every line it
# prints must match one of these explained patterns.
set ::iverilog_explained {
    {^\S+:\d+: warning: Timing checks are not supported\.\s*$}
    {Icarus Verilog parses $setuphold but does not check it; check-verilog reads its limits from the text}
}
proc iverilog_check {path} {
    set iv [need_tool iverilog]
    set out [file join [Troot] build lib iverilog_check_[pid].vvp]
    file mkdir [file dirname $out]
    set notes {}
    foreach defs {{} {-DUSE_POWER_PINS}} {
        if {[catch {exec $iv -g2005 -gspecify {*}$defs -o $out $path 2>@1} m]} {
            error "iverilog $defs $path failed: $m"
        }
        foreach l [split $m \n] {
            if {[string trim $l] eq ""} continue
            set why ""
            foreach {re w} $::iverilog_explained { if {[regexp $re $l]} { set why $w; break } }
            if {$why eq ""} { error "iverilog $defs $path printed: $l" }
            lappend notes "iverilog $defs: [file tail $l] (explained: $why)"
        }
    }
    file delete $out
    return [lsort -unique $notes]
}
proc check_verilog {cellsl} {
    set ok 1; set lines {}
    set corner [T liberty verilog_corner]
    foreach cell $cellsl {
        foreach {vp lp tag} [list [file join [Troot] cells $cell $cell.v] [committed_lib $corner] committed \
                                 [file join [Troot] build $cell $cell.v] [build_lib $corner] regenerated] {
            if {[catch {
                set v [verilog_read $vp $cell]
                foreach n [iverilog_check $vp] { lappend lines "$cell $tag: $n" }
                set sig [signal_ports $cell]
                set want [concat $sig [cell_supplies $cell]]
                if {[dict get $v ports] ne $want} { error "ports ([dict get $v ports]), want ($want)" }
                if {[kind $cell] ne "flop"} {
                    if {[llength [dict get $v paths]] || [llength [dict get $v setuphold]]} { error "a cell with no logic has a specify block" }
                    lappend lines "$cell $tag: [file tail $vp]: supply ports only, no specify: ok"
                } else {
                    set f [verilog_figures $lp $cell]
                    set clk [cell_get $cell clock]; set dat [cell_get $cell data]; set out [cell_get $cell out]
                    set ev [expr {[cell_get $cell edge] eq "rising" ? "posedge" : "negedge"}]
                    if {[llength [dict get $v paths]] != 1} { error "[llength [dict get $v paths]] module paths, want one ($clk => $out)" }
                    if {[llength [dict get $v setuphold]] != 1} { error "[llength [dict get $v setuphold]] \$setuphold checks, want one" }
                    lassign [lindex [dict get $v paths] 0] a b r fl
                    lassign [lindex [dict get $v setuphold] 0] e c d s h
                    if {$a ne $clk || $b ne $out} { error "module path ($a => $b), want ($clk => $out)" }
                    if {$e ne $ev || $c ne $clk || $d ne $dat} { error "\$setuphold($e $c, $d), want ($ev $clk, $dat)" }
                    set bad {}
                    foreach {n got} [list rise $r fall $fl setup $s hold $h] {
                        set exp [ns3 [dict get $f $n]]
                        lappend lines "$cell $tag: $n Verilog $got ns, Liberty [file tail $lp] $exp ns (at [ns3 [dict get $f slew]] ns $clk transition)"
                        if {$got ne $exp} { lappend bad $n }
                    }
                    if {[llength $bad]} { error "[join $bad {, }] differ from the Liberty" }
                }
            } err]} {
                lappend lines "$cell $tag: MISS [file tail $vp]: $err"
                set ok 0
            }
        }
    }
    gate_end check-verilog $ok $lines
}

# --- check-lef: committed LEF equals the regenerated one ------------------
# Normalised: '#' comments removed, runs of blanks made one space, lines
# trimmed, empty lines dropped.  Nothing else is normalised.
proc lef_norm {text} {
    set out {}
    foreach l [split $text \n] {
        regsub {#.*$} $l {} l
        regsub -all {\s+} [string trim $l] { } l
        if {$l ne ""} { lappend out $l }
    }
    return $out
}
proc lef_sane {path cell} {
    set t [slurp $path]
    lef_size $path $cell
    if {![regexp {\nEND LIBRARY\s*$} $t]} { error "$path: no END LIBRARY at its end (truncated?)" }
    foreach p [concat [signal_ports $cell] {VPWR VGND}] {
        set body [between $t "\\n\\s*PIN\\s+$p\\s*\\n" "\\n\\s*END\\s+$p\\s*\\n"]
        if {![regexp {RECT} $body]} {
            error "$path: no PIN $p with a RECT"
        }
    }
}
proc check_lef {cellsl} {
    set ok 1; set lines {}
    foreach cell $cellsl {
        set cp [file join [Troot] cells $cell $cell.lef]; set bp [file join [Troot] build $cell $cell.lef]
        if {[catch {
            lef_sane $bp $cell
            lef_sane $cp $cell
            set a [lef_norm [slurp $bp]]; set b [lef_norm [slurp $cp]]
            set diff {}
            for {set i 0} {$i < max([llength $a], [llength $b])} {incr i} {
                if {[lindex $a $i] ne [lindex $b $i]} { lappend diff $i }
            }
            if {[llength $diff]} {
                set i [lindex $diff 0]
                error "[llength $diff] of [llength $a] lines differ; first, normalised line [expr {$i+1}]: committed '[lindex $b $i]', regenerated '[lindex $a $i]'"
            }
            lappend lines "$cell: cells/$cell/$cell.lef equals build/$cell/$cell.lef ([llength $a] normalised lines)"
        } err]} {
            lappend lines "$cell: MISS $err"
            set ok 0
        }
    }
    gate_end check-lef $ok $lines
}

# --- check-datasheet: committed datasheet against the regenerated one -------
# cells/C/datasheet.md against build/C/datasheet.md, line by line.  In both,
# each run record (datasheet_run_records: dates, md5 of a netlist, the
# commit) is replaced by "<run record>" and counted, not compared; the rest
# of the line is.  A table row is compared entry by entry under its header;
# any other line as one entry.  An entry agrees when its words are the same
# and each figure lies within fig::limit (flow/figures.tcl: its rounding,
# T limit liberty_rel, and check-lib's absolute limit for a time,
# capacitance, energy or leakage figure, its unit printed after it or at the
# end of its column's header).  Every disagreement is a MISS naming the
# datasheet, the line, the section, the row and column, and both figures.
proc ds_mask {line nvar} {
    upvar 1 $nvar n
    foreach re [datasheet_run_records] { incr n [regsub -all $re $line {<run record>} line] }
    return $line
}
proc ds_cells {line} { return [lmap e [split [string range [string trim $line] 1 end-1] |] { string trim $e }] }
proc ds_is_row {line} { set t [string trim $line]; return [expr {[string index $t 0] eq "|" && [string length $t] > 1 && [string index $t end] eq "|"}] }
# disagreements of committed text C with regenerated text R (CNAME: the
# committed file's name in the messages); returns {misses figures records worst}
proc ds_diffs {c r cname} {
    set cl [split [string trimright $c \n] \n]; set rl [split [string trimright $r \n] \n]
    set misses {}; set nfig 0; set nrec 0; set worst {0 "" "" 0 ""}
    if {[llength $cl] != [llength $rl]} { lappend misses "$cname: [llength $cl] lines committed, [llength $rl] regenerated" }
    set sec ""; set sub ""; set head {}; set prev_row 0
    for {set i 0} {$i < min([llength $cl], [llength $rl])} {incr i} {
        set nc 0; set nr 0
        set a [ds_mask [lindex $cl $i] nc]; set b [ds_mask [lindex $rl $i] nr]
        incr nrec $nr
        if {[regexp {^## (.*)} $b -> t]} { set sec $t; set sub "" }
        if {[regexp {^### (.*)} $b -> t]} { set sub $t }
        set where "$cname line [expr {$i + 1}] ([expr {$sub eq "" ? "section '$sec'" : "section '$sec', '$sub'"}]"
        set row [ds_is_row $b]
        if {$row && !$prev_row} { set head [ds_cells $b] }
        set prev_row $row
        if {$row && [ds_is_row $a]} {
            set ae [ds_cells $a]; set be [ds_cells $b]
            if {[llength $ae] != [llength $be]} { lappend misses "$where, table row '[lindex $be 0]'): [llength $ae] entries committed, [llength $be] regenerated"; continue }
            foreach x $ae y $be h $head k [lsearch -all $be *] {
                set w0 [lindex $worst 0]
                set ds [fig::entry_diffs $x $y [fig::unit_of_header $h] worst]
                if {[lindex $worst 0] != $w0} { set worst [list {*}[lrange $worst 0 3] "$where, row '[lindex $be 0]', column '$h')"] }
                incr nfig [llength [fig::numbers $y]]
                foreach d $ds { lappend misses "$where, row '[lindex $be 0]', column '$h'): [fig::say $d]" }
            }
        } else {
            set w0 [lindex $worst 0]
            set ds [fig::entry_diffs $a $b "" worst]
            if {[lindex $worst 0] != $w0} { set worst [list {*}[lrange $worst 0 3] "$where)"] }
            incr nfig [llength [fig::numbers $b]]
            foreach d $ds { lappend misses "$where): [fig::say $d]" }
        }
    }
    return [list $misses $nfig $nrec $worst]
}
proc check_datasheet {cellsl} {
    set ok 1; set lines {}
    foreach cell $cellsl {
        set cp [file join [Troot] cells $cell datasheet.md]; set bp [file join [Troot] build $cell datasheet.md]
        set cname cells/$cell/datasheet.md
        if {[catch {
            foreach p [list $bp $cp] { if {![file exists $p]} { error "missing $p" } }
            set r [slurp $bp]; set c [slurp $cp]
            if {![regexp "^# $cell\n" $r]} { error "$bp does not start with '# $cell' (not a datasheet the writer wrote)" }
            if {[string trim $c] eq ""} { error "$cname is empty" }
            lassign [ds_diffs $c $r $cname] misses nfig nrec worst
            lappend lines "$cell: $cname against build/$cell/datasheet.md: [llength [split [string trimright $r \n] \n]] lines, $nfig figures compared, $nrec run records (dates, md5, commit) told apart and not compared"
            if {[lindex $worst 4] ne ""} {
                lassign $worst q x y lim at
                lappend lines "$cell: closest to its limit: $at: committed $x, regenerated $y ([format %.3g [expr {100*$q}]] % of limit [format %.4g $lim])"
            } elseif {$nfig} { lappend lines "$cell: every figure equals the regenerated one" }
            foreach m $misses { lappend lines "$cell: MISS $m" }
            if {[llength $misses]} { set ok 0 }
        } err]} {
            lappend lines "$cell: MISS $err"
            set ok 0
        }
    }
    gate_end check-datasheet $ok $lines
}

# --- check-arc: an independent re-simulation against the committed Liberty ----
# Reads build/CELL/resim_CORNER.dict (written by the re-simulation of
# flow/char.tcl): cell corner command date points {POINT ...}, SI units, each
# POINT one of
#   {arc {CLK OUT TYPE} table T slew S load L value V}   T a delay table
#   {arc {CLK PIN TYPE} table T slew S dslew DS value V} T rise_constraint or
#        fall_constraint of a setup_*/hold_* timing group of PIN
#   {pin PIN cap C}                                      the pin's capacitance
# and compares it with lib/<lib>.lib (tables interpolated bilinearly at the
# point).  Limits: delays |V - table| <= max(arc_rel x |table|, arc_abs) (the
# specification's); constraints the same or, when larger, the resolution of
# the two methods that found them (check_arc_resolution, from the template);
# capacitances max(arc_rel x |C|, T liberty cap_abs).  Every entry type of the
# cell's Liberty (each table of each timing group, each input capacitance)
# needs a point: a type with none is a miss.
proc check_arc {cell corner} {
    set ok 1; set lines {}
    set rp [file join [Troot] build $cell resim_$corner.dict]
    set d [slurp $rp]
    if {[catch {dict size $d}]} { error "$rp: not a Tcl dict" }
    foreach k {cell corner command points} { if {![dict exists $d $k]} { error "$rp: no key '$k'" } }
    if {[dict get $d cell] ne $cell || [dict get $d corner] ne $corner} { error "$rp: made for [dict get $d cell] [dict get $d corner]" }
    if {![llength [dict get $d points]]} { error "$rp: no points" }
    lappend lines "re-simulation: [dict get $d command][expr {[dict exists $d date] ? " ([dict get $d date])" : ""}]"
    set L [lib::read_file [committed_lib $corner]]
    set u [lib::units $L]
    set c [lib::group $L cell $cell]
    set types [check_arc_types $c]
    set seen [dict create]
    foreach pt [dict get $d points] {
        if {[catch {dict size $pt}]} { error "$rp: a point is not a dict: '$pt'" }
        if {[dict exists $pt pin]} {
            lassign [check_arc_cap $rp $c $u $pt] pass line key
        } else {
            lassign [check_arc_table $rp $c $u $pt $cell] pass line key
        }
        dict set seen $key 1
        lappend lines "[expr {$pass ? {} : {MISS }}]$line"
        if {!$pass} { set ok 0 }
    }
    foreach t $types {
        if {![dict exists $seen $t]} {
            lappend lines "MISS no re-simulated point for the Liberty's [check_arc_type_name $t]"
            set ok 0
        }
    }
    dict for {k -} $seen {
        if {$k ni $types} { error "$rp: a point of [check_arc_type_name $k], which lib/[libname $corner].lib does not hold" }
    }
    lappend lines "entry types of $cell in lib/[libname $corner].lib: [llength $types], with a re-simulated point: [llength [lmap t $types {if {![dict exists $seen $t]} continue; set t}]]"
    gate_end check-arc $ok $lines
}
# the entry types of a cell's Liberty group: {timing FROM TO TYPE TABLE} for
# each table of each timing group, {pin PIN cap} for each input pin's
# capacitance
proc check_arc_types {c} {
    set out {}
    foreach p [lib::groups $c pin] {
        set pin [lindex $p 2 0]
        if {[lib::attr $p direction ""] eq "input"} {
            lib::attr $p capacitance
            lappend out [list pin $pin cap]
        }
        foreach t [lib::groups $p timing] {
            foreach g [lindex $t 3] {
                if {[lindex $g 0] ne "g"} continue
                lappend out [list timing [lib::attr $t related_pin] $pin [lib::attr $t timing_type] [lindex $g 1]]
            }
        }
    }
    return $out
}
proc check_arc_type_name {t} {
    if {[lindex $t 0] eq "pin"} { return "capacitance of pin [lindex $t 1]" }
    lassign $t - from to type table
    return "$table of $from->$to $type"
}
proc check_arc_num {rp pt keys} {
    foreach k $keys {
        if {![dict exists $pt $k]} { error "$rp: a point has no '$k': $pt" }
        set v [dict get $pt $k]
        if {![string is double -strict $v] || [string match -nocase *n* $v]} { error "$rp: $k '$v' is not a number" }
    }
}
# a capacitance point: {pass line type}
proc check_arc_cap {rp c u pt} {
    check_arc_num $rp $pt cap
    set pin [dict get $pt pin]
    set p [lib::group $c pin $pin]
    set tv [expr {[lib::num [lib::attr $p capacitance]] * [dict get $u cap]}]
    set v [dict get $pt cap]
    set lim [expr {max([T limit arc_rel] * abs($tv), [T liberty cap_abs])}]
    set dd [expr {abs($v - $tv)}]
    set pass [expr {$dd <= $lim}]
    set f {format %.5g}
    return [list $pass "pin $pin capacitance: re-simulated [{*}$f [expr {$v/1e-15}]] fF, Liberty [{*}$f [expr {$tv/1e-15}]] fF (off [{*}$f [expr {$dd/1e-15}]] fF, limit [{*}$f [expr {$lim/1e-15}]] fF = max([T limit arc_rel] x Liberty, cap_abs [{*}$f [expr {[T liberty cap_abs]/1e-15}]] fF))" [list pin $pin cap]]
}
# a table point (delay or constraint): {pass line type}
proc check_arc_table {rp c u pt cell} {
    foreach k {arc table value slew} { if {![dict exists $pt $k]} { error "$rp: a point has no '$k': $pt" } }
    if {[llength [dict get $pt arc]] != 3} { error "$rp: arc '[dict get $pt arc]' is not {FROM TO TYPE}" }
    lassign [dict get $pt arc] from to type
    set t [dict get $pt table]
    set f {format %.5g}
    if {$t in {cell_rise cell_fall rise_transition fall_transition}} {
        check_arc_num $rp $pt {slew load value}
        set x2 [dict get $pt load]; set s2 [dict get $u cap]
        set where "load [{*}$f [expr {$x2/1e-15}]] fF"
    } elseif {$t in {rise_constraint fall_constraint}} {
        if {![regexp {^(setup|hold)_} $type]} { error "$rp: $t of a '$type' timing group" }
        check_arc_num $rp $pt {slew dslew value}
        set x2 [dict get $pt dslew]; set s2 [dict get $u time]
        set where "$to transition [{*}$f [expr {$x2/1e-9}]] ns"
    } else {
        error "$rp: table '$t' is not one check-arc compares"
    }
    set tab [lib::table [lib::one [lib::timing [lib::group $c pin $to] $from $type] $t] \
                [dict get $u time] [dict get $u time] $s2]
    set tv [lib::interp2 $tab [dict get $pt slew] $x2]
    set v [dict get $pt value]
    set rel [expr {[T limit arc_rel] * abs($tv)}]
    set lim [expr {max($rel, [T limit arc_abs])}]
    set why ""
    if {$t in {rise_constraint fall_constraint}} {
        lassign [check_arc_resolution $type [dict get $pt slew] $x2 $cell] rc rr
        set why " = max([T limit arc_rel] x |table| [{*}$f [expr {$rel/1e-12}]] ps, arc_abs, resolution: char bisection [{*}$f [expr {$rc/1e-12}]] ps, re-simulation scan [{*}$f [expr {$rr/1e-12}]] ps)"
        set lim [expr {max($lim, $rc, $rr)}]
        if {[dict exists $pt resolution]} {
            check_arc_num $rp $pt resolution
            if {[dict get $pt resolution] > $rr * (1 + 1e-6)} {
                error "$rp: $t of $from->$to $type: the scan's bracket [dict get $pt resolution] s is wider than its resolution $rr s"
            }
        }
    }
    set dd [expr {abs($v - $tv)}]
    set pass [expr {$dd <= $lim}]
    set line "$from->$to [expr {$t in {rise_constraint fall_constraint} ? "$type " : ""}]$t at slew [format %.4g [expr {[dict get $pt slew]/1e-9}]] ns $where: re-simulated [{*}$f [expr {$v/1e-9}]] ns, table [{*}$f [expr {$tv/1e-9}]] ns (off [format %.3g [expr {$dd/1e-12}]] ps, limit [format %.3g [expr {$lim/1e-12}]] ps$why)"
    return [list $pass $line [list timing $from $to $type $t]]
}
# The resolution of the two methods that find a setup or hold time at PCLK
# transition SLEW and D transition DSLEW of CELL, from the template: {char rescan}.
# char: the bisection's last bracket, (pass - fail end) / 2^bisect_steps;
# re-simulation: the scan's last bracket, (pass - fail end) / ((n - 1)
# (n + 1)^(passes - 1)) for T char resim_scan {n passes}.  Both start from
# the bracket T char KIND_bracket in PCLK periods, the hold one's failing end
# raised to 1.5 D ramps less T char hold_lead periods when that is later (a
# D pulse holding the captured value needs room for its ramps).
proc check_arc_resolution {type slew dslew cell} {
    if {[info commands char_freq] eq ""} { source [file join [Troot] flow char.tcl] }
    if {![regexp {^(setup|hold)_} $type -> kind]} { error "no resolution for timing type '$type'" }
    set per [expr {1.0 / [char_freq $cell $slew]}]
    lassign [T char ${kind}_bracket] bf bp
    set lo [expr {$bf * $per}]; set hi [expr {$bp * $per}]
    if {$kind eq "hold"} { set lo [expr {max($lo, 1.5*[sp_ramp $dslew] - [T char hold_lead]*$per)}] }
    lassign [T char resim_scan] n np
    set rc [expr {($hi - $lo) / 2.0**[T char bisect_steps]}]
    set rr [expr {($hi - $lo) / (($n - 1.0) * ($n + 1.0)**($np - 1))}]
    return [list $rc $rr]
}

# --- check-energy: every energy figure and power entry against the re-simulation ---
# Reads build/CELL/energy_CORNER.dict (flow/energy.tcl, the main session),
# build/CELL/eresim_CORNER.dict (flow/energy.tcl -resim, its own benches)
# and lib/<lib>.lib (committed).  Three parts, each figure within
# max(arc_rel x |main or Liberty figure|, floor), the floors T energy abs (J)
# and T energy leak_abs (W) (times: limit arc_abs s):
#  1. every figure of the main session (each frequency, segment and part,
#     each held state's leakage and the greatest of them) against the
#     re-simulation's, at the frequencies where Q followed D in both benches
#     (the others are listed as not compared; one inside T pclk f_min ..
#     f_max is a miss).  A square-clocked flop's also: the clock driver's
#     supply and the unloaded chain's (clock_supply, clock_unloaded) and the
#     clock pin's measured 20-80 % rise and fall at each frequency; the
#     ideal source's and the sine clock's figures; at each crossover
#     transition every figure, the series resistor, the pin's measured rise
#     and fall and the part added over the sharp point (total, clock, VPWR
#     of each segment; floor T energy added_abs) (a crossover point, the
#     ideal source or the sine clock where Q did not follow D in either
#     bench is a miss, as are crossover transitions that the two dicts do
#     not both hold);
#  2. every power entry of the cell's Liberty (leakage_power per state,
#     cell_leakage_power, internal_power of the clock pin per state and of
#     the output, rise and fall, at each index point) against the same
#     entry derived here from the re-simulation (the decomposition is
#     written again here, not taken from the writer; a square-clocked
#     flop's from the crossover run of that clock transition, energy_at);
#  3. the Liberty reproduces the main session's per-cycle energies: at each
#     index point, internal energy plus leakage times the period against
#     the measured idle (each held D) and active energies.
# Every power entry of the Liberty needs a compared point: one without is a miss.
proc check_energy {cell corner} {
    set ok 1; set lines {}
    set m [energy_read $cell $corner]
    set rp [file join [Troot] build $cell eresim_$corner.dict]
    set r [energy_check_dict [slurp $rp] $rp $cell $corner]
    if {![dict exists $r netlist md5] || [dict get $r netlist md5] ne [dict get $m netlist md5]} {
        error "$rp was made on another netlist than [energy_path $cell $corner]"
    }
    set sq [expr {[sp_clocking $cell] eq "square"}]
    set clk [cell_get $cell clock]
    set rel [T limit arc_rel]
    set fe [T energy abs]; set fl [T energy leak_abs]
    lappend lines "main session: [dict get $m run command] ([dict get $m run date]); re-simulation: [dict get $r command] ([dict get $r date])"
    lappend lines "limit: max($rel x |figure|, [format %g [expr {$fe/1e-15}]] fJ) for energies, max($rel x |figure|, [format %g [expr {$fl/1e-9}]] nW) for leakage[expr {$sq ? [format ", max(%s x |figure|, %g fJ) for the parts a crossover transition adds, max(%s x |figure|, %g ps) for times" $rel [expr {[T energy added_abs]/1e-15}] $rel [expr {[T limit arc_abs]/1e-12}]] : {}}]"
    # 1. figures
    set n 0
    set xk [expr {$sq ? {clock_supply clock_unloaded} : {}}]
    foreach f [dict get $m freqs] {
        if {![dict exists $r energy $f]} { error "$rp: no figures at $f Hz" }
        set inr [expr {$f >= [T pclk f_min]*(1-1e-9) && $f <= [T pclk f_max]*(1+1e-9)}]
        set fm [dict get $m energy $f follows]; set fr [dict get $r energy $f follows]
        if {!($fm && $fr)} {
            set why "Q did not follow D in [expr {$fm ? {the re-simulation} : ($fr ? {the main session} : {both benches})}]"
            if {$inr} { lappend lines "MISS $f Hz: $why, inside [T pclk f_min] .. [T pclk f_max] Hz"; set ok 0 } else {
                lappend lines "$f Hz: not compared: $why (outside [T pclk f_min] .. [T pclk f_max] Hz)"
            }
            continue
        }
        lassign [ce_segs "$f Hz" [dict get $m energy $f] [dict get $r energy $f] $xk $rel $fe] pass k ml
        incr n $k
        if {!$pass} { set ok 0; lappend lines {*}$ml }
        set t [dict get $m energy $f toggle total]; set tr [dict get $r energy $f toggle total]
        lappend lines [format "%s Hz: %d figures compared; e.g. active %.4g fJ, re-simulated %.4g fJ" $f $k [expr {$t/1e-15}] [expr {$tr/1e-15}]]
    }
    if {$sq} {
        lassign [ce_square $m $r $rel $fe] pass k ml
        incr n $k
        if {!$pass} { set ok 0 }
        lappend lines {*}$ml
    }
    lassign [ce_alt_hold $cell $m $r $rel $fe] pass k ml
    incr n $k
    if {!$pass} { set ok 0 }
    lappend lines {*}$ml
    set lw {}
    foreach lv {trough peak} {
        foreach b {0 1} {
            foreach k {total pclk vpwr} {
                set a [dict get $m leakage $lv $b $k]; set x [dict get $r leakage $lv $b $k]
                lassign [ce_cmp $a $x $rel $fl] pass lim
                incr n
                set line [format "leakage %s %s D=%s %s: main %.5g nW, re-simulated %.5g nW (limit %.3g nW)" $clk $lv $b $k [expr {$a/1e-9}] [expr {$x/1e-9}] [expr {$lim/1e-9}]]
                if {!$pass} { set ok 0; set line "MISS $line" }
                if {$k eq "total"} { lappend lines $line; lappend lw $x } elseif {!$pass} { lappend lines $line }
            }
        }
    }
    # the greatest of the held states, against the re-simulation's greatest
    set a [dict get $m leak_worst]; set x [lib::greatest $lw]
    lassign [ce_cmp $a $x $rel $fl] pass lim
    incr n
    set line [format "greatest leakage of the held states: main %.5g nW, re-simulated %.5g nW (limit %.3g nW)" [expr {$a/1e-9}] [expr {$x/1e-9}] [expr {$lim/1e-9}]]
    if {!$pass} { set ok 0; set line "MISS $line" }
    lappend lines $line "figures compared with the re-simulation: $n"
    # 2. and 3. the Liberty
    set L [lib::read_file [committed_lib $corner]]
    set u [lib::units $L]
    set es [dict get $u cap]; set ls [lscale]
    set c [lib::group $L cell $cell]
    set dat [cell_get $cell data]; set out [cell_get $cell out]
    set vdd [Tcorner $corner vdd]
    set seen 0; set total 0
    # leakage per state
    set lk [dict create]
    foreach g [lib::groups $c leakage_power] {
        incr total
        set st [ce_when [lib::attr $g when] [list $clk $dat $out]]
        set lv [expr {[dict get $st $clk] ? "peak" : "trough"}]; set b [dict get $st $dat]
        if {[dict get $st $out] != $b} { error "leakage_power when '[lib::attr $g when]': the cell holds $out = $dat" }
        set v [expr {[lib::num [lib::attr $g value]] * $ls}]
        dict set lk $lv $b $v
        lassign [ce_cmp $v [dict get $r leakage $lv $b total] $rel $fl] pass lim
        incr seen
        set line [format "Liberty leakage_power when \"%s\": %.5g nW, re-simulated %.5g nW (limit %.3g nW)" [lib::attr $g when] [expr {$v/1e-9}] [expr {[dict get $r leakage $lv $b total]/1e-9}] [expr {$lim/1e-9}]]
        if {!$pass} { set ok 0; set line "MISS $line" }
        lappend lines $line
    }
    foreach lv {trough peak} { foreach b {0 1} { if {![dict exists $lk $lv $b]} { error "the Liberty has no leakage_power for $clk $lv, $dat=$b" } } }
    incr total
    set cl [expr {[lib::num [lib::attr $c cell_leakage_power]] * $ls}]
    set rl [expr {([dict get $r leakage trough 0 total] + [dict get $r leakage trough 1 total] + [dict get $r leakage peak 0 total] + [dict get $r leakage peak 1 total]) / 4.0}]
    lassign [ce_cmp $cl $rl $rel $fl] pass lim
    incr seen
    set line [format "Liberty cell_leakage_power: %.5g nW, re-simulated mean of the four states %.5g nW (limit %.3g nW)" [expr {$cl/1e-9}] [expr {$rl/1e-9}] [expr {$lim/1e-9}]]
    if {!$pass} { set ok 0; set line "MISS $line" }
    lappend lines $line
    # internal power of the clock pin, per held D (less the clock's switching
    # energy per transition, clock_switching, from the main dict's cpin)
    set load [dict get $m load]
    set csw [clock_switching $cell $m]
    set clkint [dict create]
    foreach g [lib::groups [lib::group $c pin $clk] internal_power] {
        set st [ce_when [lib::attr $g when] [list $dat $out]]
        set b [dict get $st $dat]
        if {[dict get $st $out] != $b} { error "internal_power when '[lib::attr $g when]' on $clk: the cell holds $out = $dat" }
        foreach tt {rise_power fall_power} half {rise_half fall_half} {
            incr total
            set tab [lib::table [lib::one $g $tt] $es [dict get $u time]]
            set vals [lindex [dict get $tab values] 0]
            dict set clkint $b $tt [list [dict get $tab i1] $vals]
            foreach s [dict get $tab i1] v $vals {
                lassign [ce_at $cell $r $s] en T f at
                set lr [expr {([dict get $r leakage trough $b total] + [dict get $r leakage peak $b total]) / 2.0}]
                set want [expr {[dict get $en idle$b $half] - $lr * $T / 2.0 - $csw}]
                lassign [ce_cmp $v $want $rel $fe] pass lim
                set line [format "Liberty %s internal_power when \"%s\" %s at %g Hz%s: %.5g fJ, re-simulated %.5g fJ (limit %.3g fJ)" $clk [lib::attr $g when] $tt $f $at [expr {$v/1e-15}] [expr {$want/1e-15}] [expr {$lim/1e-15}]]
                if {!$pass} { set ok 0; set line "MISS $line" }
                lappend lines $line
            }
            incr seen
        }
    }
    foreach b {0 1} { if {![dict exists $clkint $b]} { error "the Liberty has no internal_power on $clk for $dat=$b" } }
    # internal power of the output, related to the clock
    set qint [dict create]
    foreach g [lib::groups [lib::group $c pin $out] internal_power] {
        if {[lib::attr $g related_pin ""] ne $clk} { error "internal_power on $out related to '[lib::attr $g related_pin ""]', not $clk" }
        foreach tt {rise_power fall_power} e {rise fall} {
            incr total
            set tab [lib::table [lib::one $g $tt] $es [dict get $u time]]
            set vals [lindex [dict get $tab values] 0]
            dict set qint $tt [list [dict get $tab i1] $vals]
            foreach s [dict get $tab i1] v $vals {
                lassign [ce_at $cell $r $s] en T f at
                set base [expr {([dict get $en idle0 total] + [dict get $en idle1 total]) / 2.0}]
                set want [expr {[dict get $en toggle $e] - $base - $load * $vdd * $vdd / 2.0}]
                lassign [ce_cmp $v $want $rel $fe] pass lim
                set line [format "Liberty %s internal_power (related %s) %s at %g Hz%s: %.5g fJ, re-simulated %.5g fJ (limit %.3g fJ)" $out $clk $tt $f $at [expr {$v/1e-15}] [expr {$want/1e-15}] [expr {$lim/1e-15}]]
                if {!$pass} { set ok 0; set line "MISS $line" }
                lappend lines $line
            }
            incr seen
        }
    }
    if {![dict size $qint]} { error "the Liberty has no internal_power on $out" }
    # every power group of the cell is one of those compared
    set pg 0
    foreach p [lib::groups $c pin] { incr pg [llength [lib::groups $p internal_power]] }
    set known [expr {[dict size $clkint] + 1}]
    if {$pg != $known} { error "the cell has $pg internal_power groups, of which $known were compared" }
    lappend lines "power entries of $cell in lib/[libname $corner].lib: $total, with a re-simulated point: $seen"
    if {$seen != $total} { set ok 0; lappend lines "MISS [expr {$total - $seen}] power entries without a re-simulated point" }
    # 3. the Liberty reproduces the measured energies
    set lkd [dict get $lk]
    foreach s [lindex [dict get $clkint 0 rise_power] 0] {
        lassign [ce_at $cell $m $s] en T f at
        set in {}
        foreach b {0 1} {
            set ri [lib::interp1 {*}[dict get $clkint $b rise_power] $s]
            set fa [lib::interp1 {*}[dict get $clkint $b fall_power] $s]
            set lb [expr {([dict get $lk trough $b] + [dict get $lk peak $b]) / 2.0}]
            set lib_idle [expr {$ri + $fa + 2.0 * $csw + $lb * $T}]
            lappend in [expr {$ri + $fa}]
            set meas [dict get $en idle$b total]
            lassign [ce_cmp $lib_idle $meas $rel $fe] pass lim
            set line [format "Liberty idle energy (%s=%s) at %g Hz%s: internal %.5g fJ + clock switching %.5g fJ + leakage x T %.5g fJ = %.5g fJ, measured %.5g fJ (limit %.3g fJ)" $dat $b $f $at [expr {($ri+$fa)/1e-15}] [expr {2.0*$csw/1e-15}] [expr {$lb*$T/1e-15}] [expr {$lib_idle/1e-15}] [expr {$meas/1e-15}] [expr {$lim/1e-15}]]
            if {!$pass} { set ok 0; set line "MISS $line" }
            lappend lines $line
        }
        set qr [lib::interp1 {*}[dict get $qint rise_power] $s]
        set qf [lib::interp1 {*}[dict get $qint fall_power] $s]
        set lib_act [expr {([lindex $in 0] + [lindex $in 1]) / 2.0 + 2.0 * $csw + ($qr + $qf) / 2.0 + $load * $vdd * $vdd / 2.0 + $cl * $T}]
        set meas [dict get $en toggle total]
        lassign [ce_cmp $lib_act $meas $rel $fe] pass lim
        set line [format "Liberty active energy at %g Hz%s: clock internal %.5g + clock switching %.5g + output internal %.5g + load C V^2/2 %.5g + cell leakage x T %.5g = %.5g fJ, measured %.5g fJ (limit %.3g fJ)" $f $at \
            [expr {([lindex $in 0] + [lindex $in 1]) / 2.0 / 1e-15}] [expr {2.0 * $csw / 1e-15}] [expr {($qr + $qf) / 2.0 / 1e-15}] [expr {$load * $vdd * $vdd / 2.0 / 1e-15}] [expr {$cl * $T / 1e-15}] [expr {$lib_act/1e-15}] [expr {$meas/1e-15}] [expr {$lim/1e-15}]]
        if {!$pass} { set ok 0; set line "MISS $line" }
        lappend lines $line
    }
    gate_end check-energy $ok $lines
}
# A figure A against the reference B: {pass limit}, limit max(rel |A|, floor)
proc ce_cmp {a b rel floor} {
    set lim [expr {max($rel * abs($a), $floor)}]
    return [list [expr {abs($a - $b) <= $lim}] $lim]
}
# the energies of an energy dict E at the Liberty's clock transition S:
# {segments T f words}: a sine-clocked flop's at the frequency of the sine
# of that transition; a square-clocked flop's the crossover run of that
# transition (energy_at), f its frequency, WORDS naming the transition
proc ce_at {cell e s} {
    if {[sp_clocking $cell] eq "sine"} {
        set f [energy_freq_at $e $s]
        return [list [dict get $e energy $f] [expr {1.0/$f}] $f ""]
    }
    lassign [energy_at $cell $e $s] en T
    return [list $en $T [dict get $e crossover_f] [format " (%s transition %g s)" [cell_get $cell clock] $s]]
}
# a number of dict D at PATH (error when missing or not finite; WHAT names the dict)
proc ce_num {d what args} {
    if {![dict exists $d {*}$args]} { error "$what: no [join $args { }]" }
    set v [dict get $d {*}$args]
    if {![string is double -strict $v] || [string match -nocase *n* $v]} { error "$what: [join $args { }] '$v' is not a number" }
    return $v
}
# the segment figures of one entry, main A against re-simulation B (dicts
# seg -> key -> J), the keys of energy_keys and XK besides: {ok n lines},
# LINES the misses, labelled WHAT
proc ce_segs {what a b xk rel floor} {
    set ok 1; set n 0; set lines {}
    foreach seg {idle0 idle1 toggle} {
        foreach k [concat [energy_keys $seg] $xk] {
            set x [ce_num $a "main, $what" $seg $k]; set y [ce_num $b "re-simulation, $what" $seg $k]
            lassign [ce_cmp $x $y $rel $floor] pass lim
            incr n
            if {!$pass} {
                set ok 0
                lappend lines [format "MISS %s %s %s: main %.5g fJ, re-simulated %.5g fJ (off %.3g fJ, limit %.3g fJ)" $what $seg $k [expr {$x/1e-15}] [expr {$y/1e-15}] [expr {abs($x-$y)/1e-15}] [expr {$lim/1e-15}]]
            }
        }
    }
    return [list $ok $n $lines]
}
# a sine-clocked row's alt clock shape and keeper-held nodes (the row's
# `alt` and `hold`; flow/energy.tcl en_alt, en_hold), main M against
# re-simulation R: the alt figures segment by segment, the lower shape of
# each segment by the re-simulation's own figures against the session's
# verdict, and each held node's least voltage at T pclk f_min (relative limit
# REL, no floor): {ok n lines}
proc ce_alt_hold {cell m r rel fe} {
    set ok 1; set n 0; set lines {}
    set row [T cell $cell]
    set fmin [format %.6g [T pclk f_min]]
    if {[dict exists $row alt]} {
        foreach d [list $m $r] w {main re-simulation} { if {![dict exists $d alt]} { error "$w: no figures of the alt clock ([dict get $row alt])" } }
        set a [dict get $row alt]
        set own [cell_get $cell clocking]
        if {![dict exists $m alt freqs] || ![llength [dict get $m alt freqs]]} { error "main: no frequencies of the alt clock" }
        foreach f [dict get $m alt freqs] {
            if {![dict exists $r alt $f]} { error "re-simulation: no alt clock figures at $f Hz" }
            lassign [ce_segs "$a clock at $f Hz" [dict get $m alt $f energy] [dict get $r alt $f] {clock_supply clock_unloaded} $rel $fe] pass k ml
            incr n $k
            if {!$pass} { set ok 0; lappend lines {*}$ml }
            lappend lines [format "%s clock at %s Hz: %d figures compared; e.g. active %.4g fJ, re-simulated %.4g fJ" $a $f $k \
                [expr {[dict get $m alt $f energy toggle total]/1e-15}] [expr {[dict get $r alt $f toggle total]/1e-15}]]
            foreach d [list $m $r] w {main re-simulation} k [list [list alt $f ctq] [list alt $f ctq]] {
                if {![dict exists $d {*}$k] || [llength [dict get $d {*}$k]] != 2} { error "$w: no clock-to-Q {rise fall} of the alt clock at $f Hz" }
            }
            set mc [dict get $m alt $f ctq]; set rc [dict get $r alt $f ctq]
            lassign [ce_times "$a clock at $f Hz, clock-to-Q" [dict create rise [lindex $mc 0] fall [lindex $mc 1]] [dict create rise [lindex $rc 0] fall [lindex $rc 1]] {rise fall} $rel] pass k ml
            incr n $k
            if {!$pass} { set ok 0 }
            lappend lines {*}$ml
            foreach seg {idle0 toggle idle1} {
                set x [ce_num $r re-simulation energy $f $seg total]; set y [ce_num $r re-simulation alt $f $seg total]
                set rl [expr {$x < $y}]
                set ml [dict get $m alt $f lower $seg]
                incr n
                set line [format "lower shape, %s at %s Hz: main %s, re-simulated %s (%s %.4g fJ, %s %.4g fJ)" $seg $f \
                    [expr {$ml ? $own : $a}] [expr {$rl ? $own : $a}] $own [expr {$x/1e-15}] $a [expr {$y/1e-15}]]
                if {$rl != $ml} { set ok 0; set line "MISS $line" }
                lappend lines $line
            }
        }
    }
    if {[dict exists $row hold]} {
        foreach {nd seg} [dict get $row hold] {
            foreach key {end min} what {{at the end of the high half-periods} anywhere} {
                set x [ce_num $m main hold $nd $fmin $key]; set y [ce_num $r re-simulation energy $fmin hold $nd $key]
                lassign [ce_cmp $x $y $rel 0] pass lim
                incr n
                set line [format "least %s %s over %s at %s Hz: main %.5g V, re-simulated %.5g V (limit %.3g V)" $nd $what $seg $fmin $x $y $lim]
                if {!$pass} { set ok 0; set line "MISS $line" }
                lappend lines $line
            }
        }
    }
    return [list $ok $n $lines]
}
# times of one entry (the keys KEYS of A and B, s): {ok n lines}
proc ce_times {what a b keys rel} {
    set ok 1; set n 0; set lines {}
    foreach k $keys {
        set x [ce_num $a "main, $what" $k]; set y [ce_num $b "re-simulation, $what" $k]
        lassign [ce_cmp $x $y $rel [T limit arc_abs]] pass lim
        incr n
        set line [format "%s %s: main %.5g ns, re-simulated %.5g ns (limit %.3g ns)" $what $k [expr {$x/1e-9}] [expr {$y/1e-9}] [expr {$lim/1e-9}]]
        if {!$pass} { set ok 0; set line "MISS $line" }
        lappend lines $line
    }
    return [list $ok $n $lines]
}
# the figures of a square-clocked flop besides the energy table: main M
# against re-simulation R: {ok n lines}
proc ce_square {m r rel fe} {
    set ok 1; set n 0; set lines {}
    foreach d [list $m $r] w {main re-simulation} {
        foreach k {ideal ideal_f crossover crossover_f sine sine_f} { if {![dict exists $d $k]} { error "$w: no key '$k' (a square-clocked flop's dict)" } }
    }
    foreach k {ideal_f crossover_f sine_f} {
        if {[ce_num $m main $k] != [ce_num $r re-simulation $k]} { error "$k: [dict get $m $k] Hz in the main session, [dict get $r $k] Hz in the re-simulation" }
    }
    # the clock pin's edges at each frequency
    set pin 0
    foreach f [dict get $m freqs] {
        lassign [ce_times "$f Hz pin" [dict get $m energy $f] [dict get $r energy $f] {ramp_rise ramp_fall} $rel] pass k ml
        incr n $k; incr pin $k
        if {!$pass} { set ok 0; lappend lines {*}[lsearch -all -inline $ml MISS*] }
    }
    lappend lines "the clock pin's 20-80 % rise and fall at every frequency: $pin compared"
    # the ideal source and the sine clock (at ideal_f and sine_f)
    foreach key {ideal sine} w {"ideal source" "sine clock"} {
        set a [dict get $m $key]; set b [dict get $r $key]
        set fol [list [ce_num $a main follows] [ce_num $b re-simulation follows]]
        if {$fol ne {1 1}} { set ok 0; lappend lines "MISS $w: Q did not follow D (main, re-simulation: $fol)"; continue }
        lassign [ce_segs $w $a $b {} $rel $fe] pass k ml
        incr n $k
        if {!$pass} { set ok 0; lappend lines {*}$ml }
        lappend lines [format "%s at %s Hz: clock source, D held 0, main %.4g fJ, re-simulated %.4g fJ; active %.4g fJ, re-simulated %.4g fJ" $w [dict get $m ${key}_f] \
            [expr {[dict get $a idle0 pclk]/1e-15}] [expr {[dict get $b idle0 pclk]/1e-15}] [expr {[dict get $a toggle total]/1e-15}] [expr {[dict get $b toggle total]/1e-15}]]
    }
    # the crossover
    set km [lsort -real [dict keys [dict get $m crossover]]]; set kr [lsort -real [dict keys [dict get $r crossover]]]
    if {![llength $km]} { error "main: no crossover transitions" }
    if {$km ne $kr} { set ok 0; lappend lines "MISS crossover transitions: main {$km}, re-simulation {$kr}" }
    foreach rp $km {
        if {![dict exists $r crossover $rp]} continue
        set a [dict get $m crossover $rp]; set b [dict get $r crossover $rp]
        set w "crossover $rp s"
        set fol [list [ce_num $a main follows] [ce_num $b re-simulation follows]]
        if {$fol ne {1 1}} { set ok 0; lappend lines "MISS $w: Q did not follow D (main, re-simulation: $fol)"; continue }
        lassign [ce_segs $w $a $b {clock_supply clock_unloaded} $rel $fe] pass k ml
        incr n $k
        if {!$pass} { set ok 0; lappend lines {*}$ml }
        lassign [ce_times "$w pin" $a $b {ramp_rise ramp_fall} $rel] pass k ml
        incr n $k
        if {!$pass} { set ok 0 }
        lappend lines {*}$ml
        # the series resistor (the driver alone at the least transition: 1
        # mOhm in the session, none in the re-simulation)
        set ra [ce_num $a main R]; set rb [ce_num $b re-simulation R]
        incr n
        if {$rp == [lindex $km 0]} {
            if {$ra > 1.0 || $rb > 1.0} { set ok 0; lappend lines "MISS $w: the sharp point is not the driver alone (R main $ra, re-simulation $rb ohm)" }
        } else {
            lassign [ce_cmp $ra $rb $rel 0] pass lim
            if {!$pass} { set ok 0; lappend lines [format "MISS %s R: main %.6g ohm, re-simulated %.6g ohm" $w $ra $rb] }
        }
        # the part added over the sharp point
        foreach seg {idle0 idle1 toggle} {
            foreach key {total pclk vpwr} {
                set x [ce_num $a main added $seg $key]; set y [ce_num $b re-simulation added $seg $key]
                lassign [ce_cmp $x $y $rel [T energy added_abs]] pass lim
                incr n
                if {!$pass} { set ok 0; lappend lines [format "MISS %s added %s %s: main %.5g fJ, re-simulated %.5g fJ (off %.3g fJ, limit %.3g fJ)" $w $seg $key [expr {$x/1e-15}] [expr {$y/1e-15}] [expr {abs($x-$y)/1e-15}] [expr {$lim/1e-15}]] }
            }
        }
        lappend lines [format "%s: active %.4g fJ, added over the sharp point %.4g fJ (idle D=0 %.4g fJ); re-simulated %.4g, %.4g (%.4g) fJ" $w \
            [expr {[dict get $a toggle total]/1e-15}] [expr {[ce_num $a main added toggle total]/1e-15}] [expr {[ce_num $a main added idle0 total]/1e-15}] \
            [expr {[dict get $b toggle total]/1e-15}] [expr {[ce_num $b re-simulation added toggle total]/1e-15}] [expr {[ce_num $b re-simulation added idle0 total]/1e-15}]]
    }
    return [list $ok $n $lines]
}
# the state of a Liberty `when` (terms joined by &, each PIN or !PIN) over
# the pins PINS: dict PIN -> 0|1; every pin must appear once, no other term
proc ce_when {w pins} {
    set st [dict create]
    foreach t [split [string map {" " ""} $w] &] {
        if {![regexp {^(!?)([A-Za-z_]\w*)$} $t -> neg p]} { error "when '$w': unparsed term '$t'" }
        if {$p ni $pins} { error "when '$w': pin $p is not one of $pins" }
        if {[dict exists $st $p]} { error "when '$w': $p twice" }
        dict set st $p [expr {$neg eq "" ? 1 : 0}]
    }
    foreach p $pins { if {![dict exists $st $p]} { error "when '$w' does not name $p" } }
    return $st
}

# --- check-sta: OpenSTA reads each Liberty file ------------------------------
# Every line of OpenSTA's output with 'warning' or 'error' must match one of
# these explained patterns (none so far); each library must list every cell.
set ::sta_explained {}
proc check_sta {files} {
    set ok 1; set lines {}
    set sta [need_tool sta]
    foreach f $files {
        if {[catch {
            if {![file exists $f]} { error "missing file: $f" }
            set name [lib::attr_of_file $f]
            set scr [file join [Troot] build lib sta_read_[file rootname [file tail $f]].tcl]
            spit $scr "read_liberty {$f}\nset n {}\nforeach c \[get_lib_cells $name/*\] { lappend n \[get_name \$c\] }\nputs \"JOULATCH cells: \[lsort \$n\]\"\nexit\n"
            set rc [catch {exec timeout 120 $sta -no_init -no_splash -exit $scr 2>@1} out]
            if {$rc} { error "sta failed: [string range $out end-800 end]" }
            set unexp {}
            foreach l [split $out \n] {
                if {![regexp -nocase {warning|error} $l]} continue
                set why ""
                foreach {re w} $::sta_explained { if {[regexp $re $l]} { set why $w; break } }
                if {$why eq ""} { lappend unexp $l } else { lappend lines "[file tail $f]: explained: $l ($why)" }
            }
            if {![regexp {JOULATCH cells: ([^\n]*)} $out -> got]} { error "sta did not list the cells: $out" }
            if {[string trim $got] ne [cells]} { error "sta lists cells '$got', want '[cells]'" }
            if {[llength $unexp]} { error "[llength $unexp] unexplained: [join $unexp { | }]" }
            lappend lines "[file tail $f] ([file dirname $f]): read by OpenSTA, cells [string trim $got], no warnings"
        } err]} {
            lappend lines "MISS $f: $err"
            set ok 0
        }
    }
    gate_end check-sta $ok $lines
}
proc ::lib::attr_of_file {f} {
    set t [slurp $f]
    if {![regexp {\mlibrary\s*\(\s*"?([^")]+)"?\s*\)} $t -> n]} { error "$f: no library (name)" }
    return $n
}

# --- main ----------------------------------------------------------------------
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set cmd [lindex $argv 0]
    set rest [lrange $argv 1 end]
    switch -- $cmd {
        liberty   { if {[llength $rest] != 1} { puts stderr "usage: liberty CORNER"; exit 2 }; liberty [lindex $rest 0] }
        verilog   { if {[llength $rest] != 1} { puts stderr "usage: verilog CELL"; exit 2 }; verilog [lindex $rest 0] }
        datasheet { if {[llength $rest] != 1} { puts stderr "usage: datasheet CELL"; exit 2 }; datasheet [lindex $rest 0] }
        check-lib     { gate check-lib { check_lib [expr {[llength $rest] ? $rest : [T corners]}] } }
        check-verilog { gate check-verilog { check_verilog [expr {[llength $rest] ? $rest : [cells]}] } }
        check-lef     { gate check-lef { check_lef [expr {[llength $rest] ? $rest : [cells]}] } }
        check-datasheet { gate check-datasheet { check_datasheet [expr {[llength $rest] ? $rest : [cells]}] } }
        check-energy  {
            if {[llength $rest] != 2} { puts "usage: check-energy CELL CORNER"; puts "GATE check-energy: FAIL"; exit 1 }
            gate check-energy { check_energy {*}$rest }
        }
        check-arc     {
            if {[llength $rest] != 2} { puts "usage: check-arc CELL CORNER"; puts "GATE check-arc: FAIL"; exit 1 }
            gate check-arc { check_arc {*}$rest }
        }
        check-sta {
            gate check-sta {
                if {[llength $rest]} { set fs $rest } else {
                    set fs {}
                    foreach c [T corners] { lappend fs [committed_lib $c] [build_lib $c] }
                }
                check_sta $fs
            }
        }
        default { puts stderr "usage: tclsh flow/writers.tcl liberty|verilog|datasheet|check-lib|check-verilog|check-lef|check-datasheet|check-arc|check-energy|check-sta ..."; exit 2 }
    }
}
