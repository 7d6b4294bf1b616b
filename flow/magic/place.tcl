# Magic-side placement: run by flow/extract.tcl (extract_dc, tclsh) through
# run_magic.  Builds one flat cell of abutted library cells, with the labels
# of the placed cells replaced by the caller's port labels, and saves it as
# WORK/NAME.mag for flow/magic/extract.tcl.
# Environment:
#   JOULATCH_WORK    folder holding copies of the placed cells' .mag files
#                    (made by the caller inside build/); NAME.mag is saved there
#   JOULATCH_NAME    the flat cell's name
#   JOULATCH_PLACES  list of {cell x}: each cell's origin at (x, 0), um
#   JOULATCH_LABELS  list of {text layer x1 y1 x2 y2} (um): each becomes a
#                    label of the flat cell and its port of the list's index
#                    (1, 2, ...), in that order
# Every label of the placed cells is erased after flattening, so the flat
# cell's only labels (and ports) are the caller's: Magic keeps two labels
# of one node as two ports, joined in the netlist by a zero-ohm resistor
# (`ext2spice short resistor` in flow/magic/extract.tcl).
# Prints "PLACE-PORT text index" for each port and ends with "PLACE-DONE
# NAME"; a failed step prints "PLACE-ERROR: ..." and quits.

source [file join [file dirname [info script]] session.tcl]
session PLACE {work WORK name NAME places PLACES labels LABELS}
interp alias {} place_die {} session_die

cd $work
units microns
snap internal
set top ${name}_hier
foreach {c} [lsort -unique [lmap p $places {lindex $p 0}]] {
    if {![file exists $c.mag]} { place_die "no $c.mag in $work" }
}
if {[file exists $name.mag] || [file exists $top.mag]} { place_die "$name.mag or $top.mag is already in $work" }
load $top
foreach p $places {
    lassign $p c x
    if {[catch {getcell $c child 0 0 parent ${x}um 0um} msg]} { place_die "getcell $c at $x: $msg" }
    # the child must be the copy in the work folder
    set fp [cellname filepath $c]
    if {$fp ne "" && [file normalize $fp] ne [file normalize $work]} { place_die "cell $c was loaded from $fp, not from $work" }
}
select top cell
if {[catch {flatten $name} msg]} { place_die "flatten: $msg" }
load $name
select top cell
box grow c 2um
if {[catch {erase labels} msg]} { place_die "erase labels: $msg" }
set i 0
foreach lb $labels {
    lassign $lb text layer x1 y1 x2 y2
    incr i
    select clear
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    if {[catch {label $text c $layer} msg]} { place_die "label $text on $layer: $msg" }
    if {[catch {port make $i} msg]} { place_die "port $text: port make $i: $msg" }
    set got [port $text index]
    if {$got ne $i} { place_die "port $text: index '$got', not $i" }
    puts "PLACE-PORT $text $i"
}
select clear
if {[catch {save $name} msg]} { place_die "save $name: $msg" }
puts "PLACE-DONE $name"
flush stdout
quit -noprompt
