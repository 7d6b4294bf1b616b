# Deliberate test bug for the LVS gate's tests: in a COPY of the tree
# (argv: the copy's root), swap the D and PCLK pins in the pterf_1 draw
# script: the label D is put where PCLK's was (on the cross PMOS sources)
# and PCLK where D's was (on the input gates).  The port indices follow the
# names, so the extracted .subckt keeps the template's port order and only
# the connectivity differs.
source [file join [file dirname [file normalize [info script]]] lvs_damage.tcl]
set root [lindex $argv 0]
set p [file join $root cells pterf_1 pterf_1.tcl]
puts [lvs_edit $p {draw::pin D $xD $yD [dict get $idx D] input} {draw::pin JOULATCH_SWAP_TMP $xD $yD [dict get $idx PCLK] input}]
puts [lvs_edit $p {draw::pin PCLK $xP $yP7 [dict get $idx PCLK] input} {draw::pin D $xP $yP7 [dict get $idx D] input}]
puts [lvs_edit $p {draw::pin JOULATCH_SWAP_TMP} {draw::pin PCLK}]
