# kdrc: the kit's KLayout DRC deck, run in batch with the switches the
# specification names (template: kdrc switches) on the layouts Magic DRC
# checks.
#   tclsh flow/kdrc.tcl CELL        Magic DRC's arrangements (flow/drc.tcl,
#                                    pitch_arrangements): "row", CELL between
#                                    two taps, and "array", three rows at the
#                                    template's tap pitch, each tap | gap |
#                                    tap | gap | tap, a gap as many copies of
#                                    CELL as fit, abutted, and fill in the
#                                    rest, the copies of the second gap
#                                    mirrored in x, the middle row mirrored
#                                    about x (rails shared); widths read on
#                                    the boundary layer [T xor boundary]
#   tclsh flow/kdrc.tcl BLOCK       the block's GDS (template: block name) as is
#   tclsh flow/kdrc.tcl -lyrdb FILE judge a report that exists (no deck run)
# Writes build/NAME/kdrc.rpt, kdrc_LAYOUT.lyrdb and kdrc_LAYOUT.log.
# PASS only when every report loads, defines every rule category the deck
# defines with those switches on (counted from the deck's own text, below),
# and the items of all categories total at most the specification's limit
# (template: limit klayout_items).  A missing GDS, tool or report, an
# empty or unloadable report, a non-zero exit, a kill or a time-out fails;
# so does a cell wider than the gap two taps leave at the tap pitch.
source [file join [file dirname [file normalize [info script]]] common.tcl]
# pitch_arrangements and the GDS reader (its main part does not run here)
source [file join [file dirname [file normalize [info script]]] drc.tcl]

proc deck_file {} {
    set f [file join [pdk_tech] klayout drc [T kdrc deck]]
    if {![file isfile $f]} { error "deck not found: $f" }
    return $f
}

# the -rd values of a run: each switch of the template set to true
proc deck_switches {} {
    set rd [dict create]
    foreach s [T kdrc switches] { dict set rd $s true }
    return $rd
}

# --- the deck's rule categories, read from its text ---------------------
# A small reading of the deck's Ruby: it follows if/else/end (and the
# do/def/class blocks that end with 'end'), evaluates the conditions it
# understands (a -rd variable compared with a string, a constant set to
# true/false earlier in the deck, 'x = CONST'), and collects the names of
# .output("NAME", ...) in the branches that run.  An output under a
# condition it cannot evaluate, an elsif, or unbalanced blocks are errors:
# the count is then unknown and the gate fails.
proc deck_cond_term {term rd varsName} {
    upvar 1 $varsName vars
    set term [string trim $term]
    while {[regexp {^\((.*)\)$} $term -> inner]} { set term [string trim $inner] }
    if {[regexp {^\$(\w+)\s*==\s*"([^"]*)"$} $term -> v s]} {
        return [expr {[dict exists $rd $v] && [dict get $rd $v] eq $s}]
    }
    if {[regexp {^\$(\w+)$} $term -> v]} { return [dict exists $rd $v] }
    if {[regexp {^(true|false)$} $term -> b]} { return [expr {$b eq "true"}] }
    if {[regexp {^(\w+)$} $term -> v]} {
        return [expr {[dict exists $vars $v] ? [dict get $vars $v] : -1}]
    }
    # an assignment used as a condition ('if x = CONST'): its value
    if {[regexp {^(\w+)\s*=\s*(\w+)$} $term -> lhs rhs]} {
        set val [deck_cond_term $rhs $rd vars]
        dict set vars $lhs $val
        return $val
    }
    return -1
}
proc deck_cond {cond rd varsName} {
    upvar 1 $varsName vars
    set cond [string trim [regsub {\s#.*$} $cond ""]]
    if {[string first "&&" $cond] >= 0 || [regexp {\m(and|or|not)\M|!} $cond]} { return -1 }
    set any 0
    foreach term [split [string map {|| \x01} $cond] \x01] {
        set v [deck_cond_term $term $rd vars]
        if {$v == 1} { return 1 }
        if {$v == -1} { set any -1 }
    }
    return $any
}
# state of a branch: 1 runs, 0 does not, -1 unknown
proc deck_and {parent c} {
    if {$parent == 0 || $c == 0} { return 0 }
    if {$parent == -1 || $c == -1} { return -1 }
    return 1
}
proc deck_categories {deck rd} {
    set vars [dict create]
    set names [dict create]
    set stack {}
    set cur 1
    set n 0
    foreach line [split [slurp $deck] \n] {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} { continue }
        if {[regexp {^(if|unless)\s+(.*)$} $t -> kw cond]} {
            set c [deck_cond $cond $rd vars]
            if {$kw eq "unless" && $c != -1} { set c [expr {!$c}] }
            lappend stack [list $cur $c if]
            set cur [deck_and $cur $c]
            continue
        }
        if {[regexp {^elsif\M} $t]} { error "deck line $n: elsif not understood" }
        if {[regexp {^else\M} $t]} {
            lassign [lindex $stack end] parent c kind
            if {$kind ne "if"} { error "deck line $n: else outside an if" }
            set nc [expr {$c == -1 ? -1 : !$c}]
            lset stack end [list $parent $nc else]
            set cur [deck_and $parent $nc]
            continue
        }
        if {[regexp {^end\M} $t]} {
            if {![llength $stack]} { error "deck line $n: 'end' without a block" }
            set cur [lindex $stack end 0]
            set stack [lrange $stack 0 end-1]
            continue
        }
        if {[regexp {^(class|def|module|begin)\M} $t] ||
            [regexp {\mdo\M\s*(\|[^|]*\|)?\s*(#.*)?$} $t]} {
            lappend stack [list $cur 1 block]
            continue
        }
        if {[regexp {^(case|while|until|for)\M} $t]} {
            lappend stack [list $cur -1 block]
            set cur [deck_and $cur -1]
            continue
        }
        # an assignment of a constant the conditions may read
        if {[regexp {^(\w+)\s*=\s*([^=].*)$} $t -> lhs rhs]} {
            set rhs [string trim [regsub {\s#.*$} $rhs ""]]
            if {$cur == 1 && [regexp {^(true|false|\w+)$} $rhs]} {
                dict set vars $lhs [deck_cond_term $rhs $rd vars]
            } elseif {$cur != 0} {
                dict set vars $lhs -1
            }
        }
        foreach {- name} [regexp -all -inline {\.output\(\s*["']([^"']+)["']} $t] {
            # an output behind a trailing 'if'/'unless' modifier is unknown
            set state $cur
            if {[regexp {\)\s+(if|unless)\s+\S} $t]} { set state [deck_and $cur -1] }
            if {$state == -1} { error "deck line $n: output '$name' under a condition not understood" }
            if {$state == 1} { dict set names $name 1 }
        }
    }
    if {[llength $stack]} { error "deck: [llength $stack] block(s) not closed" }
    if {![dict size $names]} { error "deck: no rule category found" }
    return [lsort [dict keys $names]]
}

# --- the report ---------------------------------------------------------
# count a lyrdb with KLayout's own loader; returns a dict
# {top NAME cats {name count ...} total N}
proc lyrdb_count {lyrdb cnt log} {
    need_tool klayout
    if {![file isfile $lyrdb]} { error "report missing: $lyrdb" }
    if {[file size $lyrdb] == 0} { error "report empty: $lyrdb" }
    file delete $cnt
    run_logged $log klayout -b -r [file join [Troot] flow klayout lyrdb_count.py] \
        -rd lyrdb=$lyrdb -rd out=$cnt
    set res [dict create top "" cats [dict create] total -1]
    set sum 0
    foreach l [split [string trim [slurp $cnt]] \n] {
        if {[regexp {^top (\S+)$} $l -> top]} {
            dict set res top $top
        } elseif {[regexp {^category (\d+) (\S+)$} $l -> k name]} {
            if {[dict exists $res cats $name]} { error "category listed twice: $name" }
            dict set res cats $name $k
            incr sum $k
        } elseif {[regexp {^total (\d+)$} $l -> k]} {
            dict set res total $k
        } else {
            error "unparsed line in the count of $lyrdb: $l"
        }
    }
    if {[dict get $res total] != $sum} { error "count of $lyrdb: total [dict get $res total] != sum $sum" }
    if {![dict size [dict get $res cats]]} { error "report defines no category: $lyrdb" }
    return $res
}

# judge one report; returns {ok lines}
proc judge {label lyrdb expected top work} {
    set r [lyrdb_count $lyrdb [file join $work kdrc_$label.cnt] [file join $work kdrc_$label.count.log]]
    set cats [dict get $r cats]
    set lines {}
    set ok 1
    set missing {}
    foreach c $expected { if {![dict exists $cats $c]} { lappend missing $c } }
    set extra {}
    foreach c [dict keys $cats] { if {$c ni $expected} { lappend extra $c } }
    set ndef [dict size $cats]
    lappend lines "$label: report [file tail $lyrdb], top [dict get $r top], categories defined $ndef, deck defines [llength $expected]"
    if {[llength $missing]} {
        set ok 0
        lappend lines "$label: [llength $missing] categories of the deck not in the report (a switch off or a cut run): [lrange $missing 0 19][expr {[llength $missing] > 20 ? { ...} : {}}]"
    }
    if {[llength $extra]} {
        lappend lines "$label: categories in the report not found in the deck's text: $extra"
    }
    if {$top ne "" && [dict get $r top] ne $top} {
        set ok 0
        lappend lines "$label: report is of top cell [dict get $r top], expected $top"
    }
    dict for {c k} $cats {
        if {$k > 0} { lappend lines "$label: $c $k items" }
    }
    set total [dict get $r total]
    set lim [T limit klayout_items]
    if {$total > $lim} { set ok 0 }
    lappend lines "$label: total items $total (the specification's limit $lim)"
    return [list $ok $lines]
}

# --- a deck run ---------------------------------------------------------
proc run_deck {label gds top dir} {
    need_tool klayout
    need_tool timeout
    if {![file isfile $gds]} { error "GDS missing: $gds" }
    set lyrdb [file join $dir kdrc_$label.lyrdb]
    set log [file join $dir kdrc_$label.log]
    file delete $lyrdb
    set rd {}
    dict for {k v} [deck_switches] { lappend rd -rd $k=$v }
    set t0 [clock milliseconds]
    run_logged $log timeout [T kdrc timeout] klayout -b -r [deck_file] \
        -rd input=$gds -rd top_cell=$top -rd report=$lyrdb \
        {*}$rd -rd thr=[T kdrc threads]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    return [list $lyrdb $secs]
}

# the arrangements of a cell, those of the Magic gate (pitch_arrangements,
# flow/drc.tcl), written by flow/klayout/arrange.py from a plan file: one
# line `cell NAME GDS W H` per cell (its boundary's width and height, um, as
# the plan read them), then per arrangement `layout TOP OUT.gds` and its
# `place CELL ORIENT X Y` lines.  Returns {{label gds top ...} lines}
proc arrangements {cell dir} {
    need_tool klayout
    set bnd [lindex [T xor boundary] 0]
    set arr [pitch_arrangements $cell [split $bnd /]]
    set plan ""
    dict for {c g} [dict get $arr gds] {
        lassign [dict get $arr box $c] x1 y1 x2 y2
        append plan [format "cell %s %s %.3f %.3f\n" $c $g [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    }
    set out {}
    foreach {an label} {between row array array} {
        set gds [file join $dir kdrc_$label.gds]
        file delete $gds
        append plan "layout ${cell}_kdrc_$label $gds\n"
        foreach pl [dict get $arr layouts $an] { append plan "place [join $pl { }]\n" }
        lappend out $label $gds ${cell}_kdrc_$label
    }
    set pf [file join $dir kdrc_plan.txt]
    spit $pf $plan
    run_logged [file join $dir kdrc_arrange.log] klayout -b \
        -r [file join [Troot] flow klayout arrange.py] -rd plan=$pf -rd boundary=$bnd
    set lines [lmap l [dict get $arr lines] { regsub {^between:} $l "row:" }]
    return [list $out $lines]
}

set name [lindex $argv 0]
gate kdrc {
    if {$name eq ""} { error "usage: tclsh flow/kdrc.tcl CELL|BLOCK | -lyrdb FILE" }
    set expected [deck_categories [deck_file] [deck_switches]]
    set ok 1
    set lines [list "deck [T kdrc deck], switches [T kdrc switches] on: [llength $expected] rule categories in its text"]
    if {$name eq "-lyrdb"} {
        set f [lindex $argv 1]
        if {$f eq ""} { error "usage: tclsh flow/kdrc.tcl -lyrdb FILE" }
        lassign [judge report [file normalize $f] $expected "" [bdir kdrc_lyrdb]] ok l
        gate_end kdrc $ok [concat $lines $l]
    }
    set dir [bdir $name]
    # no stale verdict survives a run that cannot finish
    file delete [file join $dir kdrc.rpt]
    if {$name eq [T block name]} {
        set layouts [list block [file join [Troot] build $name $name.gds] $name]
    } elseif {$name in [cells]} {
        lassign [arrangements $name $dir] layouts l
        set lines [concat $lines $l]
    } else {
        error "'$name' is neither a cell of the template nor its block"
    }
    foreach {label gds top} $layouts {
        lassign [run_deck $label $gds $top $dir] lyrdb secs
        lappend lines "$label: [file tail $gds] (top $top), deck run time $secs s"
        lassign [judge $label $lyrdb $expected $top $dir] ok1 l
        set lines [concat $lines $l]
        if {!$ok1} { set ok 0 }
    }
    spit [file join $dir kdrc.rpt] "[join $lines \n]\nGATE kdrc: [expr {$ok ? {PASS} : {FAIL}}]\n"
    gate_end kdrc $ok $lines
}
