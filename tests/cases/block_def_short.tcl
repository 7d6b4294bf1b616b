# DELIBERATE TEST DAMAGE (not part of the product): plants a short in a copy
# of the routed block's DEF.  Usage: tclsh block_def_short.tcl COPY
# Copies the first two-point wire segment of the first chain's clock net
# (met1, else met2) into the routing of another signal net, so the two nets
# overlap.
source [file join [lindex $argv 0] tech template.tcl]
set B [T block name]
set def [file join [lindex $argv 0] build $B $B.def]
set f [open $def]; set t [read $f]; close $f
set clk [dict get [lindex [T block chains] 0] clock]
if {![regexp -indices {\nNETS \d+ ;.*?\nEND NETS} $t nets]} { error "no NETS in $def" }
if {![regexp -indices -start [lindex $nets 0] "\n    - $clk \[^;\]*;" $t span]} { error "no net $clk in $def" }
set cnet [string range $t {*}$span]
set seg ""
foreach layer {met1 met2} {
    if {[regexp "(?:ROUTED|NEW) $layer \\( (\\d+) (\\d+)(?: \\d+)? \\) \\( (\\S+) (\\S+)(?: \\d+)? \\)" $cnet -> x1 y1 x2 y2]} {
        set seg "NEW $layer ( $x1 $y1 ) ( $x2 $y2 )"; break
    }
}
if {$seg eq ""} { error "no wire segment of $clk in $def" }
# the first other signal net with routing
set start [lindex $nets 0]
set done 0
foreach m [regexp -all -inline -indices -start $start {\n    - (\S+) [^;]*ROUTED[^;]*;} $t] {
    lassign $m a b
    if {$b > [lindex $nets 1]} break
    set name [lindex [string range $t $a $b] 1]
    if {$name eq $clk} continue
    set t "[string range $t 0 [expr {$b-2}]]\n      $seg ;[string range $t [expr {$b+1}] end]"
    puts "damage: $seg of $clk added to net $name"
    set done 1
    break
}
if {!$done} { error "no other routed signal net in $def" }
set f [open $def w]; puts -nonewline $f $t; close $f
