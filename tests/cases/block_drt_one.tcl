# DELIBERATE TEST DAMAGE (not part of the product): makes a copy of the
# routed block report one detailed-routing violation, just past the
# specification's limit of zero.  Usage: tclsh block_drt_one.tcl COPY
# Appends one violation to drt.rpt and sets the router's last
# 'Number of violations' line of pnr.log to 1, so both sources agree.
source [file join [lindex $argv 0] tech template.tcl]
set B [T block name]
set bd [file join [lindex $argv 0] build $B]
set f [open $bd/drt.rpt a]
puts $f "violation type: Short\n\tsrcs: net:n1 net:PCLK\n\tbbox = (1.0000, 1.0000) - (1.1000, 1.1000) on Layer met1"
close $f
set f [open $bd/pnr.log]; set t [read $f]; close $f
set all [regexp -all -indices -inline {Number of violations = \d+} $t]
if {![llength $all]} { error "no violations line in pnr.log" }
lassign [lindex $all end] a b
set t "[string range $t 0 [expr {$a-1}]]Number of violations = 1[string range $t [expr {$b+1}] end]"
set f [open $bd/pnr.log w]; puts -nonewline $f $t; close $f
puts "damage: drt.rpt and pnr.log report 1 violation"
