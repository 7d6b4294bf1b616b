# DELIBERATE TEST DAMAGE: this script breaks a COPY of an energy dict
# (build/CELL/energy_CORNER.dict, written by flow/energy.tcl) under
# build/tests/ so that tests/t_energy.tcl can check that check-energy
# (flow/writers.tcl) catches it.  It refuses any file outside build/tests/.
# Each operation is a bug a writer of the main session could make:
#
# Usage: tclsh energy_damage.tcl OP FILE args...
#   drop-returned FILE        PCLK's part counts only what it delivered: at
#                             every frequency and segment pclk takes the value
#                             of pclk_delivered, and total and the half-period
#                             and window figures grow by the returned energy
#   swap-parts FILE           the PCLK and VPWR parts trade values everywhere
#   idle-for-active FILE F    at frequency F, the toggling segment's figures
#                             take those of the D-held-0 segment
#   scale FILE F SEG KEY X    one figure multiplied by X
#   leak-least FILE           leak_worst takes the least of the held states'
#                             leakages (the greatest belongs there)
#   set FILE F SEG KEY V      one figure set to V
# and a COPY of a Liberty file (edited as text, brace matching of its own,
# not through flow/liberty.tcl):
#   lib-power FILE CELL PIN WHEN TABLE K MODE X   in the internal_power group
#        of PIN whose `when` is WHEN ('-': the one with a related_pin), value
#        K of table TABLE (rise_power or fall_power): MODE scale (times X) or
#        add (plus X, in the file's units)
#   lib-leak FILE CELL WHEN MODE X                the leakage_power value of
#        state WHEN: MODE scale or add
#   lib-leak-swap FILE CELL WHEN1 WHEN2           two states trade their values

proc die {m} { puts stderr "energy_damage: $m"; exit 3 }
proc rd {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc wr {f d} { set h [open $f w]; dict for {k v} $d { puts $h [list $k $v] }; close $h }

# the span {open close} of the body of the group whose header matches RE,
# starting at or after FROM and before TO
proc close_of {t open} {
    set depth 0
    for {set i $open} {$i < [string length $t]} {incr i} {
        set c [string index $t $i]
        if {$c eq "\{"} { incr depth } elseif {$c eq "\}"} { incr depth -1; if {$depth == 0} { return $i } }
    }
    die "no closing brace"
}
proc groups_in {t re from to} {
    set out {}
    while {[regexp -indices -start $from $re $t m] && [lindex $m 0] < $to} {
        set open [string first "\{" $t [lindex $m 1]]
        set close [close_of $t $open]
        lappend out [list $open $close]
        set from [expr {$close + 1}]
    }
    return $out
}
proc one_group {t re from to what} {
    set g [groups_in $t $re $from $to]
    if {[llength $g] != 1} { die "[llength $g] groups $what" }
    return [lindex $g 0]
}
# the numbers of a value in a text span: replace number K of `values ("...")`
proc edit_number {x mode v} {
    switch -- $mode {
        scale { return [format %.7g [expr {$x * $v}]] }
        add { return [format %.7g [expr {$x + $v}]] }
        default { die "mode '$mode'" }
    }
}
proc leak_group {t cell when} {
    lassign [one_group $t "cell \\(\"$cell\"\\)" 0 [string length $t] "cell $cell"] c0 c1
    set hit {}
    foreach g [groups_in $t {leakage_power \(\)} $c0 $c1] {
        if {[string first "when : \"$when\"" [string range $t {*}$g]] >= 0} { lappend hit $g }
    }
    if {[llength $hit] != 1} { die "[llength $hit] leakage_power groups when $when" }
    return [lindex $hit 0]
}

lassign $argv op f
if {[string match lib-* $op]} {
    if {$f eq "" || ![string match */build/tests/* [file normalize $f]]} { die "refused: '$f' is not under build/tests" }
    if {![file exists $f]} { die "no file $f" }
    set t [rd $f]
    switch -- $op {
        lib-power {
            lassign [lrange $argv 2 end] cell pin when table k mode x
            lassign [one_group $t "cell \\(\"$cell\"\\)" 0 [string length $t] "cell $cell"] c0 c1
            lassign [one_group $t "pin \\(\"$pin\"\\)" $c0 $c1 "pin $pin"] p0 p1
            set hit {}
            foreach g [groups_in $t {internal_power \(\)} $p0 $p1] {
                set body [string range $t {*}$g]
                if {($when eq "-" && [string first related_pin $body] >= 0) || ($when ne "-" && [string first "when : \"$when\"" $body] >= 0)} { lappend hit $g }
            }
            if {[llength $hit] != 1} { die "[llength $hit] internal_power groups on $pin when $when" }
            lassign [lindex $hit 0] g0 g1
            lassign [one_group $t "$table \\(" $g0 $g1 "$table"] t0 t1
            if {![regexp -indices -start $t0 {values \("([^"]*)"\)} $t m vals] || [lindex $m 0] > $t1} { die "no values in $table" }
            set nums [split [string range $t {*}$vals] ,]
            if {$k < 0 || $k >= [llength $nums]} { die "no value $k" }
            lset nums $k " [edit_number [string trim [lindex $nums $k]] $mode $x]"
            set t [string replace $t {*}$vals [string trimleft [join $nums ,]]]
        }
        lib-leak {
            lassign [lrange $argv 2 end] cell when mode x
            lassign [leak_group $t $cell $when] g0 g1
            if {![regexp -indices -start $g0 {value : ([^ ;]+) ;} $t m v] || [lindex $m 0] > $g1} { die "no value" }
            set t [string replace $t {*}$v [edit_number [string range $t {*}$v] $mode $x]]
        }
        lib-leak-swap {
            lassign [lrange $argv 2 end] cell w1 w2
            set vals {}
            foreach w [list $w1 $w2] {
                lassign [leak_group $t $cell $w] g0 g1
                if {![regexp -indices -start $g0 {value : ([^ ;]+) ;} $t m v] || [lindex $m 0] > $g1} { die "no value" }
                lappend vals $v
            }
            lassign $vals v1 v2
            set x1 [string range $t {*}$v1]; set x2 [string range $t {*}$v2]
            # the later span first, so that the earlier stays where it is
            if {[lindex $v1 0] > [lindex $v2 0]} {
                set t [string replace $t {*}$v1 $x2]; set t [string replace $t {*}$v2 $x1]
            } else {
                set t [string replace $t {*}$v2 $x1]; set t [string replace $t {*}$v1 $x2]
            }
        }
        default { die "unknown op '$op'" }
    }
    set h [open $f w]; puts -nonewline $h $t; close $h
    exit 0
}
if {$f eq "" || ![string match */build/tests/* [file normalize $f]]} { die "refused: '$f' is not under build/tests" }
if {![file exists $f]} { die "no file $f" }
set d [rd $f]
if {[catch {dict size $d}]} { die "$f is not a dict" }
set segs {idle0 idle1 toggle}
switch -- $op {
    drop-returned {
        foreach fr [dict get $d freqs] {
            foreach seg $segs {
                set r [dict get $d energy $fr $seg pclk_returned]
                dict set d energy $fr $seg pclk [dict get $d energy $fr $seg pclk_delivered]
                dict set d energy $fr $seg total [expr {[dict get $d energy $fr $seg total] + $r}]
            }
        }
    }
    swap-parts {
        foreach fr [dict get $d freqs] {
            foreach seg $segs {
                set a [dict get $d energy $fr $seg pclk]; set b [dict get $d energy $fr $seg vpwr]
                dict set d energy $fr $seg pclk $b
                dict set d energy $fr $seg vpwr $a
            }
        }
    }
    idle-for-active {
        set fr [lindex $argv 2]
        if {![dict exists $d energy $fr]} { die "no frequency $fr" }
        foreach k {total pclk pclk_delivered pclk_returned vpwr driver load} {
            dict set d energy $fr toggle $k [dict get $d energy $fr idle0 $k]
        }
    }
    scale {
        lassign [lrange $argv 2 end] fr seg key x
        if {![dict exists $d energy $fr $seg $key]} { die "no figure $fr $seg $key" }
        dict set d energy $fr $seg $key [expr {[dict get $d energy $fr $seg $key] * $x}]
    }
    set {
        lassign [lrange $argv 2 end] fr seg key v
        if {![dict exists $d energy $fr $seg $key]} { die "no figure $fr $seg $key" }
        dict set d energy $fr $seg $key $v
    }
    leak-least {
        set v {}
        dict for {lv bs} [dict get $d leakage] { dict for {b x} $bs { lappend v [dict get $x total] } }
        dict set d leak_worst [lindex [lsort -real $v] 0]
    }
    default { die "unknown op '$op'" }
}
wr $f $d
