# Magic-side DRC: run by flow/drc.tcl (tclsh) through run_magic.
# Environment:
#   JOULATCH_ROOT   tree
#   JOULATCH_WORK   working folder (build/NAME/drc), made by the caller
#   JOULATCH_GDS    list of GDS files to read (the cell's and the tap's)
#   JOULATCH_LAYOUTS list of {name placements}: each placement is
#                   {cell orient x y} with x y the parent point where the
#                   child's origin goes (orient as Magic's getcell takes
#                   it: 0, v = mirrored about x, h = mirrored about y,
#                   180 = both; flow/drc.tcl uses 0, v, h and 180);
#                   or {name {block TOP}} to check the cell TOP as read.
# For each layout it builds the arrangement, flattens it into a new cell,
# runs `drc style drc(full)`, `drc check`, `drc catchup`, and prints every
# box of `drc listall why` over the whole flat cell:
#   DRC-BEGIN name
#   DRC-ERR <rule text> | x1 y1 x2 y2        (microns)
#   DRC-END name <number of boxes>
# A step that fails prints "DRC-ERROR: ..." and quits; the caller fails.

source [file join [file dirname [info script]] session.tcl]
session DRC {work WORK gdss GDS layouts LAYOUTS}
interp alias {} drc_die {} session_die

cd $work
units microns
snap internal
foreach g $gdss {
    if {![file exists $g]} { drc_die "missing GDS $g" }
    if {[catch {gds read $g} msg]} { drc_die "gds read $g: $msg" }
}
set have [cellname list allcells]
puts "DRC-CELLS $have"

drc style drc(full)
foreach lay $layouts {
    lassign $lay name places
    if {[lindex $places 0] eq "block"} {
        set top [lindex $places 1]
        if {$top ni $have} { drc_die "no cell $top in the GDS read" }
        load $top
    } else {
        load $name
        foreach pl $places {
            lassign $pl c orient x y
            if {$c ni $have} { drc_die "no cell $c in the GDS read" }
            if {$orient eq "0"} {
                set r [catch {getcell $c child 0 0 parent $x $y} msg]
            } else {
                set r [catch {getcell $c $orient child 0 0 parent $x $y} msg]
            }
            if {$r} { drc_die "getcell $c at $x $y: $msg" }
        }
    }
    select top cell
    if {[catch {flatten ${name}_flat} msg]} { drc_die "flatten $name: $msg" }
    load ${name}_flat
    select top cell
    puts "DRC-BBOX $name [box values]"
    drc check
    drc catchup
    select top cell
    box grow c 2
    if {[catch {drc listall why} res]} { drc_die "drc listall why on $name: $res" }
    puts "DRC-BEGIN $name"
    set n 0
    foreach {why boxes} $res {
        set why [string map {\n " " | /} $why]
        foreach b $boxes {
            puts "DRC-ERR $why | $b"
            incr n
        }
    }
    puts "DRC-END $name $n"
    flush stdout
}
puts "DRC-DONE"
quit -noprompt
