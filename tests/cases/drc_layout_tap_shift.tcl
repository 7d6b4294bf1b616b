# Deliberate test bug (a damaged copy, never applied to the tree itself).
# Usage: tclsh drc_layout_tap_shift.tcl COPY WHAT VALUE
#   WHAT ny : moves tap_1's n-tap so its centre is at y = VALUE um (the
#             nsdm Magic grows from it, 0.33 um below that centre, then
#             starts at VALUE - 0.33; the layout wrapper's nsdm rectangle
#             from implant_y up stays where it is)
#   WHAT dx : starts tap_1's tap diffusion at x = VALUE um from the left
#             edge (its implant, grown 0.125 um, then starts at VALUE - 0.125)
# in COPY/cells/tap_1/tap_1.tcl.
lassign $argv copy what value
set f [file join $copy cells tap_1 tap_1.tcl]
set fh [open $f]; set t [read $fh]; close $fh
switch -- $what {
    ny { set old {set ny  [expr {$H - $py}]}; set new "set ny  $value   ;# deliberate test bug" }
    dx { set old {set dx1 [expr {[T well implant_inset] + 0.125}]}; set new "set dx1 $value   ;# deliberate test bug" }
    default { error "unknown WHAT $what" }
}
if {[string first $old $t] < 0} { error "line '$old' not found in $f" }
set fh [open $f w]; puts -nonewline $fh [string map [list $old $new] $t]; close $fh
