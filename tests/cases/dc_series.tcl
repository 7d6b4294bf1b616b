# DELIBERATE TEST BUG: puts a resistor in series with one port of a COPY of
# a DC-test placement netlist (build/tests/.../CELL.dc_CORNER.spice): inside
# the .subckt the port's node is renamed PORT_planted on every element line,
# and "Rplanted PORT PORT_planted OHMS" joins the two.  Used by
# tests/t_dc.tcl on copies under build/tests/ only.
# Usage: tclsh dc_series.tcl NETLIST PORT OHMS   (edits NETLIST in place)
lassign $argv path port ohms
if {![string match */build/tests/* [file normalize $path]]} { puts stderr "dc_series: refused, $path is not a copy under build/tests"; exit 1 }
set f [open $path]; set txt [read $f]; close $f
set out {}; set in 0; set hits 0; set done 0
foreach l [split $txt \n] {
    set w [regexp -all -inline {\S+} $l]
    if {[string match -nocase .subckt [lindex $w 0]]} {
        if {$port ni [lrange $w 2 end]} { puts stderr "dc_series: $port is no port of [lindex $w 1]"; exit 1 }
        set in 1; lappend out $l; continue
    }
    if {$in && [string match -nocase .ends [lindex $w 0]]} {
        lappend out "Rplanted $port ${port}_planted $ohms"
        set in 0; set done 1; lappend out $l; continue
    }
    if {$in && [regexp {^[RrCc]} [lindex $w 0]]} {
        foreach k {1 2} { if {[lindex $w $k] eq $port} { lset w $k ${port}_planted; incr hits } }
        set l [join $w " "]
    }
    lappend out $l
}
if {!$done || !$hits} { puts stderr "dc_series: no .subckt ... .ends or no element on $port in $path"; exit 1 }
set f [open $path w]; puts -nonewline $f [join $out \n]; close $f
