# Deliberate test bug for the LVS gate's tests: in a COPY of the tree
# (argv: the copy's root), remove the only contact of node D in the pterf_1
# draw script: the poly contact on which the D pin's li1 stub lands.  The
# D label then sits on li1 that reaches no gate; the gates of XI1N, XI1P
# and XNF (on their poly) are left on a net of their own.
source [file join [file dirname [file normalize [info script]]] lvs_damage.tcl]
set root [lindex $argv 0]
puts [lvs_edit [file join $root cells pterf_1 pterf_1.tcl] \
    {    draw::pc $a15 $yD v v} \
    {    # (deliberate test bug: the D poly contact is not drawn)}]
