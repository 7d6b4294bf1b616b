# Deliberate test bug (a damaged copy, never applied to the tree itself).
# Usage: tclsh drc_layout_implant_shift.tcl COPY WHAT VALUE
# edits COPY/flow/magic/layout.tcl, the layout wrapper that sets each
# cell's implant rectangles (MASKHINTS_NSDM / MASKHINTS_PSDM):
#   WHAT iy      : the rectangles meet at implant_y + VALUE um, not at
#                  implant_y
#   WHAT inset   : the rectangles stay implant_inset + VALUE um inside the
#                  cell edges, not implant_inset
#   WHAT kind    : the rectangles are those of a cell of kind VALUE (tap,
#                  flop or fill), not of the cell's own kind
#   WHAT norepair: the saved .mag's MASKHINTS_VALUE line (NSDM or PSDM) is
#                  left as Magic 8.3.629 saves it (empty)
lassign $argv copy what value
set f [file join $copy flow magic layout.tcl]
set fh [open $f]; set t [read $fh]; close $fh
switch -- $what {
    iy       { set old {set iy [T well implant_y]}
               set new "set iy \[expr {\[T well implant_y\] + $value}\]   ;# deliberate test bug" }
    inset    { set old {set in [T well implant_inset]}
               set new "set in \[expr {\[T well implant_inset\] + $value}\]   ;# deliberate test bug" }
    kind     { set old {set kind [dict get [T cell $cell] kind]}
               set new "set kind $value   ;# deliberate test bug" }
    norepair { set old {set txt [string map [list $line "string MASKHINTS_$layer $v"] $txt]}
               set new "if {\$layer ne \"$value\"} { $old }   ;# deliberate test bug" }
    default { error "unknown WHAT $what" }
}
if {[llength [regexp -all -inline -- [string map {[ \\[ ] \\] $ \\$ \{ \\\{ \} \\\} ( \\( ) \\) . \\. * \\* + \\+ ? \\?} $old] $t]] != 1} {
    error "line '$old' not found once in $f"
}
set fh [open $f w]; puts -nonewline $fh [string map [list $old $new] $t]; close $fh
