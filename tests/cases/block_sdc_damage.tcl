# DELIBERATE TEST DAMAGE (not part of the product): damages a copy of the
# block's SDC.  Usage: tclsh block_sdc_damage.tcl COPY OP ?ARG?
#   garble          cut the file in the middle of its clock line
#   warning         append a constraint on a port that does not exist
#                   (OpenSTA warns; the warning is in no explained list)
#   setup_out NS    append set_output_delay -max NS on Q_out
#   hold_out NS     append set_output_delay -min NS on Q_out
#   slew NS         append set_input_transition NS on D_in
source [file join [lindex $argv 0] tech template.tcl]
lassign $argv d op arg
set B [T block name]
set sdc [file join $d build $B $B.sdc]
set f [open $sdc]; set t [read $f]; close $f
set clk [dict get [T cell [lindex [T block chain] 0]] clock]
switch $op {
    garble {
        set i [string first create_clock $t]
        if {$i < 0} { error "no create_clock in $sdc" }
        set t [string range $t 0 [expr {$i + 20}]]
    }
    warning { append t "set_load 0.001 \[get_ports nokit_port\]\n" }
    setup_out { append t "set_output_delay -max $arg -clock $clk \[get_ports Q_out\]\n" }
    hold_out  { append t "set_output_delay -min $arg -clock $clk \[get_ports Q_out\]\n" }
    slew      { append t "set_input_transition $arg \[get_ports D_in\]\n" }
    default { error "unknown op $op" }
}
set f [open $sdc w]; puts -nonewline $f $t; close $f
puts "damage: $op $arg on $sdc"
