# Magic-side extraction: run by flow/extract.tcl (tclsh) through run_magic,
# one Magic session per netlist (a second extraction style in the same
# session makes Magic report "Resistance class values don't match" when it
# reads back the .ext files).
# Environment:
#   JOULATCH_CELL   cell name; JOULATCH_WORK: folder holding a copy of
#                   CELL.mag (made by the caller inside build/); Magic writes
#                   its .ext/.sim/.nodes/.res.ext files there.
#   JOULATCH_MODE   lvs: `extract all` and `ext2spice lvs` (no parasitics)
#                   pex: `extract do resistance`, `extract all`, ext2sim,
#                        `extresist all`, then ext2spice with cthresh 0,
#                        rthresh 0 and `extresist on` (R and C)
#   JOULATCH_STYLE  Magic extract style (the template's corner row)
#   JOULATCH_SPICE  output netlist path
#   JOULATCH_RESIST 1: pex with resistance (extresist); 0: pex with C only,
#                   for a cell without devices (extresist adds no R to such
#                   a cell, and Magic 8.3.629 crashes in `extresist all` on
#                   tap_1, whose nets are only shorted ports)
#   JOULATCH_GDS    optional (unset or empty: the cell is CELL.mag in WORK):
#                   a GDS library in WORK holding the cell (a copy the caller
#                   made inside build/, e.g. of the kit's library for the
#                   reference flop of flow/reference.tcl); Magic reads it
#                   (`gds read`), the cell must be among the cells read, and
#                   JOULATCH_PORTS (a SPICE file in WORK whose .subckt line
#                   names the cell's ports in order) orders its ports by
#                   `readspice`.  Prints "EXTRACT-BBOX x1 y1 x2 y2" (um): the
#                   cell's FIXED_BBOX (its boundary as read), else its bbox.
# Shorted ports (a tap ties VPB to VPWR and VNB to VGND) are kept as ports
# joined by a zero-ohm resistor (`ext2spice short resistor`), so the
# .subckt line keeps every port of the template row.
# Ends with "EXTRACT-DONE"; a failed step prints "EXTRACT-ERROR: ..." and quits.

source [file join [file dirname [info script]] session.tcl]
session EXTRACT {cell CELL work WORK mode MODE style STYLE spice SPICE resist RESIST}
interp alias {} ext_die {} session_die

cd $work
set gds [expr {[info exists ::env(JOULATCH_GDS)] ? $::env(JOULATCH_GDS) : ""}]
if {$gds ne ""} {
    # a GDS library copied into the work folder; the cell is read from it
    if {[file normalize [file dirname $gds]] ne [file normalize $work]} { ext_die "GDS $gds is not in $work" }
    if {![file exists $gds]} { ext_die "no GDS $gds" }
    if {![info exists ::env(JOULATCH_PORTS)] || ![file exists $::env(JOULATCH_PORTS)]} { ext_die "a GDS source needs JOULATCH_PORTS, a SPICE file of the cell's ports" }
    if {[catch {gds read $gds} msg]} { ext_die "gds read $gds: $msg" }
    if {$cell ni [cellname list allcells]} { ext_die "no cell $cell in $gds" }
    if {[catch {load $cell} msg]} { ext_die "load $cell: $msg" }
    # the port order of the SPICE file (readspice annotates the cells it
    # names, and leaves another cell in the edit window)
    if {[catch {readspice $::env(JOULATCH_PORTS)} msg]} { ext_die "readspice $::env(JOULATCH_PORTS): $msg" }
    if {[catch {load $cell} msg]} { ext_die "load $cell: $msg" }
    # the boundary in um (`cif scale out`: um per internal unit)
    select top cell
    set sc [cif scale out]
    if {[catch {property FIXED_BBOX} bb] || [llength $bb] != 4} { set bb [box values] }
    puts "EXTRACT-BBOX [join [lmap v $bb {format %.4f [expr {$v * $sc}]}] { }]"
} else {
    if {![file exists $cell.mag]} { ext_die "no $cell.mag in $work" }
    if {[catch {load $cell} msg]} { ext_die "load $cell: $msg" }
}
# the loaded cell must be the copy in the work folder
# (Magic gives an empty path for a cell read from the working folder)
set fp [cellname filepath $cell]
if {$fp ne "" && [file normalize $fp] ne [file normalize $work]} { ext_die "cell $cell was loaded from $fp, not from $work" }
select top cell
if {[catch {extract style $style} msg]} { ext_die "extract style $style: $msg" }
switch -- $mode {
    lvs {
        if {[catch {
            extract all
            ext2spice lvs
            ext2spice short resistor
            ext2spice -o $spice
        } msg]} { ext_die "lvs extraction: $msg" }
    }
    pex {
        if {!$resist} {
            if {[catch {
                extract all
                ext2spice lvs
                ext2spice short resistor
                ext2spice cthresh 0
                ext2spice rthresh 0
                ext2spice -o $spice
            } msg]} { ext_die "pex extraction (C only): $msg" }
        } elseif {[catch {
            extract do resistance
            extract all
            ext2sim labels on
            ext2sim
            extresist tolerance 10
            extresist all
            ext2spice lvs
            ext2spice short resistor
            ext2spice cthresh 0
            ext2spice rthresh 0
            ext2spice extresist on
            ext2spice -o $spice
        } msg]} { ext_die "pex extraction: $msg" }
    }
    default { ext_die "unknown mode $mode" }
}
puts "EXTRACT-DONE $mode $style"
flush stdout
quit -noprompt
