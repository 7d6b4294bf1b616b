# netlist step: export a cell's LVS netlist from its xschem schematic.
#   tclsh flow/netlist.tcl CELL
# Runs xschem 3.4 in batch on cells/CELL/CELL.sch with the kit's xschemrc and
# lvs_netlist set, writes build/CELL/CELL.spice, then reads the netlist back
# and checks it:
#   - exactly one .subckt CELL and one .ends; its port order equals
#     `T cell CELL ports` (xschem takes that order from the pins of
#     cells/CELL/CELL.sym when the symbol exists, else from the order of the
#     pin instances in the schematic);
#   - the schematic's own pin list (the *.PININFO line, in the order of its
#     pin instances) is there and in the same order;
#   - every element line is an X call of a kit model named in the template's
#     device list (and defined in the kit's combined model file), with
#     L >= that device's lmin, W > 0 and an integer nf >= 1;
#   - a flop has devices, every port reaches a device terminal and every
#     inner net has two or more terminals; a tap or fill has no devices;
#   - nothing else (other dot-commands, other elements, unparsed lines).
# A missing tool, schematic or netlist, or an xschem error, fails the gate.
# xschem writes into the stage folder build/CELL/stage_netlist (stage_dir,
# flow/common.tcl); on a PASS the netlist moves into build/CELL, on a FAIL
# or an error it stays there and build/CELL keeps the previous run's, if any.
source [file join [file dirname [file normalize [info script]]] common.tcl]

if {[llength $argv] != 1} { puts "usage: tclsh flow/netlist.tcl CELL"; exit 2 }
set cell [lindex $argv 0]

# a kit model defined in the combined library's continuous model file
proc kit_defines {model} {
    set f [file join [pdk_tech] combined continuous models_fet.spice]
    set txt [slurp $f]
    return [regexp -line "^\\.subckt\\s+[string map {. \\.} $model]\\s" $txt]
}

# template devices by model name -> {key lmin}
proc template_models {} {
    set m [dict create]
    foreach key [dict keys [T device]] {
        dict set m [dict get [T device $key] model] [list $key [dict get [T device $key] lmin]]
    }
    return $m
}

# read an LVS netlist back: returns dict with subckt, ports, devices
# (list of {name nets model params}) or errors on anything unparsed
proc read_netlist {path cell} {
    set raw [split [slurp $path] \n]
    # join continuation lines
    set lines {}
    foreach l $raw {
        if {[string match +* $l] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else { lappend lines $l }
    }
    set subckts {}; set ends 0; set ports {}; set devs {}; set inside 0
    set pininfo {}; set npininfo 0
    foreach l $lines {
        set t [string trim $l]
        if {[regexp {^\*\.PININFO\s+(.*)$} $t -> pi]} {
            incr npininfo
            foreach p [regexp -all -inline {\S+} $pi] {
                if {![regexp {^([^:]+):[IOB]$} $p -> pn]} { error "unparsed *.PININFO entry '$p'" }
                lappend pininfo $pn
            }
            continue
        }
        if {$t eq "" || [string match {\**} $t]} { continue }
        set w [regexp -all -inline {\S+} $t]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} {
            if {$inside} { error "nested .subckt: $t" }
            lappend subckts [lindex $w 1]
            set ports [lrange $w 2 end]
            set inside 1
        } elseif {$k eq ".ends"} {
            if {!$inside} { error ".ends without .subckt" }
            incr ends; set inside 0
        } elseif {[string match x* $k]} {
            if {!$inside} { error "element outside the .subckt: $t" }
            set i [lsearch -glob [lrange $w 1 end] *=*]
            if {$i < 0} { error "element line without parameters: $t" }
            incr i
            if {$i < 3} { error "element line too short: $t" }
            set nets [lrange $w 1 $i-2]
            set model [lindex $w $i-1]
            set params [dict create]
            foreach p [lrange $w $i end] {
                if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $p -> pk pv]} { error "unparsed parameter '$p' in: $t" }
                dict set params [string tolower $pk] $pv
            }
            lappend devs [list [lindex $w 0] $nets $model $params]
        } else {
            error "unexpected line in netlist: $t"
        }
    }
    if {$inside} { error ".subckt without .ends" }
    if {[llength $subckts] != 1 || $ends != 1} {
        error "expected one .subckt and one .ends, found [llength $subckts] .subckt ($subckts) and $ends .ends"
    }
    if {$npininfo != 1} { error "expected one *.PININFO line, found $npininfo" }
    return [dict create subckt [lindex $subckts 0] ports $ports pininfo $pininfo devices $devs]
}

gate netlist {
    set root [Troot]
    set xs [need_tool xschem]
    if {[catch {T cell $cell}]} { error "no template row for cell '$cell'" }
    set kind [cell_get $cell kind]
    set want [cell_get $cell ports]
    set sch [file join $root cells $cell $cell.sch]
    if {![file exists $sch]} { error "missing schematic $sch" }
    set rcfile [file join [pdk_tech] xschem xschemrc]
    if {![file exists $rcfile]} { error "missing kit xschemrc $rcfile" }

    set out [bdir $cell]
    # xschem writes into the stage folder; the netlist moves into build/CELL
    # when the gate passes
    set stage [stage_dir $cell netlist]
    set net [file join $stage $cell.spice]
    # xschem needs a HOME with .xschem; use one under build/, never the user's
    set home [file join $out xschem_home]
    file mkdir [file join $home .xschem]
    set ::env(HOME) $home
    set log [file join $out netlist.log]
    set txt [run_logged $log $xs -n -s -q -x --rcfile $rcfile \
        --tcl {set lvs_netlist 1; set undo_type memory} \
        -o $stage -N $cell.spice $sch]
    puts "  xschem [file tail $xs] on cells/$cell/$cell.sch -> build/$cell/stage_netlist/$cell.spice"
    foreach l [split $txt \n] {
        if {[regexp -nocase {error|unable|cannot|not found|fail} $l]} {
            error "xschem reported: $l"
        }
    }
    if {![file exists $net] || [file size $net] == 0} { error "xschem wrote no netlist ($net)" }

    set n [read_netlist $net $cell]
    set ok 1
    set lines {}
    set ports [dict get $n ports]
    lappend lines "subckt [dict get $n subckt], ports: $ports"
    lappend lines "template ports: $want"
    if {[dict get $n subckt] ne $cell} { set ok 0; lappend lines "MISS subckt name [dict get $n subckt] != $cell" }
    if {$ports ne $want} { set ok 0; lappend lines "MISS port order differs from the template" }
    set pininfo [dict get $n pininfo]
    lappend lines "schematic pins (*.PININFO): $pininfo"
    if {$pininfo ne $want} { set ok 0; lappend lines "MISS schematic pin order differs from the template" }

    set models [template_models]
    set devs [dict get $n devices]
    set conn [dict create]
    foreach d $devs {
        lassign $d name nets model params
        set msg "$name [join $nets { }] $model"
        foreach k {l w nf} { if {[dict exists $params $k]} { append msg " [string toupper $k]=[dict get $params $k]" } }
        if {![dict exists $models $model]} {
            set ok 0; lappend lines "MISS $msg: model not in the template's device list"; continue
        }
        lassign [dict get $models $model] key lmin
        if {![kit_defines $model]} { set ok 0; lappend lines "MISS $msg: model not defined in the kit"; continue }
        if {[llength $nets] != 4} { set ok 0; lappend lines "MISS $msg: [llength $nets] terminals, a MOSFET has 4"; continue }
        foreach k {l w nf} {
            if {![dict exists $params $k] || ![string is double -strict [dict get $params $k]]} {
                set ok 0; lappend lines "MISS $msg: no numeric [string toupper $k]"; continue
            }
        }
        set L [dict get $params l]; set W [dict get $params w]; set nf [dict get $params nf]
        set dok 1
        if {$L < $lmin - 1e-9} { set dok 0; lappend lines "MISS $msg: L below the template's lmin $lmin ($key)" }
        if {$W <= 0} { set dok 0; lappend lines "MISS $msg: W not positive" }
        if {![string is integer -strict $nf] || $nf < 1} { set dok 0; lappend lines "MISS $msg: nf not an integer >= 1" }
        if {$dok} { lappend lines "device $msg ($key)" } else { set ok 0 }
        foreach t $nets { dict incr conn $t }
    }
    lappend lines "devices: [llength $devs]"
    if {$kind in {tap fill}} {
        if {[llength $devs]} { set ok 0; lappend lines "MISS a $kind cell has no devices" }
    } else {
        if {![llength $devs]} { set ok 0; lappend lines "MISS empty .subckt for a $kind cell" }
        foreach p $want {
            if {![dict exists $conn $p]} { set ok 0; lappend lines "MISS port $p reaches no device" }
        }
        dict for {t c} $conn {
            if {$t ni $want && $c < 2} { set ok 0; lappend lines "MISS inner net $t has $c terminal" }
        }
    }
    if {$ok} {
        stage_commit $stage [list $cell.spice]
        lappend lines "moved $cell.spice into build/$cell"
    } else {
        lappend lines "netlist left in $stage, not moved into build/$cell"
    }
    gate_end netlist $ok $lines
}
