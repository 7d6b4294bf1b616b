# Deliberate test bug (a damaged copy, never applied to the tree itself).
# Usage: tclsh drc_layout_nwell.tcl COPY DY
# In COPY/cells/fill_1/fill_1.tcl, starts the nwell DY um above the
# template's nwell_y (DY negative: below it).
lassign $argv copy dy
set f [file join $copy cells fill_1 fill_1.tcl]
set fh [open $f]; set t [read $fh]; close $fh
set old {[T well nwell_y]}
if {[string first $old $t] < 0} { error "'$old' not found in $f" }
set t [string map [list $old "\[expr {\[T well nwell_y\] + ($dy)}\]"] $t]
set fh [open $f w]; puts -nonewline $fh "# deliberate test bug: nwell moved by $dy um\n$t"; close $fh
