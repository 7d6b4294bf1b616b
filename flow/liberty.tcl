# A small Liberty reader and writer for the project's own files, plus the
# table helpers (interpolation, reductions) the writers and gates share.
# Sourced by flow/writers.tcl; reads nothing by itself.
#
# Parsed form (one Tcl list per statement):
#   {g TYPE ARGS CHILDREN}   group        TYPE (args) { ... }
#   {a NAME VALUE}           simple attr  NAME : VALUE ;
#   {c NAME ARGS}            complex attr NAME (args) ;
# Strings lose their quotes.  Any text the grammar does not take is an
# error, never skipped.

namespace eval ::lib {}

# --- reader ------------------------------------------------------------
proc ::lib::tokens {text} {
    # comments and line continuations out (replaced by spaces, so the
    # positions of errors stay roughly right)
    regsub -all {/\*.*?\*/} $text { } text
    if {[string first "/*" $text] >= 0} { error "liberty: unterminated comment" }
    regsub -all {\\\r?\n} $text { } text
    set re {"(?:[^"\\\n]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+}
    set toks {}
    set pos 0
    foreach span [regexp -all -inline -indices $re $text] {
        lassign $span a b
        set gap [string range $text $pos [expr {$a - 1}]]
        if {[string trim $gap] ne ""} {
            error "liberty: cannot read '[string range [string trim $gap] 0 30]' at line [lib::line_of $text $pos]"
        }
        lappend toks [string range $text $a $b] $a
        set pos [expr {$b + 1}]
    }
    if {[string trim [string range $text $pos end]] ne ""} {
        error "liberty: cannot read '[string range [string trim [string range $text $pos end]] 0 30]' at line [lib::line_of $text $pos]"
    }
    return $toks
}
proc ::lib::line_of {text pos} {
    return [expr {[regexp -all \n [string range $text 0 $pos]] + 1}]
}
proc ::lib::unq {tok} {
    if {[string index $tok 0] eq "\""} { return [string range $tok 1 end-1] }
    return $tok
}
proc ::lib::is_word {tok} {
    return [expr {$tok ni {( ) \{ \} : ; ,} && [string index $tok 0] ne "\""}]
}

# parse TEXT; returns the one top-level group (the library)
proc ::lib::parse {text} {
    variable T; variable P; variable N; variable SRC
    set SRC $text
    set T [lib::tokens $text]
    set P 0
    set N [expr {[llength $T] / 2}]
    if {$N == 0} { error "liberty: empty file" }
    set top [lib::stmt]
    if {$P < $N} { lib::perr "text after the end of the library" }
    if {[lindex $top 0] ne "g" || [lindex $top 1] ne "library"} {
        error "liberty: the file is not one library group"
    }
    return $top
}
proc ::lib::peek {} {
    variable T; variable P; variable N
    if {$P >= $N} { return "" }
    return [lindex $T [expr {2 * $P}]]
}
proc ::lib::next {} {
    variable T; variable P; variable N
    if {$P >= $N} { error "liberty: file ends inside a statement (truncated?)" }
    set t [lindex $T [expr {2 * $P}]]
    incr P
    return $t
}
proc ::lib::perr {msg} {
    variable T; variable P; variable SRC; variable N
    set i [expr {min($P, $N - 1)}]
    error "liberty: $msg at line [lib::line_of $SRC [lindex $T [expr {2 * $i + 1}]]]"
}
proc ::lib::expect {tok} {
    set t [lib::next]
    if {$t ne $tok} { lib::perr "expected '$tok', found '$t'" }
}
proc ::lib::stmt {} {
    set name [lib::next]
    if {![lib::is_word $name]} { lib::perr "expected a name, found '$name'" }
    set t [lib::next]
    if {$t eq ":"} {
        set v [lib::next]
        if {$v in {( ) \{ \} : ; ,}} { lib::perr "expected a value after '$name :'" }
        lib::expect ";"
        return [list a $name [lib::unq $v]]
    }
    if {$t ne "("} { lib::perr "expected ':' or '(' after '$name', found '$t'" }
    set args {}
    if {[lib::peek] ne ")"} {
        while 1 {
            set v [lib::next]
            if {$v in {( ) \{ \} : ; ,}} { lib::perr "bad argument '$v' of '$name'" }
            lappend args [lib::unq $v]
            set s [lib::next]
            if {$s eq ")"} break
            if {$s ne ","} { lib::perr "expected ',' or ')' in '$name (...)', found '$s'" }
        }
    } else { lib::next }
    set t [lib::next]
    if {$t eq ";"} { return [list c $name $args] }
    if {$t ne "\{"} { lib::perr "expected ';' or '\{' after '$name (...)', found '$t'" }
    set kids {}
    while {[lib::peek] ne "\}"} {
        if {[lib::peek] eq ""} { lib::perr "file ends inside group '$name' (truncated?)" }
        lappend kids [lib::stmt]
    }
    lib::next
    return [list g $name $args $kids]
}

proc ::lib::read_file {path} { return [lib::parse [slurp $path]] }

# --- accessors -----------------------------------------------------------
proc ::lib::groups {node type} {
    set out {}
    foreach k [lindex $node 3] {
        if {[lindex $k 0] eq "g" && [lindex $k 1] eq $type} { lappend out $k }
    }
    return $out
}
# the one group TYPE (ARG) under NODE; error when absent or repeated
proc ::lib::group {node type arg} {
    set hit {}
    foreach g [lib::groups $node $type] {
        if {[lindex $g 2] eq [list $arg]} { lappend hit $g }
    }
    if {[llength $hit] != 1} {
        error "liberty: [llength $hit] groups '$type ($arg)' in [lindex $node 1] ([lindex $node 2])"
    }
    return [lindex $hit 0]
}
# the one group of TYPE under NODE, whatever its arguments
proc ::lib::one {node type} {
    set hit [lib::groups $node $type]
    if {[llength $hit] != 1} {
        error "liberty: [llength $hit] groups '$type' in [lindex $node 1] ([lindex $node 2])"
    }
    return [lindex $hit 0]
}
proc ::lib::attr {node name {default \x00}} {
    set hit {}
    foreach k [lindex $node 3] {
        if {[lindex $k 0] eq "a" && [lindex $k 1] eq $name} { lappend hit [lindex $k 2] }
    }
    if {[llength $hit] == 1} { return [lindex $hit 0] }
    if {[llength $hit] == 0 && $default ne "\x00"} { return $default }
    error "liberty: [llength $hit] attributes '$name' in [lindex $node 1] ([lindex $node 2])"
}
proc ::lib::cattr {node name} {
    set hit {}
    foreach k [lindex $node 3] {
        if {[lindex $k 0] eq "c" && [lindex $k 1] eq $name} { lappend hit [lindex $k 2] }
    }
    if {[llength $hit] != 1} { error "liberty: [llength $hit] '$name (...)' in [lindex $node 1] ([lindex $node 2])" }
    return [lindex $hit 0]
}
# the timing group of PIN with related_pin REL and timing_type TYPE
proc ::lib::timing {pin rel type} {
    set hit {}
    foreach g [lib::groups $pin timing] {
        if {[lib::attr $g related_pin ""] eq $rel && [lib::attr $g timing_type ""] eq $type} {
            lappend hit $g
        }
    }
    if {[llength $hit] != 1} {
        error "liberty: [llength $hit] timing groups related_pin $rel timing_type $type on pin [lindex $pin 2]"
    }
    return [lindex $hit 0]
}

# a number in a Liberty list string: strict, finite
proc ::lib::num {s} {
    set s [string trim $s]
    if {![string is double -strict $s] || [string match -nocase *nan* $s] || [string match -nocase *inf* $s]} {
        error "liberty: not a number: '$s'"
    }
    return [expr {double($s)}]
}
proc ::lib::nums {s} {
    set out {}
    foreach x [split $s ,] { lappend out [lib::num $x] }
    return $out
}
# a table group (cell_rise (tmpl) {index_1 ...; index_2 ...; values ...})
# -> dict template i1 i2 values (rows per index_1; SCALE applied to values)
proc ::lib::table {g {scale 1.0} {iscale1 1.0} {iscale2 1.0}} {
    set d [dict create template [lindex $g 2 0]]
    set i1 [lib::nums [lindex [lib::cattr $g index_1] 0]]
    dict set d i1 [lmap x $i1 {expr {$x * $iscale1}}]
    set has2 [expr {[lsearch -index 1 [lindex $g 3] index_2] >= 0}]
    if {$has2} {
        dict set d i2 [lmap x [lib::nums [lindex [lib::cattr $g index_2] 0]] {expr {$x * $iscale2}}]
    } else { dict set d i2 {} }
    set rows {}
    foreach r [lib::cattr $g values] {
        lappend rows [lmap x [lib::nums $r] {expr {$x * $scale}}]
    }
    if {$has2} {
        if {[llength $rows] != [llength $i1]} { error "liberty: [lindex $g 1]: [llength $rows] rows for [llength $i1] index_1 entries" }
        foreach r $rows {
            if {[llength $r] != [llength [dict get $d i2]]} { error "liberty: [lindex $g 1]: a row of [llength $r] for [llength [dict get $d i2]] index_2 entries" }
        }
    } else {
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != [llength $i1]} { error "liberty: [lindex $g 1]: values do not match index_1" }
    }
    dict set d values $rows
    return $d
}

# units of a parsed library: {time s-per-unit cap F-per-unit}
proc ::lib::units {lib} {
    set t [lib::attr $lib time_unit]
    if {![regexp {^1(ps|ns|us)$} $t -> u]} { error "liberty: time_unit '$t' not read" }
    set ts [dict get {ps 1e-12 ns 1e-9 us 1e-6} $u]
    lassign [lib::cattr $lib capacitive_load_unit] cv cu
    set cu [string tolower $cu]
    if {![dict exists {ff 1e-15 pf 1e-12} $cu]} { error "liberty: capacitive_load_unit '$cu' not read" }
    return [dict create time $ts cap [expr {[lib::num $cv] * [dict get {ff 1e-15 pf 1e-12} $cu]}]]
}

# --- shared numeric helpers ----------------------------------------------
# the greatest / least of a non-empty list (the reductions the writers use;
# tested on unequal inputs in both orders)
proc ::lib::greatest {xs} {
    if {![llength $xs]} { error "greatest of an empty list" }
    set m [lindex $xs 0]
    foreach x $xs { if {$x > $m} { set m $x } }
    return $m
}
proc ::lib::least {xs} {
    if {![llength $xs]} { error "least of an empty list" }
    set m [lindex $xs 0]
    foreach x $xs { if {$x < $m} { set m $x } }
    return $m
}
# ascending strictly, all finite
proc ::lib::check_index {name xs} {
    if {![llength $xs]} { error "$name: empty index" }
    set prev ""
    foreach x $xs {
        if {![string is double -strict $x]} { error "$name: not a number '$x'" }
        if {$prev ne "" && $x <= $prev} { error "$name: index not strictly ascending ($xs)" }
        set prev $x
    }
}
# linear interpolation of Y over ascending X at x; no extrapolation
proc ::lib::interp1 {xs ys x} {
    set n [llength $xs]
    if {$n != [llength $ys]} { error "interp1: [llength $ys] values for $n points" }
    set lo [lindex $xs 0]; set hi [lindex $xs end]
    set eps [expr {1e-9 * max(abs($lo), abs($hi))}]
    if {$x < $lo - $eps || $x > $hi + $eps} { error "interp1: $x outside the index ($lo .. $hi)" }
    if {$n == 1} { return [lindex $ys 0] }
    for {set i 0} {$i < $n - 1} {incr i} {
        set x0 [lindex $xs $i]; set x1 [lindex $xs [expr {$i + 1}]]
        if {$x <= $x1 + $eps || $i == $n - 2} {
            set t [expr {double($x - $x0) / ($x1 - $x0)}]
            set t [expr {max(0.0, min(1.0, $t))}]
            return [expr {[lindex $ys $i] + $t * ([lindex $ys [expr {$i + 1}]] - [lindex $ys $i])}]
        }
    }
}
# bilinear interpolation of a table dict (i1 i2 values) at (x1, x2)
proc ::lib::interp2 {tab x1 x2} {
    set col {}
    foreach row [dict get $tab values] {
        lappend col [lib::interp1 [dict get $tab i2] $row $x2]
    }
    return [lib::interp1 [dict get $tab i1] $col $x1]
}
# the column of a table at index_1 = x (interpolated), one value per index_2
proc ::lib::row_at {tab x} {
    set vals [dict get $tab values]
    set out {}
    for {set j 0} {$j < [llength [dict get $tab i2]]} {incr j} {
        lappend out [lib::interp1 [dict get $tab i1] [lmap r $vals {lindex $r $j}] $x]
    }
    return $out
}

# --- writer --------------------------------------------------------------
# numbers in Liberty: 7 significant digits
proc ::lib::fmt {x} { return [format %.7g $x] }
proc ::lib::qlist {xs} { return "\"[join [lmap x $xs {lib::fmt $x}] {, }]\"" }

# text of a node list with indentation (the writer's own layout)
proc ::lib::emit {node {ind ""}} {
    switch -- [lindex $node 0] {
        a {
            set v [lindex $node 2]
            if {[string is double -strict $v] || [regexp {^(true|false)$} $v]} {
                return "$ind[lindex $node 1] : $v ;\n"
            }
            return "$ind[lindex $node 1] : \"$v\" ;\n"
        }
        c {
            set sep ", "
            if {[lindex $node 1] eq "values" && [llength [lindex $node 2]] > 1} {
                set sep ", \\\n$ind        "
            }
            return "$ind[lindex $node 1] ([lib::args [lindex $node 2] $sep]) ;\n"
        }
        g {
            set s "$ind[lindex $node 1] ([lib::args [lindex $node 2] {, }]) {\n"
            foreach k [lindex $node 3] { append s [lib::emit $k "$ind  "] }
            append s "$ind}\n"
            return $s
        }
        r { return "$ind[lindex $node 1]\n" }
    }
    error "lib::emit: bad node '[lindex $node 0]'"
}
proc ::lib::args {alist sep} {
    set out {}
    foreach a $alist {
        if {[string index $a 0] eq "\x01"} {
            lappend out [string range $a 1 end]
        } elseif {[string is double -strict $a]} {
            lappend out $a
        } else { lappend out "\"$a\"" }
    }
    return [join $out $sep]
}
# a table group: TYPE (TEMPLATE) { index_1; index_2; values }; values in
# rows per index_1.  Numbers are already in Liberty units.
proc ::lib::table_node {type template i1 i2 rows} {
    set kids [list [list c index_1 [list "\x01[lib::qlist $i1]"]]]
    if {[llength $i2]} { lappend kids [list c index_2 [list "\x01[lib::qlist $i2]"]] }
    set vs [lmap r $rows {string cat "\x01" [lib::qlist $r]}]
    lappend kids [list c values $vs]
    return [list g $type [list $template] $kids]
}
