# netlist step: export a cell's LVS netlist and its CDL from its xschem schematic.
#   tclsh flow/netlist.tcl CELL
#   tclsh flow/netlist.tcl check-cdl ?CELL..?   committed cells/CELL/CELL.cdl vs the build's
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
# The CDL: xschem run a second time the same way with uppercase_subckt set
# as well (xschem's LVS menu: "LVS netlist + Top level is a .subckt" and
# "Upper case .SUBCKT and .ENDS"), written as build/CELL/CELL.cdl; its
# "** sch_path:" line, where xschem writes the schematic's absolute path, is
# written relative to the tree (cells/CELL/CELL.sch), so the file holds no
# path or date that changes from build to build.  It is read back
# (cdl_check): .SUBCKT and .ENDS in upper case, the .SUBCKT ports the row's
# in order, a *.PININFO line with the row's ports and directions (row_dirs),
# the instances of the LVS netlist with the same terminals, model, L, W, nf
# and m, and no absolute path.  Its device lines are xschem's, X calls of the
# kit's sky130_fd_pr__ subcircuits as in the LVS netlist (not the M elements
# of the kit's standard-cell CDL).
# A missing tool, schematic or netlist, or an xschem error, fails the gate.
# xschem writes into the stage folder build/CELL/stage_netlist (stage_dir,
# flow/common.tcl); on a PASS the CDL and then the netlist move into
# build/CELL, on a FAIL or an error they stay there and build/CELL keeps the
# previous run's, if any.
# check-cdl (a gate, run by the tests): each cell's committed
# cells/CELL/CELL.cdl equals build/CELL/CELL.cdl line for line (a miss names
# the first differing line), and build/CELL/CELL.cdl passes cdl_check against
# build/CELL/CELL.spice, the netlist the LVS reads.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set usage "usage: tclsh flow/netlist.tcl CELL | check-cdl ?CELL..?"
if {[lindex $argv 0] ne "check-cdl" && [llength $argv] != 1} { puts $usage; exit 2 }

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
    set pininfo {}; set pindirs {}; set npininfo 0
    foreach l $lines {
        set t [string trim $l]
        if {[regexp {^\*\.PININFO\s+(.*)$} $t -> pi]} {
            incr npininfo
            foreach p [regexp -all -inline {\S+} $pi] {
                if {![regexp {^([^:]+):([IOB])$} $p -> pn pd]} { error "unparsed *.PININFO entry '$p'" }
                lappend pininfo $pn
                lappend pindirs $pd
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
    return [dict create subckt [lindex $subckts 0] ports $ports pininfo $pininfo pindirs $pindirs devices $devs]
}

# xschem in batch on SCH with the kit's xschemrc and the Tcl settings SET,
# writing NAME into the folder DIR (its output in LOG); an error on a
# failed run, an error line in its output, or no file written.  Returns
# the written path.
proc xschem_netlist {xs rcfile set dir name sch log} {
    set txt [run_logged $log $xs -n -s -q -x --rcfile $rcfile \
        --tcl "$set; set undo_type memory" -o $dir -N $name $sch]
    foreach l [split $txt \n] {
        if {[regexp -nocase {error|unable|cannot|not found|fail} $l]} {
            error "xschem reported: $l"
        }
    }
    set p [file join $dir $name]
    if {![file exists $p] || [file size $p] == 0} { error "xschem wrote no netlist ($p)" }
    return $p
}

# the *.PININFO direction of each port of CELL's row, in the row's order: a
# supply net (T supply nets) B, the out pin of a row that names one O, any
# other port I
proc row_dirs {cell} {
    set out {}
    foreach p [cell_get $cell ports] {
        if {$p in [T supply nets]} {
            lappend out B
        } elseif {[dict exists [T cell $cell] out] && $p eq [cell_get $cell out]} {
            lappend out O
        } else { lappend out I }
    }
    return $out
}

# the CDL's "** sch_path:" line (xschem writes the schematic's absolute
# path there) written relative to the tree; a path outside the tree is an
# error
proc cdl_relative {path} {
    set root [file normalize [Troot]]
    set out {}
    foreach l [split [slurp $path] \n] {
        if {[regexp {^\*\* sch_path: (.*)$} $l -> p]} {
            set p [file normalize $p]
            if {[string first $root/ $p] != 0} { error "$path: sch_path $p is not under $root" }
            set l "** sch_path: [string range $p [string length $root/] end]"
        }
        lappend out $l
    }
    spit $path [join $out \n]
}

# a CDL read back against CELL's template row and the LVS netlist SPICE
# (both of CELL): returns {ok lines}, each miss a line starting MISS.  An
# unparsed line or a missing file is an error.
proc cdl_check {path spice cell} {
    set ok 1; set lines {}
    set t [slurp $path]
    set i 0
    foreach l [split $t \n] {
        incr i
        if {[regexp {(^|[\s=:])/[^\s/]} $l]} { set ok 0; lappend lines "MISS line $i holds an absolute path: $l" }
    }
    if {![regexp -line {^\.SUBCKT\s} $t]} { set ok 0; lappend lines "MISS no .SUBCKT line in upper case" }
    if {![regexp -line {^\.ENDS(\s|$)} $t]} { set ok 0; lappend lines "MISS no .ENDS line in upper case" }
    set n [read_netlist $path $cell]
    set s [read_netlist $spice $cell]
    set want [cell_get $cell ports]
    set ports [dict get $n ports]
    if {[dict get $n subckt] ne $cell} { set ok 0; lappend lines "MISS .SUBCKT name [dict get $n subckt], not $cell" }
    if {$ports ne $want} {
        set ok 0; lappend lines "MISS .SUBCKT ports $ports differ from the template row's $want"
    } else { lappend lines ".SUBCKT $cell $ports (the template row's order)" }
    set pi {}
    foreach p [dict get $n pininfo] d [dict get $n pindirs] { lappend pi $p:$d }
    set wpi {}
    foreach p $want d [row_dirs $cell] { lappend wpi $p:$d }
    if {$pi ne $wpi} {
        set ok 0; lappend lines "MISS *.PININFO $pi differs from the row's $wpi"
    } else { lappend lines "*.PININFO $pi (the row's ports and directions)" }
    # the instances of the LVS netlist, each with its terminals, model and parameters
    set cd [dict create]; set sd [dict create]
    foreach d [dict get $n devices] { dict set cd [lindex $d 0] [lrange $d 1 end] }
    foreach d [dict get $s devices] { dict set sd [lindex $d 0] [lrange $d 1 end] }
    set sp [file tail $spice]
    set dok 1
    dict for {name v} $sd {
        if {![dict exists $cd $name]} { set dok 0; lappend lines "MISS instance $name of $sp is not in the CDL"; continue }
        lassign $v snets smodel sparams
        lassign [dict get $cd $name] cnets cmodel cparams
        if {$cnets ne $snets} { set dok 0; lappend lines "MISS $name terminals: CDL $cnets, $sp $snets" }
        if {$cmodel ne $smodel} { set dok 0; lappend lines "MISS $name model: CDL $cmodel, $sp $smodel" }
        foreach k [lsort -unique [concat [dict keys $cparams] [dict keys $sparams]]] {
            set a [expr {[dict exists $cparams $k] ? [dict get $cparams $k] : "(none)"}]
            set b [expr {[dict exists $sparams $k] ? [dict get $sparams $k] : "(none)"}]
            if {[string is double -strict $a] && [string is double -strict $b] ? $a != $b : $a ne $b} {
                set dok 0; lappend lines "MISS $name [string toupper $k]: CDL $a, $sp $b"
            }
        }
    }
    dict for {name v} $cd {
        if {![dict exists $sd $name]} { set dok 0; lappend lines "MISS instance $name of the CDL is not in $sp" }
    }
    if {$dok} {
        lappend lines "[dict size $cd] devices, the instances of $sp with the same terminals, models and parameters"
    } else { set ok 0 }
    return [list $ok $lines]
}

# a file's bytes, untranslated
proc cdl_bytes {path} {
    if {![file isfile $path]} { error "missing file: $path" }
    set f [open $path rb]; set t [read $f]; close $f; return $t
}
# check-cdl: each cell's committed CDL against the build's, line for line,
# and the build's against its LVS netlist (cdl_check)
proc check_cdl {cellsl} {
    set ok 1; set lines {}
    set root [Troot]
    foreach cell $cellsl {
        set cp cells/$cell/$cell.cdl; set bp build/$cell/$cell.cdl; set sp build/$cell/$cell.spice
        set miss {}; set said {}
        if {[catch {
            if {[catch {T cell $cell}]} { error "no template row for cell '$cell'" }
            foreach p [list $cp $bp $sp] {
                if {![file isfile [file join $root $p]]} { error "missing $p" }
            }
            # as bytes: a line end or character that a reader in text mode
            # would translate counts as a difference
            set a [split [cdl_bytes [file join $root $cp]] \n]
            set b [split [cdl_bytes [file join $root $bp]] \n]
            set differs 0
            for {set i 0} {$i < max([llength $a], [llength $b])} {incr i} {
                if {$i >= [llength $a] || $i >= [llength $b] || [lindex $a $i] ne [lindex $b $i]} {
                    set x [expr {$i < [llength $a] ? "'[string map {\r \\r} [lindex $a $i]]'" : "(end of file)"}]
                    set y [expr {$i < [llength $b] ? "'[string map {\r \\r} [lindex $b $i]]'" : "(end of file)"}]
                    lappend miss "$cp differs from $bp at line [expr {$i+1}]: committed $x, regenerated $y"
                    set differs 1
                    break
                }
            }
            if {!$differs} { lappend said "$cp equals $bp ([llength $b] lines)" }
            lassign [cdl_check [file join $root $bp] [file join $root $sp] $cell] bok blines
            foreach l $blines {
                if {[string match MISS* $l]} { lappend miss "$bp: [string range $l 5 end]" } else { lappend said "$bp: $l" }
            }
            if {$differs} {
                # the committed copy differs: what its own reading finds
                if {[catch {cdl_check [file join $root $cp] [file join $root $sp] $cell} r]} {
                    lappend miss "$cp: $r"
                } else {
                    foreach l [lindex $r 1] { if {[string match MISS* $l]} { lappend miss "$cp: [string range $l 5 end]" } }
                }
            }
        } err]} { lappend miss $err }
        foreach l $said { lappend lines "$cell: $l" }
        foreach l $miss { lappend lines "$cell: MISS $l" }
        if {[llength $miss]} { set ok 0 }
    }
    gate_end check-cdl $ok $lines
}

if {[lindex $argv 0] eq "check-cdl"} {
    gate check-cdl {
        set cl [lrange $argv 1 end]
        check_cdl [expr {[llength $cl] ? $cl : [cells]}]
    }
    exit 1
}
set cell [lindex $argv 0]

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
    xschem_netlist $xs $rcfile {set lvs_netlist 1} $stage $cell.spice $sch [file join $out netlist.log]
    puts "  xschem [file tail $xs] on cells/$cell/$cell.sch -> build/$cell/stage_netlist/$cell.spice"
    # the CDL: the same run with .SUBCKT and .ENDS in upper case
    set cdl [xschem_netlist $xs $rcfile {set lvs_netlist 1; set uppercase_subckt 1} $stage $cell.cdl $sch [file join $out netlist_cdl.log]]
    cdl_relative $cdl
    puts "  xschem [file tail $xs] (uppercase_subckt) on cells/$cell/$cell.sch -> build/$cell/stage_netlist/$cell.cdl"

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
    lassign [cdl_check $cdl $net $cell] cok clines
    foreach l $clines { lappend lines "CDL $cell.cdl: $l" }
    if {!$cok} { set ok 0 }
    if {$ok} {
        stage_commit $stage [list $cell.cdl $cell.spice]
        lappend lines "moved $cell.cdl and $cell.spice into build/$cell"
    } else {
        lappend lines "netlist and CDL left in $stage, not moved into build/$cell"
    }
    gate_end netlist $ok $lines
}
