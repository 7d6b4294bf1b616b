# DELIBERATE TEST DAMAGE (not part of the product): damages a copy of the
# block's SDC.  Usage: tclsh block_sdc_damage.tcl COPY OP ?ARG? ?K?
# K: the index of a chain of the template's `block chains` (default 0, the
# first); its clock, data port and out port are the ones damaged.
#   garble          cut the file in the middle of its first clock line
#   warning         append a constraint on a port that does not exist
#                   (OpenSTA warns; the warning is in no explained list)
#   setup_out NS    append set_output_delay -max NS on chain K's out port
#   hold_out NS     append set_output_delay -min NS on chain K's out port
#   slew NS         append set_input_transition NS on chain K's data port
#   drop_clock CLK  take the create_clock line of clock CLK out
source [file join [lindex $argv 0] tech template.tcl]
lassign $argv d op arg k
if {$k eq ""} { set k 0 }
set B [T block name]
set sdc [file join $d build $B $B.sdc]
set f [open $sdc]; set t [read $f]; close $f
set ch [lindex [T block chains] $k]
if {$ch eq ""} { error "no chain $k in the template" }
set clk [dict get $ch clock]
set q [dict get $ch out]
set din [dict get $ch data]
switch $op {
    garble {
        set i [string first create_clock $t]
        if {$i < 0} { error "no create_clock in $sdc" }
        set t [string range $t 0 [expr {$i + 20}]]
    }
    warning { append t "set_load 0.001 \[get_ports nokit_port\]\n" }
    setup_out { append t "set_output_delay -max $arg -clock $clk \[get_ports $q\]\n" }
    hold_out  { append t "set_output_delay -min $arg -clock $clk \[get_ports $q\]\n" }
    slew      { append t "set_input_transition $arg \[get_ports $din\]\n" }
    drop_clock {
        set n [regsub -all -line "^create_clock -name $arg .*\n" $t {} t]
        if {$n != 1} { error "$n create_clock lines of clock $arg in $sdc" }
    }
    default { error "unknown op $op" }
}
set f [open $sdc w]; puts -nonewline $f $t; close $f
puts "damage: $op $arg (chain $k) on $sdc"
