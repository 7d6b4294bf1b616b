# DELIBERATE TEST BUG (tests/t_damage.tcl): this Magic script damages a COPY
# of a cell's layout (build/tests/NAME/build/CELL/CELL.mag), never the tree's
# own build/ or cells/.  The damaged copy is then re-extracted by the copy's
# flow/extract.tcl and judged by the copy's flow/lvs.tcl, which must fail.
#
# Run inside Magic by tests/t_damage.tcl through run_magic, with the
# environment values:
#   JOULATCH_WORK  folder holding CELL.mag (the copy's build/CELL)
#   JOULATCH_CELL  cell name
#   JOULATCH_TECH  the kit's Magic tech file (its types and contact sections
#                  name the contact types and their two layers)
#   JOULATCH_OP    none | contact | contact_at | slit | cut | swap
#   JOULATCH_ARGS  the operation's arguments (a Tcl list)
# Operations (each found from the cell's labels, never from its draw script):
#   none          load and save the cell unchanged (the clean control)
#   contact NET   `select net` from the centre of NET's label, on the
#                 label's layer (or a contact type holding it, where a
#                 contact lies there); the net's paint must hold exactly one
#                 contact tile (a type of the tech's contact section); that
#                 contact is erased and its two layers painted back on its
#                 area, so both layers stay and only the cut between them is
#                 gone
#   contact_at NET  the one contact tile (a type of the tech's contact
#                 section) under the centre of the one label NET, on a node
#                 that may hold other contacts (tap_1's n-tap: its licon
#                 and the mcon to the rail): that tile is erased and its two
#                 layers painted back on its area, as for `contact`
#   slit NET      the wire under the one label NET (a port may be), cut
#                 across: in the saved .mag, the rectangle of the label's
#                 layer that holds the label's centre loses, on that layer,
#                 a slice from its left edge to halfway to the label, over
#                 the rectangle's whole height (fill_1's rails: the rail no
#                 longer reaches the cell's left edge; the label stays on
#                 paint)
#   cut NET       the one label NET that is not a port: its layer is erased
#                 inside the label's rectangle (the draw script places the
#                 rectangle across the whole width of one of NET's wires),
#                 and the label with it
#   swap A B      the rectangles and layers of the port labels A and B change
#                 places in the saved .mag; names and port indices stay with
#                 the names, so the extracted .subckt keeps its port order
#                 and only the connectivity differs
# Prints "DAMAGE-DONE OP: what was done" or "DAMAGE-ERROR: why" (then quits
# with exit 1).

source [file join $::env(JOULATCH_ROOT) flow magic session.tcl]
session DAMAGE {work WORK cell CELL tech TECH op OP opargs ARGS}

if {![string match */build/tests/* [file normalize $work]/]} { session_die "refused: $work is not a copy under build/tests" }
cd $work
set mag [file join $work $cell.mag]
if {![file exists $mag]} { session_die "no $mag" }

proc rd {p} { set f [open $p]; set t [read $f]; close $f; return $t }
proc wr {p t} { set f [open $p w]; puts -nonewline $f $t; close $f }

# um per .mag unit of a saved .mag text
proc mag_unit {txt} {
    if {[regexp -line {^magscale (\d+) (\d+)} $txt -> a b]} { return [expr {0.01 * $a / double($b)}] }
    return 0.01
}
# the labels of a .mag text: {line_index layer x1 y1 x2 y2 text port}, port
# the index of a following "port" line or ""
proc mag_labels {txt} {
    set lines [split $txt \n]
    set out {}
    set sect ""
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[regexp {^<< (\S+) >>} $l -> sect]} continue
        if {$sect ne "labels"} continue
        if {[regexp {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) (.*)$} $l -> lay x1 y1 x2 y2 rest]} {
            set port ""
            regexp {^port (\d+) } [lindex $lines [expr {$i + 1}]] -> port
            lappend out [list $i $lay $x1 $y1 $x2 $y2 [lindex $rest end] $port]
        }
    }
    return $out
}
# the one label TEXT of the cell; error unless exactly one
proc label_of {txt text} {
    set hit {}
    foreach lb [mag_labels $txt] { if {[lindex $lb 6] eq $text} { lappend hit $lb } }
    if {[llength $hit] != 1} { session_die "[llength $hit] labels '$text' in the .mag (need exactly one)" }
    return [lindex $hit 0]
}
# the rectangles of a .mag text, on a layer of LAYERS, that hold the point
# CX CY: {layer x1 y1 x2 y2} each
proc tiles_under {txt layers cx cy} {
    set found {}
    set sect ""
    foreach l [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $l -> sect]} continue
        if {$sect in $layers && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d]
            && $a <= $cx && $cx <= $c && $b <= $cy && $cy <= $d} {
            lappend found [list $sect $a $b $c $d]
        }
    }
    return $found
}
proc um {v unit} { return [format %.3fum [expr {$v * $unit}]] }

# the tech file's canonical type names (first name of a types line) by
# alias, and its contact types {canonical {layer1 layer2}}
proc tech_contacts {path} {
    set sect ""; set canon [dict create]; set cont {}
    foreach l [split [rd $path] \n] {
        set l [string trim [regsub {#.*$} $l ""]]
        if {$l eq ""} continue
        # every top-level section of a tech file is a line of one word
        # and ends with a line "end"
        if {$sect eq ""} { set sect [lindex $l 0]; continue }
        if {$l eq "end"} {
            # the contact section follows the types section in a tech file
            if {$sect eq "contact"} break
            set sect ""; continue
        }
        if {$sect eq "types" && [llength $l] == 2} {
            set names [split [lindex $l 1] ,]
            foreach n $names { dict set canon $n [lindex $names 0] }
        } elseif {$sect eq "contact" && [llength $l] == 3} {
            lappend cont [lindex $l 0] [lrange $l 1 2]
        }
    }
    if {![llength $cont]} { session_die "no contact section in $path" }
    set out [dict create]
    foreach {c res} $cont {
        if {![dict exists $canon $c]} { session_die "contact type $c is not in the types of $path" }
        dict set out [dict get $canon $c] $res
    }
    return $out
}

units microns
snap internal
if {[catch {load $cell} msg]} { session_die "load $cell: $msg" }
set fp [cellname filepath $cell]
if {$fp ne "" && [file normalize $fp] ne [file normalize $work]} { session_die "cell $cell was loaded from $fp, not from $work" }
set txt [rd $mag]
set unit [mag_unit $txt]
select clear

switch -- $op {
    none {
        set what "saved unchanged"
    }
    contact {
        set net [lindex $opargs 0]
        lassign [label_of $txt $net] - lay x1 y1 x2 y2
        set contacts [tech_contacts $tech]
        # the net is selected from the label's centre, on the label's layer
        # or, where a contact tile lies there, on a contact type holding
        # that layer (`select net LAYER` selects nothing on a tile of
        # another type)
        set cx [expr {($x1 + $x2) / 2.0}]; set cy [expr {($y1 + $y2) / 2.0}]
        box values [um $cx $unit] [um $cy $unit] [um $cx $unit] [um $cy $unit]
        set tries [list $lay]
        dict for {ct res} $contacts { if {$lay in $res} { lappend tries $ct } }
        set got ""
        foreach t $tries {
            select clear
            if {[catch {select net $t} msg]} { session_die "select net $t at label $net: $msg" }
            if {[llength [lindex [what -list] 0]]} { set got $t; break }
        }
        if {$got eq ""} { session_die "no paint of [join $tries {, }] under the centre of label $net" }
        set sel dmg_net_[pid]
        if {[catch {select save $sel} msg]} { session_die "select save: $msg" }
        set stxt [rd [file join $work $sel.mag]]
        file delete [file join $work $sel.mag]
        set sunit [mag_unit $stxt]
        set found {}
        set sect ""
        foreach l [split $stxt \n] {
            if {[regexp {^<< (\S+) >>} $l -> sect]} continue
            if {[dict exists $contacts $sect] && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d]} {
                lappend found [list $sect $a $b $c $d]
            }
        }
        if {[llength $found] != 1} {
            session_die "node $net has [llength $found] contact tiles ([join $found {, }]), not one"
        }
        lassign [lindex $found 0] ct a b c d
        select clear
        load $cell
        box values [um $a $sunit] [um $b $sunit] [um $c $sunit] [um $d $sunit]
        erase $ct
        foreach r [dict get $contacts $ct] { paint $r }
        set what "node $net: its only contact ($ct at [um $a $sunit] [um $b $sunit] [um $c $sunit] [um $d $sunit]) erased, [join [dict get $contacts $ct] { and }] painted back there"
    }
    contact_at {
        set net [lindex $opargs 0]
        lassign [label_of $txt $net] - lay x1 y1 x2 y2
        set contacts [tech_contacts $tech]
        set cx [expr {($x1 + $x2) / 2.0}]; set cy [expr {($y1 + $y2) / 2.0}]
        # the contact tiles of the saved .mag that hold the label's centre
        set found [tiles_under $txt [dict keys $contacts] $cx $cy]
        if {[llength $found] != 1} {
            session_die "[llength $found] contact tiles under the centre of label $net ([join $found {, }]), not one"
        }
        lassign [lindex $found 0] ct a b c d
        box values [um $a $unit] [um $b $unit] [um $c $unit] [um $d $unit]
        erase $ct
        foreach r [dict get $contacts $ct] { paint $r }
        set what "label $net: the contact under it ($ct at [um $a $unit] [um $b $unit] [um $c $unit] [um $d $unit]) erased, [join [dict get $contacts $ct] { and }] painted back there"
    }
    slit {
        set net [lindex $opargs 0]
        lassign [label_of $txt $net] - lay x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]; set cy [expr {($y1 + $y2) / 2.0}]
        set found [tiles_under $txt [list $lay] $cx $cy]
        if {[llength $found] != 1} { session_die "[llength $found] $lay rectangles under the centre of label $net ([join $found {, }]), not one" }
        lassign [lindex $found 0] - a b c d
        set e [expr {$a + ($x1 - $a) / 2}]
        if {$e <= $a} { session_die "label $net starts at the left edge of its $lay rectangle ($a): no room for a slit" }
        box values [um $a $unit] [um $b $unit] [um $e $unit] [um $d $unit]
        erase $lay
        set what "label $net: $lay erased in [um $a $unit] [um $b $unit] [um $e $unit] [um $d $unit], across its wire at the wire's left end"
    }
    cut {
        set net [lindex $opargs 0]
        lassign [label_of $txt $net] - lay x1 y1 x2 y2 - port
        if {$port ne ""} { session_die "label $net is port $port; the cut label must be a plain label" }
        if {$x1 == $x2 || $y1 == $y2} { session_die "label $net has no area ($x1 $y1 $x2 $y2): it marks no cut" }
        box values [um $x1 $unit] [um $y1 $unit] [um $x2 $unit] [um $y2 $unit]
        erase $lay
        erase labels
        set what "node $net: $lay erased inside its label's rectangle [um $x1 $unit] [um $y1 $unit] [um $x2 $unit] [um $y2 $unit], the label erased"
    }
    swap {
        lassign $opargs a b
        # the saved .mag is edited below, after Magic's save
        set what ""
    }
    default { session_die "unknown operation '$op'" }
}
if {[catch {save $cell} msg]} { session_die "save: $msg" }

if {$op eq "swap"} {
    set txt [rd $mag]
    set la [label_of $txt $a]; set lb [label_of $txt $b]
    if {[lindex $la 7] eq "" || [lindex $lb 7] eq ""} { session_die "$a and $b must both be port labels" }
    set lines [split $txt \n]
    set ia [lindex $la 0]; set ib [lindex $lb 0]
    set geo {}
    foreach i [list $ia $ib] {
        set l [lindex $lines $i]
        if {![regexp {^([rf]label) (\S+ (?:s )?-?\d+ -?\d+ -?\d+ -?\d+) (.*)$} $l -> kw g rest]} { session_die "label line not read: $l" }
        lappend geo [list $kw $g $rest]
    }
    lassign $geo ga gb
    lset lines $ia "[lindex $ga 0] [lindex $gb 1] [lindex $ga 2]"
    lset lines $ib "[lindex $gb 0] [lindex $ga 1] [lindex $gb 2]"
    wr $mag [join $lines \n]
    set what "port labels $a and $b: rectangles and layers exchanged ($a now at [lindex $gb 1], $b at [lindex $ga 1]), names and port indices kept"
}
puts "DAMAGE-DONE $op: $what"
flush stdout
quit -noprompt
