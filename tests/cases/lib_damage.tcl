# DELIBERATE TEST DAMAGE: this script breaks a COPY of a view (Liberty, LEF,
# Verilog, char dict) under build/tests/ so that a test can check that a gate
# catches it.  It never touches the product tree.  It edits the text itself
# (brace matching and regexps of its own), not through flow/liberty.tcl, so
# a fault of the project's reader does not hide the damage.
#
# Usage: tclsh lib_damage.tcl OP FILE args...
#   lib-value FILE CELL PIN TIMING_TYPE TABLE I J MODE X
#        one value of a table (row I, column J, from 0): MODE scale (times X),
#        add (plus X, in the file's units) or set (to X)
#   lib-table FILE CELL PIN TIMING_TYPE TABLE FACTOR   every value times FACTOR
#   lib-index FILE CELL PIN TIMING_TYPE TABLE K X      index_1 entry K set to X
#   lib-attr FILE CELL PIN|- ATTR MODE X               a simple attribute of a
#        pin (or of the cell with '-'): MODE scale|add|set
#   lib-drop-timing FILE CELL PIN TIMING_TYPE          remove a timing group
#   truncate FILE FRACTION                             keep the first part
#   garble FILE                                        drop the first ' ;' after
#        the middle of the file
#   lef-shift FILE PIN DX                              first RECT of PIN moved by DX (um)
#   verilog-path FILE WHICH DELTA                      (a => b) = (r, f): WHICH r|f plus DELTA
#   verilog-setuphold FILE WHICH DELTA                 $setuphold limit WHICH s|h plus DELTA
#   text FILE OLD NEW                                  replace the first OLD by NEW (must exist)

proc rd {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc wr {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc die {m} { puts stderr "lib_damage: $m"; exit 3 }

# index of the '}' closing the '{' at OPEN
proc close_of {t open} {
    set depth 0
    set n [string length $t]
    for {set i $open} {$i < $n} {incr i} {
        set c [string index $t $i]
        if {$c eq "\{"} { incr depth } elseif {$c eq "\}"} { incr depth -1; if {$depth == 0} { return $i } }
    }
    die "no closing brace"
}
# span {from to} of the body of the first group matching RE inside span
proc group_in {t span re} {
    lassign $span a b
    if {![regexp -indices -start $a $re $t m] || [lindex $m 0] > $b} { die "no group /$re/" }
    set open [string first "\{" $t [lindex $m 1]]
    set close [close_of $t $open]
    if {$close > $b} { die "group /$re/ runs past its parent" }
    return [list $open $close [lindex $m 0]]
}
# the timing group of PIN in CELL whose timing_type is TYPE
proc timing_span {t cell pin type} {
    set c [group_in $t [list 0 [string length $t]] "cell \\(\"$cell\"\\)"]
    set p [group_in $t [lrange $c 0 1] "pin \\(\"$pin\"\\)"]
    set from [lindex $p 0]
    while 1 {
        set g [group_in $t [list $from [lindex $p 1]] {timing \(\)}]
        set body [string range $t [lindex $g 0] [lindex $g 1]]
        if {[regexp "timing_type : \"$type\"" $body]} { return $g }
        set from [expr {[lindex $g 1] + 1}]
    }
}
proc table_span {t cell pin type table} {
    set g [timing_span $t $cell $pin $type]
    return [group_in $t [lrange $g 0 1] "$table \\("]
}
proc change {v mode x} {
    switch -- $mode {
        scale { return [expr {$v * $x}] }
        add   { return [expr {$v + $x}] }
        set   { return $x }
    }
    die "mode $mode"
}

lassign $argv op f
if {![file exists $f]} { die "no file $f" }
set t [rd $f]
switch -- $op {
    lib-value - lib-table {
        lassign [lrange $argv 2 end] cell pin type table
        set s [table_span $t $cell $pin $type $table]
        set body [string range $t [lindex $s 0] [lindex $s 1]]
        if {![regexp -indices {values \(([^;]*)\) ;} $body m vals]} { die "no values" }
        set vtext [string range $body {*}$vals]
        set rows [regexp -all -inline {"[^"]*"} $vtext]
        set new {}
        set i 0
        foreach r $rows {
            set xs [split [string trim $r \"] ,]
            set j 0; set out {}
            foreach x $xs {
                set x [string trim $x]
                if {$op eq "lib-table"} {
                    set x [expr {$x * [lindex $argv 6]}]
                } elseif {$i == [lindex $argv 6] && $j == [lindex $argv 7]} {
                    set x [change $x [lindex $argv 8] [lindex $argv 9]]
                }
                lappend out $x; incr j
            }
            lappend new "\"[join $out {, }]\""; incr i
        }
        set body [string replace $body {*}$vals [join $new ", \\\n        "]]
        set t [string replace $t [lindex $s 0] [lindex $s 1] $body]
    }
    lib-index {
        lassign [lrange $argv 2 end] cell pin type table k x
        set s [table_span $t $cell $pin $type $table]
        set body [string range $t [lindex $s 0] [lindex $s 1]]
        if {![regexp -indices {index_1 \("([^"]*)"\)} $body m idx]} { die "no index_1" }
        set xs [lmap v [split [string range $body {*}$idx] ,] {string trim $v}]
        lset xs $k $x
        set body [string replace $body {*}$idx [join $xs {, }]]
        set t [string replace $t [lindex $s 0] [lindex $s 1] $body]
    }
    lib-attr {
        lassign [lrange $argv 2 end] cell pin attr mode x
        set s [group_in $t [list 0 [string length $t]] "cell \\(\"$cell\"\\)"]
        if {$pin ne "-"} { set s [group_in $t [lrange $s 0 1] "pin \\(\"$pin\"\\)"] }
        if {![regexp -indices -start [lindex $s 0] "\\n\\s*$attr : (\[^ ;\]+) ;" $t m v] || [lindex $m 0] > [lindex $s 1]} { die "no $attr" }
        set t [string replace $t {*}$v [change [string range $t {*}$v] $mode $x]]
    }
    lib-drop-timing {
        lassign [lrange $argv 2 end] cell pin type
        set g [timing_span $t $cell $pin $type]
        set t [string replace $t [lindex $g 2] [lindex $g 1] ""]
    }
    truncate {
        set t [string range $t 0 [expr {int([string length $t] * [lindex $argv 2])}]]
    }
    garble {
        set k [string first " ;" $t [expr {[string length $t] / 2}]]
        if {$k < 0} { die "no ' ;'" }
        set t [string replace $t $k [expr {$k + 1}] ""]
    }
    lef-shift {
        lassign [lrange $argv 2 end] pin dx
        if {![regexp -indices "\\n\\s*PIN $pin\\s*\\n" $t m]} { die "no PIN $pin" }
        if {![regexp -indices -start [lindex $m 1] {RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $t r x1 y1 x2 y2]} { die "no RECT" }
        set n1 [format %.3f [expr {[string range $t {*}$x1] + $dx}]]
        set n2 [format %.3f [expr {[string range $t {*}$x2] + $dx}]]
        set t [string replace $t {*}$x2 $n2]
        set t [string replace $t {*}$x1 $n1]
    }
    verilog-path {
        lassign [lrange $argv 2 end] which delta
        if {![regexp -indices {=>\s*\w+\s*\)\s*=\s*\(\s*([-0-9.]+)\s*,\s*([-0-9.]+)\s*\)} $t m r fl]} { die "no module path" }
        set s [expr {$which eq "r" ? $r : $fl}]
        set t [string replace $t {*}$s [format %.3f [expr {[string range $t {*}$s] + $delta}]]]
    }
    verilog-setuphold {
        lassign [lrange $argv 2 end] which delta
        if {![regexp -indices {\$setuphold\s*\([^,]*,[^,]*,\s*([-0-9.]+)\s*,\s*([-0-9.]+)\s*\)} $t m s h]} { die "no \$setuphold" }
        set x [expr {$which eq "s" ? $s : $h}]
        set t [string replace $t {*}$x [format %.3f [expr {[string range $t {*}$x] + $delta}]]]
    }
    text {
        lassign [lrange $argv 2 end] old new
        set k [string first $old $t]
        if {$k < 0} { die "no '$old' in $f" }
        set t [string replace $t $k [expr {$k + [string length $old] - 1}] $new]
    }
    default { die "unknown op $op" }
}
wr $f $t
