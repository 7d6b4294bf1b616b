# DELIBERATE TEST DAMAGE: this script breaks a COPY of a Liberty file under
# build/tests/ so that tests/t_resim.tcl can check that check-arc
# (flow/writers.tcl) catches it.  It refuses any file outside build/tests/.
# It edits the text with brace matching of its own, not through
# flow/liberty.tcl, so a fault of the project's reader does not hide the
# damage.  (Single values and attributes are changed with
# tests/cases/lib_damage.tcl.)
#
# Usage: tclsh resim_damage.tcl OP FILE args...
#   swap-tables FILE CELL PIN TYPE A B   in the timing group of PIN with
#        timing_type TYPE, the table groups A and B trade names (e.g.
#        rise_constraint and fall_constraint: the rise and fall tables swapped)
#   swap-types FILE CELL PIN A B         the timing groups of PIN with
#        timing_type A and B trade their timing_type (e.g. setup_rising and
#        hold_rising: the setup and hold tables swapped)

proc die {m} { puts stderr "resim_damage: $m"; exit 3 }
proc rd {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc wr {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# index of the '}' closing the '{' at OPEN
proc closing {t open} {
    set depth 0
    for {set i $open} {$i < [string length $t]} {incr i} {
        switch -- [string index $t $i] {
            "\{" { incr depth }
            "\}" { incr depth -1; if {$depth == 0} { return $i } }
        }
    }
    die "no closing brace"
}
# {open close} of the body of the first group whose header matches RE at
# or after FROM and starts before TO
proc body {t re from to} {
    if {![regexp -indices -start $from $re $t m] || [lindex $m 0] > $to} { die "no group /$re/" }
    set open [string first "\{" $t [lindex $m 1]]
    return [list $open [closing $t $open]]
}
# the timing groups of PIN in CELL: list of {open close timing_type}
proc timings {t cell pin} {
    set c [body $t "cell \\(\"$cell\"\\)" 0 [string length $t]]
    set p [body $t "pin \\(\"$pin\"\\)" {*}$c]
    set out {}
    set from [lindex $p 0]
    while {[regexp -indices -start $from {timing \(\) \{} $t m] && [lindex $m 0] < [lindex $p 1]} {
        set open [expr {[lindex $m 1]}]
        set close [closing $t $open]
        if {![regexp {timing_type : "([^"]+)"} [string range $t $open $close] -> ty]} { die "a timing group of $pin without timing_type" }
        lappend out [list $open $close $ty]
        set from [expr {$close + 1}]
    }
    return $out
}

lassign $argv op f
if {$f eq "" || ![string match */build/tests/* [file normalize $f]]} { die "refused: '$f' is not under build/tests" }
if {![file exists $f]} { die "no file $f" }
set t [rd $f]
switch -- $op {
    swap-tables {
        lassign [lrange $argv 2 end] cell pin type a b
        set hit ""
        foreach g [timings $t $cell $pin] { if {[lindex $g 2] eq $type} { set hit $g } }
        if {$hit eq ""} { die "no timing group $type on pin $pin" }
        lassign $hit open close
        set g [string range $t $open $close]
        set na [regexp -all "\\m$a \\(" $g]; set nb [regexp -all "\\m$b \\(" $g]
        if {$na != 1 || $nb != 1} { die "$type of $pin: $na '$a' and $nb '$b' tables, need one each" }
        set g [string map [list "$a (" "$b (" "$b (" "$a ("] $g]
        set t [string replace $t $open $close $g]
    }
    swap-types {
        lassign [lrange $argv 2 end] cell pin a b
        set gs [timings $t $cell $pin]
        set n 0
        # from the end, so that earlier positions stay valid
        foreach g [lreverse $gs] {
            lassign $g open close ty
            if {$ty ni [list $a $b]} continue
            set other [expr {$ty eq $a ? $b : $a}]
            set body [string range $t $open $close]
            regsub "timing_type : \"$ty\"" $body "timing_type : \"$other\"" body
            set t [string replace $t $open $close $body]
            incr n
        }
        if {$n != 2} { die "pin $pin: $n timing groups of $a or $b, need two" }
    }
    default { die "unknown op '$op'" }
}
wr $f $t
