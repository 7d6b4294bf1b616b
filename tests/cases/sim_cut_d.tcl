# DELIBERATE TEST BUG: damages a COPY of an extracted netlist so that the
# port D is cut from the devices it drives: in every element line the node
# named exactly D is renamed D_cut, so the port keeps no element and the
# inner D network floats.  Used by tests/t_sim.tcl on copies under
# build/tests/ only.
# Usage: tclsh sim_cut_d.tcl NETLIST   (edits NETLIST in place)
set path [lindex $argv 0]
set f [open $path]; set lines [split [read $f] \n]; close $f
set out {}
set n 0
foreach l $lines {
    if {![regexp -nocase {^\s*[.*+]} $l] && [llength $l] > 1} {
        set w [regexp -all -inline {\S+} $l]
        set nw {}
        foreach x $w { if {$x eq "D"} { lappend nw D_cut; incr n } else { lappend nw $x } }
        set l [join $nw " "]
    }
    lappend out $l
}
if {$n == 0} { puts stderr "sim_cut_d: node D not found in $path"; exit 1 }
set f [open $path w]; puts -nonewline $f [join $out \n]; close $f
