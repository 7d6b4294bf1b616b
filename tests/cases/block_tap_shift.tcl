# DELIBERATE TEST DAMAGE (not part of the product): moves one tap of a copy
# of the routed block's DEF by one site, so one tap-to-tap distance is one
# site more than the tap pitch (just past the limit).  Usage:
#   tclsh block_tap_shift.tcl COPY
# The tap tap_r0_1 swaps places with the 1-site fill cell beside it (right
# side first, else left), so no cells overlap.
source [file join [lindex $argv 0] tech template.tcl]
set B [T block name]
set def [file join [lindex $argv 0] build $B $B.def]
set f [open $def]; set t [read $f]; close $f
regexp {UNITS DISTANCE MICRONS (\d+)} $t -> dbu
set sw [expr {round([T site width]*$dbu)}]
set tap [T tap cell]
if {![regexp "\n    - tap_r0_1 $tap \\+ (\\S+) \\( (\\d+) (\\d+) \\) (\\S+)" $t -> st tx ty to]} { error "no tap_r0_1 in $def" }
set f [open [file join [lindex $argv 0] build $tap $tap.lef]]; set lef [read $f]; close $f
if {![regexp {SIZE (\S+) BY} $lef -> tapw]} { error "no SIZE in the $tap LEF" }
set tw [expr {round($tapw*$dbu)}]
set fill ""
foreach {side fx newtap} [list right [expr {$tx+$tw}] [expr {$tx+$sw}] left [expr {$tx-$sw}] [expr {$tx-$sw}]] {
    if {[regexp "\n    - (\\S+) fill_1 \\+ PLACED \\( $fx $ty \\) (\\S+)" $t -> fname fo]} {
        set fill $fname; break
    }
}
if {$fill eq ""} { error "no 1-site fill beside tap_r0_1" }
set newfill [expr {$side eq "right" ? $tx : $tx + $tw - $sw}]
regsub "(\n    - tap_r0_1 $tap \\+ \\S+ \\( )$tx $ty" $t "\\1$newtap $ty" t
regsub "(\n    - $fill fill_1 \\+ PLACED \\( )$fx $ty" $t "\\1$newfill $ty" t
set f [open $def w]; puts -nonewline $f $t; close $f
puts "damage: tap_r0_1 moved from $tx to $newtap, $fill from $fx to $newfill ($side)"
