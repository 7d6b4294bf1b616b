# Deliberate test bug (a damaged copy, never applied to the tree itself).
# Usage: tclsh drc_layout_pin.tcl COPY X Y
# Gives the COPY's fill_1 a signal port A: the copy's template row of fill_1
# gets A first in its ports, and fill_1.tcl paints a 0.17 um li1 square
# centred on X,Y with the label A on it.  With X,Y on a track crossing
# (0.24 + 0.48k, 0.185 + 0.37j) the layout gate passes; off a crossing it
# must fail.
lassign $argv copy x y
set tf [file join $copy tech template.tcl]
set fh [open $tf]; set t [read $fh]; close $fh
# the row's opening up to its ports (the dc entry follows in the row)
set old "cell fill_1  \{kind fill ports \{VPWR VGND VPB VNB\}"
if {[string first $old $t] < 0} { error "fill_1 row not found in $tf" }
set t [string map [list $old "cell fill_1  \{kind fill ports \{A VPWR VGND VPB VNB\} data A"] $t]
set fh [open $tf w]; puts -nonewline $fh $t; close $fh
set f [file join $copy cells fill_1 fill_1.tcl]
set fh [open $f a]
puts $fh "\n# deliberate test bug: a signal pin A at $x,$y"
puts $fh "box [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]; paint locali"
puts $fh "label A c locali"
close $fh
