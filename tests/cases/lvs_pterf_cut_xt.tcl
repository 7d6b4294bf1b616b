# Deliberate test bug for the LVS gate's tests: in a COPY of the tree
# (argv: the copy's root), cut the inner node xt in the pterf_1 draw
# script: the met1 lane that joins the XPF gate contact, the XNT/XPT drain
# strap and the NOR gate (XL1NA/XL1PA) contact is not drawn, so xt falls
# apart into pieces.
source [file join [file dirname [file normalize [info script]]] lvs_damage.tcl]
set root [lindex $argv 0]
puts [lvs_edit [file join $root cells pterf_1 pterf_1.tcl] \
    {    draw::m1 $b05 $yLH $q15 $yLH} \
    {    # (deliberate test bug: the xt met1 lane is not drawn)}]
