# Deliberate test bug for the LVS gate's tests: in a COPY of the tree
# (argv: the copy's root, a factor), make the pterf_1 draw script draw the
# output inverter's NMOS XO1N (one finger, no parallel twin) with its
# schematic W times the factor.  The draw script snaps W to the 0.005 um
# grid; the schematic netlist is left as it is, so LVS compares the drawn W
# with the schematic's.
source [file join [file dirname [file normalize [info script]]] lvs_damage.tcl]
lassign $argv root factor
if {![string is double -strict $factor]} { error "usage: lvs_pterf_scale_w.tcl ROOT FACTOR" }
set old {set pterf::dev [draw::read_devices [file join [Troot] build $pterf::cell $pterf::cell.spice] $pterf::cell]}
puts [lvs_edit [file join $root cells pterf_1 pterf_1.tcl] $old \
    "$old\n# (deliberate test bug: XO1N drawn with W x $factor)\ndict set pterf::dev XO1N w \[expr {\[dict get \$pterf::dev XO1N w\] * $factor}\]"]
