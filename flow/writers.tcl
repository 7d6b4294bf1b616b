#!/usr/bin/env tclsh
# The project's own writers of the cell views, and the gates that compare
# them.  Usage:
#   tclsh flow/writers.tcl liberty CORNER      build/lib/<lib>.lib, all cells
#   tclsh flow/writers.tcl verilog CELL        build/CELL/CELL.v
#   tclsh flow/writers.tcl datasheet CELL      build/CELL/datasheet.md
#   tclsh flow/writers.tcl check-lib ?CORNER..?     committed lib/ vs build/lib
#   tclsh flow/writers.tcl check-verilog ?CELL..?   specify delays vs Liberty
#   tclsh flow/writers.tcl check-lef ?CELL..?       committed LEF vs build LEF
#   tclsh flow/writers.tcl check-arc CELL CORNER    re-simulated points vs lib/, every entry type
#   tclsh flow/writers.tcl check-sta ?FILE..?       OpenSTA reads the Liberty
# Inputs: build/CELL/char_CORNER.dict (flow/char.tcl), build/CELL/CELL.lef
# (flow/layout.tcl), build/CELL/CELL.spice (flow/netlist.tcl),
# build/CELL/sim_CORNER.rpt (flow/sim.tcl), build/CELL/resim_CORNER.dict
# (the re-simulation of flow/char.tcl).
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $here liberty.tcl]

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
# the PCLK transition of a sine at the nominal frequency (s)
proc nominal_slew {} { return [expr {[T pclk sine_slew_per_period] / [T pclk f_nominal]}] }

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
# Point: PCLK transition = nominal_slew (a sine at T pclk f_nominal),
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
        foreach {n v1 v2 x1 x2} [list $dt input_net_transition total_output_net_capacitance $i1 $i2 \
                                      $ct related_pin_transition constrained_pin_transition $i1 $id] {
            set t [list g lu_table_template [list $n] [list [list a variable_1 $v1] [list a variable_2 $v2] \
                    [list c index_1 [list "\x01[lib::qlist $x1]"]] [list c index_2 [list "\x01[lib::qlist $x2]"]]]]
            if {[dict exists $templates $n] && [dict get $templates $n] ne $t} {
                error "liberty: two cells need template $n with different indices"
            }
            dict set templates $n $t
        }
        set clk [cell_get $cell clock]; set dat [cell_get $cell data]; set out [cell_get $cell out]
        set edge [cell_get $cell edge]
        set arc [dict get $d arcs [list $clk $out ${edge}_edge]]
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
            [list a max_transition [lib::fmt [lib::greatest $i1]]] {*}$pinattrs]]
        set tk [list [list a related_pin $clk] [list a timing_type ${edge}_edge] {a timing_sense non_unate}]
        foreach t {cell_rise rise_transition cell_fall fall_transition} {
            lappend tk [tnode $t [dict get $arc $t] $i1 $i2 $dt]
        }
        lappend kids [list g pin [list $out] [list {a direction output} {a function IQ} \
            [list a max_capacitance [lib::fmt [lib::greatest $i2]]] {*}$pinattrs [list g timing {} $tk]]]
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
    set slew [nominal_slew]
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
        append head "// (corner $corner).  Table point used: $clk transition [ns3 [dict get $f slew]] ns (a sine at\n"
        append head "// [T pclk f_nominal] Hz, transition [T pclk sine_slew_per_period] T), interpolated linearly along\n"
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
        append md "**Function.** Flip-flop of the joulatch library (pterf, an energy-recovering dynamic buffer driving a\n"
        append md "cross-coupled NOR set/reset latch). A [cell_get $cell edge] edge of $clk captures $dat; $out = $dat captured\n"
        append md "(Liberty: `ff (IQ, IQN)`, `clocked_on $clk`, `next_state $dat`, `$out = IQ`). $clk is meant to be a sine\n"
        append md "biased at half the supply, from [format %g [expr {[T pclk f_min]/1e6}]] to [format %g [expr {[T pclk f_max]/1e6}]] MHz (the project's operating range).\n\n"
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
        } elseif {$k eq "flop" && $p eq [cell_get $cell clock]} { append md "| $p | input | power-clock |\n"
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
    } elseif {[file exists $net]} {
        set devs [netlist_devices $net $cell]
        append md "From build/$cell/$cell.spice: [llength $devs] devices.\n"
    } else {
        append md "No transistors; the layout holds only taps/wells and rails (no schematic netlist is read for this cell).\n"
    }
    if {$k eq "flop"} {
        append md "\n## Figures per corner\n\n"
        append md "Point: $clk transition [format %.4g [expr {[nominal_slew]/1e-9}]] ns (a sine at [format %g [expr {[T pclk f_nominal]/1e6}]] MHz), least table load; setup and hold\n"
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
            set slew [nominal_slew]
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
            if {[dict exists $d max_freq]} { dict set f "highest characterised PCLK frequency (the sweep below goes further)" "[format %.4g [expr {[dict get $d max_freq]/1e6}]] MHz \[$run\]" }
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
    append md "\n## Simulation reports\n\n"
    foreach corner [T corners] {
        set rpt [file join [Troot] build $cell sim_$corner.rpt]
        if {![file exists $rpt]} {
            append md "- $corner: build/$cell/sim_$corner.rpt not present: the simulation at $corner was not run for this datasheet.\n"
            continue
        }
        set all [split [slurp $rpt] \n]
        append md "- $corner: build/$cell/sim_$corner.rpt of [mtime_utc $rpt] (tclsh flow/sim.tcl $cell $corner):\n"
        foreach l [lsearch -all -inline -regexp $all {equal;|highest|paper's claim|not run here|GATE}] {
            append md "    - `[string trim $l]`\n"
        }
        # the frequency sweep as a table: header line f_Hz, then one row per frequency
        set h [lsearch -regexp $all {^\s*f_Hz\s}]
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
    append md "\nWritten by: tclsh flow/writers.tcl datasheet $cell ([git_head]).\n"
    set path [file join [bdir $cell] datasheet.md]
    spit $path $md
    puts "datasheet: wrote $path"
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
                if {$name in $cap_attrs || $name in $time_attrs || $name eq "area"} {
                    if {!$num} { cmp::miss "$p: not a number ('$nv' committed, '$rv' regenerated)"; continue }
                    if {$name in $cap_attrs} {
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
                if {[lindex $r 1] in $table_types} { cmp::table $p $r $n } else { cmp::node $p $r $n }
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
            lassign [check_arc_table $rp $c $u $pt] pass line key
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
proc check_arc_table {rp c u pt} {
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
        lassign [check_arc_resolution $type [dict get $pt slew] $x2] rc rr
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
# transition SLEW and D transition DSLEW, from the template: {char rescan}.
# char: the bisection's last bracket, (pass - fail end) / 2^bisect_steps;
# re-simulation: the scan's last bracket, (pass - fail end) / ((n - 1)
# (n + 1)^(passes - 1)) for T char resim_scan {n passes}.  Both start from
# the bracket T char KIND_bracket in PCLK periods, the hold one's failing end
# raised to 1.5 D ramps less T char hold_lead periods when that is later (a
# D pulse holding the captured value needs room for its ramps).
proc check_arc_resolution {type slew dslew} {
    if {[info commands sp_ramp] eq ""} { source [file join [Troot] flow spice.tcl] }
    if {![regexp {^(setup|hold)_} $type -> kind]} { error "no resolution for timing type '$type'" }
    set per [expr {1.0 / [sp_slew_freq $slew]}]
    lassign [T char ${kind}_bracket] bf bp
    set lo [expr {$bf * $per}]; set hi [expr {$bp * $per}]
    if {$kind eq "hold"} { set lo [expr {max($lo, 1.5*[sp_ramp $dslew] - [T char hold_lead]*$per)}] }
    lassign [T char resim_scan] n np
    set rc [expr {($hi - $lo) / 2.0**[T char bisect_steps]}]
    set rr [expr {($hi - $lo) / (($n - 1.0) * ($n + 1.0)**($np - 1))}]
    return [list $rc $rr]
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
        default { puts stderr "usage: tclsh flow/writers.tcl liberty|verilog|datasheet|check-lib|check-verilog|check-lef|check-arc|check-sta ..."; exit 2 }
    }
}
