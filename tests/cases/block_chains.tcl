# DELIBERATE TEST DAMAGE (not part of the product): changes the block's
# chains in a copy of the tree, by a line appended to the copy's template
# that sets `block chains` again.  Usage: tclsh block_chains.tcl COPY OP
#   mixed      the second chain's last flop is a pterf_1 (sine) on the
#              square clock
#   port_twice the second chain's data port is the first chain's
#   inst_twice the second chain's first instance has the first chain's name
#   not_flop   the second chain's first flop is the tap cell
#   odd        the second chain's flops lack the last cell
#   none       no chain at all
#   drop       the second chain taken out (its cell is then not instanced)
#   third      a third chain (one pterf_1, clock PCLK2, D_x -> Q_x) added:
#              not a damage, a new chain as row data
set copy [lindex $argv 0]
set op [lindex $argv 1]
set tpl [file join $copy tech template.tcl]
source $tpl
set chains [T block chains]
if {[llength $chains] < 2} { error "the template has fewer than two chains" }
lassign $chains c0 c1
set f0 [dict get $c0 flops]
set f1 [dict get $c1 flops]
switch -- $op {
    mixed      { dict set c1 flops [lreplace $f1 end end [lindex $f0 1]] }
    port_twice { dict set c1 data [dict get $c0 data] }
    inst_twice { dict set c1 flops [lreplace $f1 0 0 [lindex $f0 0]] }
    not_flop   { dict set c1 flops [lreplace $f1 1 1 [T tap cell]] }
    odd        { dict set c1 flops [lrange $f1 0 end-1] }
    none       { set chains {} }
    drop       { set chains [list $c0] }
    third      { lappend chains [list clock PCLK2 data D_x out Q_x flops [list fx0 [lindex $f0 1]]] }
    default    { error "unknown op $op" }
}
if {$op ni {none drop third}} { set chains [lreplace $chains 1 1 $c1] }
set f [open $tpl a]
puts $f "# DELIBERATE TEST DAMAGE of tests/cases/block_chains.tcl ($op)"
puts $f [list dict set ::joulatch::table block chains $chains]
close $f
puts "damage: block chains ($op): $chains"
