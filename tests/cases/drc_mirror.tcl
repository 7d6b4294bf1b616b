# Deliberate test bug (a damaged copy, never applied to the tree itself).
# Usage: tclsh drc_mirror.tcl COPY
# Appends to COPY/cells/fill_1/fill_1.tcl a metal2 box lying just above the
# cell's top edge (0.03 um above it, 0.20 um high).  Alone, and between two
# taps, it breaks no rule; in the array the mirrored upper row puts the
# box's mirror image 0.06 um below it, under the kit's metal2 spacing
# (0.14 um), so only the array arrangement has an error.
lassign $argv copy
set f [file join $copy cells fill_1 fill_1.tcl]
if {![file exists $f]} { error "no $f in the copy" }
set fh [open $f a]
puts $fh "\n# deliberate test bug: metal2 over the top edge that meets its mirror image"
puts $fh {set _H [T row height]}
puts $fh {box 0.04 [expr {$_H + 0.03}] 0.44 [expr {$_H + 0.23}]; paint metal2}
close $fh
