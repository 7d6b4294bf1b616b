# Deliberate test bug (a damaged copy, never applied to the tree itself).
# Usage: tclsh drc_spacing.tcl COPY LAYER S
# Appends to COPY/cells/fill_1/fill_1.tcl one box on LAYER (locali or
# metal1) placed S um above the top edge of that layer's bottom-rail shape
# of fill_1.  With S below the kit's spacing rule of the layer (li1 0.17,
# met1 0.14) Magic DRC must report a spacing error; with S equal to the
# rule the copy is as clean as the original.
lassign $argv copy layer s
set f [file join $copy cells fill_1 fill_1.tcl]
if {![file exists $f]} { error "no $f in the copy" }
switch -- $layer {
    locali { set base {[T rail li1width] / 2.0}; set x1 0.155; set x2 0.325; set h 0.34 }
    metal1 { set base {[T rail width] / 2.0};    set x1 0.10;  set x2 0.38;  set h 0.30 }
    default { error "layer $layer not handled" }
}
set fh [open $f a]
puts $fh "\n# deliberate test bug: a $layer box $s um above the rail's $layer"
puts $fh "set _y1 \[expr {$base + $s}\]"
puts $fh "box $x1 \$_y1 $x2 \[expr {\$_y1 + $h}\]; paint $layer"
close $fh
