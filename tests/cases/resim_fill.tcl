# Test helper (not a damage script) for tests that write a
# re-simulation dict themselves for check-arc (flow/writers.tcl): check-arc needs a point
# for every entry type of the cell's Liberty, so a test that means to judge
# one point fills in the others with points equal to the Liberty's own values
# (at the first entry of each index), which pass by construction.  Reads the
# Liberty with flow/liberty.tcl (the caller sources it); enumerates the entry
# types itself: each table group of each timing group, and the capacitance of
# each input pin.
#
#   resim_fill LIBPATH CELL POINTS -> POINTS plus one point per entry type
#                                     that POINTS do not cover (SI units)
proc resim_fill {libpath cell points} {
    set L [lib::read_file $libpath]
    set u [lib::units $L]
    set ts [dict get $u time]; set cs [dict get $u cap]
    set have {}
    foreach p $points {
        if {[dict exists $p pin]} { lappend have [list pin [dict get $p pin]] } else { lappend have [list [dict get $p arc] [dict get $p table]] }
    }
    set out $points
    foreach pin [lib::groups [lib::group $L cell $cell] pin] {
        set name [lindex $pin 2 0]
        if {[lib::attr $pin direction ""] eq "input" && [list pin $name] ni $have} {
            lappend out [dict create pin $name cap [expr {[lib::num [lib::attr $pin capacitance]] * $cs}]]
        }
        foreach t [lib::groups $pin timing] {
            set arc [list [lib::attr $t related_pin] $name [lib::attr $t timing_type]]
            foreach g [lindex $t 3] {
                if {[lindex $g 0] ne "g" || [list $arc [lindex $g 1]] in $have} continue
                set constraint [string match *_constraint [lindex $g 1]]
                set tab [lib::table $g $ts $ts [expr {$constraint ? $ts : $cs}]]
                set p [dict create arc $arc table [lindex $g 1] slew [lindex [dict get $tab i1] 0]]
                dict set p [expr {$constraint ? "dslew" : "load"}] [lindex [dict get $tab i2] 0]
                dict set p value [lindex [dict get $tab values] 0 0]
                lappend out $p
            }
        }
    }
    return $out
}
