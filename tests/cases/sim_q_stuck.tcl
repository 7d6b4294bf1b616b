# DELIBERATE TEST BUG: damages a COPY of an extracted netlist so that the
# output Q is stuck at 0 (a 1-ohm resistor from Q to VGND inside the
# subcircuit).  Used by tests/t_sim.tcl on copies under build/tests/ only.
# Usage: tclsh sim_q_stuck.tcl NETLIST   (edits NETLIST in place)
set path [lindex $argv 0]
set f [open $path]; set txt [read $f]; close $f
set n [regsub -nocase {\n(\.ends)} $txt "\nRstuck_q Q VGND 1\n\\1" txt]
if {$n != 1} { puts stderr "sim_q_stuck: no single .ends in $path"; exit 1 }
set f [open $path w]; puts -nonewline $f $txt; close $f
