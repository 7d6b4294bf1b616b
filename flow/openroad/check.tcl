# OpenROAD: re-read the routed block's DEF and check it, independently of the
# detailed router's own report.  Run by flow/block.tcl (stage check) with env
# JOULATCH_ROOT and JOULATCH_TECHLEF.  Writes build/BLOCK/check_drc.rpt and
# prints, for flow/block.tcl to read:
#   JOULATCH placement ok|failed
#   JOULATCH unrouted N      (signal nets with two or more terminals and no wire)
#   JOULATCH instances N
source [file join $::env(JOULATCH_ROOT) flow openroad open.tcl]
read_def [file join $bd $B.def]
set blk [[[ord::get_db] getChip] getBlock]

if {[catch {check_placement -verbose} msg]} {
    puts "check_placement: $msg"
    puts "JOULATCH placement failed"
} else {
    puts "JOULATCH placement ok"
}
set unrouted 0
foreach net [$blk getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    set terms [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$terms < 2} continue
    if {[$net getWire] eq "NULL"} {
        puts "unrouted net [$net getName]"
        incr unrouted
    }
}
puts "JOULATCH unrouted $unrouted"
puts "JOULATCH instances [llength [$blk getInsts]]"
# the whole die (a box in database units)
set die [$blk getDieArea]
drt::check_drc -output_file [file join $bd check_drc.rpt] \
    -box [list [$die xMin] [$die yMin] [$die xMax] [$die yMax]]
puts "JOULATCH check done"
