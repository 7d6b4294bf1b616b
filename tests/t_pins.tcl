# Tests of pterf_1's signal pin access (issue 2): every signal pin's li1
# holds a track crossing where a router's L1M1 via can land, i.e.
#   - the crossing is x = tracks x offset + k * x pitch, y = tracks y offset
#     + j * y pitch (the template's tracks), inside the cell;
#   - the via's li1 square (VIA L1M1_PR of the kit's tech LEF) lies inside
#     the union of the pin's li1 RECTs;
#   - the via's met1 pad (VIA L1M1_PR, met1 RECT, as the tech LEF states it)
#     clears every met1 RECT of the macro (OBS and every PIN, rails
#     included) by the met1 spacing of the tech LEF's SPACINGTABLE, measured
#     as the larger of the x and y gaps (a square corner: stricter than the
#     Euclidean corner distance a router uses).
# The pad size and the spacing are read from the tech LEF, never written in the test.
# The cell's LEF is build/pterf_1/pterf_1.lef (made by flow/layout.tcl).

set ::pins_cell pterf_1

# the lines of TEXT from the line HEAD up to the line END (both trimmed,
# exact), without them; error when either is missing
proc pins_block {text head end what} {
    set lines [split $text \n]
    set i [lsearch -exact [lmap l $lines {string trim $l}] $head]
    if {$i < 0} { error "$what: no '$head'" }
    set body {}
    foreach l [lrange $lines [expr {$i + 1}] end] {
        if {[string trim $l] eq $end} { return [join $body \n] }
        lappend body $l
    }
    error "$what: '$head' without '$end'"
}

proc pins_tlef {} {
    return [file join [pdk_ref] [T pdk ref] techlef [T pdk ref]__nom.tlef]
}

# the tech LEF's VIA NAME: dict LAYER -> {x1 y1 x2 y2}
proc pins_via {tlef name} {
    set body [pins_block [slurp $tlef] "VIA $name DEFAULT" "END $name" $tlef]
    set out [dict create]; set layer ""
    foreach line [split $body \n] {
        if {[regexp {^\s*LAYER (\S+) ;} $line -> layer]} continue
        if {[regexp {^\s*RECT (\S+) (\S+) (\S+) (\S+) ;} $line -> a b c d]} {
            if {$layer eq ""} { error "$tlef: VIA $name RECT before a LAYER" }
            dict set out $layer [list $a $b $c $d]
        }
    }
    foreach l {li1 mcon met1} {
        if {![dict exists $out $l]} { error "$tlef: VIA $name has no $l RECT" }
    }
    return $out
}

# the tech LEF's met1 spacing table (parallel run length 0): {{width spacing} ...}
proc pins_m1_spacing {tlef} {
    set body [pins_block [slurp $tlef] "LAYER met1" "END met1" $tlef]
    if {![regexp {SPACINGTABLE\s+PARALLELRUNLENGTH\s+0\s+((?:WIDTH\s+\S+\s+\S+\s*)+);} $body -> rows]} {
        error "$tlef: met1 has no SPACINGTABLE with one parallel run length 0"
    }
    set out {}
    foreach {- w s} [regexp -all -inline {WIDTH\s+(\S+)\s+(\S+)} $rows] { lappend out [list $w $s] }
    if {![llength $out]} { error "$tlef: met1 SPACINGTABLE has no rows" }
    return $out
}
# spacing a rect of min dimension W needs (the wider of the two shapes counts)
proc pins_spacing_for {table w} {
    set s ""
    foreach row $table {
        lassign $row rw rs
        if {$w >= $rw - 1e-9} { set s $rs }
    }
    if {$s eq ""} { error "met1 spacing table has no row for width $w" }
    return $s
}

# the cell's LEF: dict size {W H}, pins {NAME {use U layers {LAYER {rects}}}},
# obs {LAYER {rects}}
proc pins_lef {path cell} {
    set t [slurp $path]
    if {[catch {pins_block $t "MACRO $cell" "END $cell" $path} mac]} { error "$path: no complete MACRO $cell ($mac)" }
    if {![regexp {\n\s*SIZE (\S+) BY (\S+) ;} $mac -> W H]} { error "$path: MACRO $cell has no SIZE" }
    set out [dict create size [list $W $H] pins [dict create] obs [dict create]]
    set sect ""; set pin ""; set layer ""
    foreach line [split $mac \n] {
        set l [string trim $line]
        if {[regexp {^PIN (\S+)$} $l -> pin]} { set sect pin; set layer ""; dict set out pins $pin [dict create use "" layers [dict create]]; continue }
        if {$sect eq "pin" && $l eq "END $pin"} { set sect ""; continue }
        if {$l eq "OBS"} { set sect obs; set layer ""; continue }
        if {$sect eq "obs" && $l eq "END"} { set sect ""; continue }
        if {$sect eq "pin" && [regexp {^USE (\S+) ;} $l -> u]} { dict set out pins $pin use $u; continue }
        if {[regexp {^LAYER (\S+) ;} $l -> layer]} continue
        if {[regexp {^RECT} $l]} {
            if {![regexp {^RECT (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) ;$} $l -> a b c d]} { error "$path: RECT not read: $l" }
            if {$sect eq "" || $layer eq ""} { error "$path: RECT outside a PIN or OBS layer: $l" }
            set r [list $a $b $c $d]
            if {$sect eq "pin"} {
                set cur [expr {[dict exists $out pins $pin layers $layer] ? [dict get $out pins $pin layers $layer] : {}}]
                dict set out pins $pin layers $layer [concat $cur [list $r]]
            } else {
                dict set out obs $layer [concat [expr {[dict exists $out obs $layer] ? [dict get $out obs $layer] : {}}] [list $r]]
            }
        }
    }
    if {![dict size [dict get $out pins]]} { error "$path: MACRO $cell has no PIN" }
    return $out
}

# area of the union of rects inside a window: rects_cover (flow/common.tcl)
proc pins_shift {r x y} {
    lassign $r a b c d
    return [list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]]
}
# gap between two rects: the larger of the x and y gaps (negative: overlap)
proc pins_gap {r s} {
    lassign $r a b c d; lassign $s e f g h
    set dx [expr {max($e - $c, $a - $g)}]
    set dy [expr {max($f - $d, $b - $h)}]
    return [expr {max($dx, $dy)}]
}

# every met1 rect of the macro (OBS and all PINs)
proc pins_m1_rects {m} {
    set out {}
    if {[dict exists $m obs met1]} { set out [dict get $m obs met1] }
    dict for {p v} [dict get $m pins] {
        if {[dict exists $v layers met1]} { lappend out {*}[dict get $v layers met1] }
    }
    return $out
}

# pin access of every signal pin: dict PIN -> list of
#   {x y ok margin why}, one per track crossing inside one of its li1 RECTs
# (margin: least gap minus required spacing over the cell's met1; ok when the
# via's li1 lies inside the pin's li1 and the margin is >= 0)
proc pins_access {lefpath cell {via L1M1_PR}} {
    set tlef [pins_tlef]
    set v [pins_via $tlef $via]
    set sp [pins_m1_spacing $tlef]
    set m [pins_lef $lefpath $cell]
    lassign [dict get $m size] W H
    set m1 [pins_m1_rects $m]
    set pad [dict get $v met1]; set vli [dict get $v li1]
    lassign $pad pa pb pc pd
    set padw [expr {min($pc - $pa, $pd - $pb)}]
    set xo [T tracks x offset]; set xp [T tracks x pitch]
    set yo [T tracks y offset]; set yp [T tracks y pitch]
    set out [dict create]
    dict for {p pv} [dict get $m pins] {
        if {[dict get $pv use] ne "SIGNAL"} continue
        if {![dict exists $pv layers [T pin layer]]} { dict set out $p {}; continue }
        set lis [dict get $pv layers [T pin layer]]
        set res {}
        for {set k 0} {$xo + $k*$xp <= $W + 1e-9} {incr k} {
            set x [expr {round(($xo + $k*$xp) * 1000) / 1000.0}]
            for {set j 0} {$yo + $j*$yp <= $H + 1e-9} {incr j} {
                set y [expr {round(($yo + $j*$yp) * 1000) / 1000.0}]
                set in 0
                foreach r $lis {
                    lassign $r a b c d
                    if {$x >= $a - 1e-9 && $x <= $c + 1e-9 && $y >= $b - 1e-9 && $y <= $d + 1e-9} { set in 1 }
                }
                if {!$in} continue
                set why {}
                lassign [pins_shift $vli $x $y] a b c d
                set full [expr {($c - $a) * ($d - $b)}]
                if {abs([rects_cover $lis $a $b $c $d] - $full) > 1e-9} { lappend why "via li1 not inside the pin's li1" }
                set pr [pins_shift $pad $x $y]
                set margin 1e9
                foreach r $m1 {
                    lassign $r a b c d
                    set need [pins_spacing_for $sp [expr {max($padw, min($c - $a, $d - $b))}]]
                    set gm [expr {[pins_gap $pr $r] - $need}]
                    if {$gm < $margin} { set margin $gm; set worst $r }
                }
                if {$margin < -1e-9} { lappend why [format "met1 pad %.3f closer than the spacing to met1 %s" [expr {-$margin}] $worst] }
                lappend res [list $x $y [expr {![llength $why]}] [format %.3f $margin] $why]
            }
        }
        dict set out $p $res
    }
    if {![dict size $out]} { error "$lefpath: no signal pins" }
    return $out
}
# the verdict: PIN -> number of crossings that pass; error text lists the pins without one
proc pins_verdict {acc} {
    set bad {}; set n [dict create]
    dict for {p res} $acc {
        set k 0
        foreach r $res { if {[lindex $r 2]} { incr k } }
        dict set n $p $k
        if {$k == 0} { lappend bad "$p: no reachable crossing ([llength $res] crossings in its li1: $res)" }
    }
    return [list $n $bad]
}
proc pins_lefpath {} {
    return [file join [Troot] build $::pins_cell $::pins_cell.lef]
}
# the signal pins the template's cell row names (not supplies)
proc pins_signals {} {
    set out {}
    foreach p [cell_get $::pins_cell ports] { if {$p ni [T supply nets]} { lappend out $p } }
    return $out
}

# a damaged copy of the LEF: the met1 OBS rect nearest to PIN's reachable
# crossings moved toward them until its gap is the spacing plus DELTA at the
# nearest one; returns {path old new}
proc pins_move_obs {name pin delta} {
    set lef [pins_lefpath]
    set acc [pins_access $lef $::pins_cell]
    set m [pins_lef $lef $::pins_cell]
    set v [pins_via [pins_tlef] L1M1_PR]
    set sp [pins_spacing_for [pins_m1_spacing [pins_tlef]] 0]
    set best ""; set bg 1e9
    foreach c [dict get $acc $pin] {
        lassign $c x y ok
        if {!$ok} continue
        set pr [pins_shift [dict get $v met1] $x $y]
        foreach r [dict get $m obs met1] {
            set g [pins_gap $pr $r]
            if {$g < $bg} { set bg $g; set best [list $r $pr] }
        }
    }
    if {$best eq ""} { error "$pin has no reachable crossing to damage" }
    lassign $best r pr
    lassign $r a b c d; lassign $pr e f g h
    # move along the axis of the larger gap, toward the pad
    set dx [expr {max($e - $c, $a - $g)}]; set dy [expr {max($f - $d, $b - $h)}]
    set mv [expr {$bg - ($sp + $delta)}]
    if {$dy >= $dx} {
        set s [expr {($f - $d) >= ($b - $h) ? $mv : -$mv}]
        set new [pins_shift $r 0 $s]
    } else {
        set s [expr {($e - $c) >= ($a - $g) ? $mv : -$mv}]
        set new [pins_shift $r $s 0]
    }
    set fmt {RECT %.3f %.3f %.3f %.3f ;}
    set old [format $fmt {*}$r]
    set nw [format $fmt {*}$new]
    set t [slurp $lef]
    if {[llength [regexp -all -inline -- [string map {. \\.} $old] $t]] != 1} { error "OBS '$old' is not in $lef exactly once" }
    set d [scratch $name]
    set path [file join $d $::pins_cell.lef]
    spit $path [string map [list $old $nw] $t]
    return [list $path $old $nw $bg]
}

# every cell with signal pins: each pin reachable, and the layout draws two
# reachable crossings per signal pin, in both via orientations the tech LEF gives
foreach c [cells] {
    if {![llength [lmap p [cell_get $c ports] { if {$p in [T supply nets]} continue; set p }]]} continue
    test pins_${c}_reachable [list apply {{c} {
        set lef [file join [Troot] build $c $c.lef]
        set acc [pins_access $lef $c]
        lassign [pins_verdict $acc] n bad
        foreach p [cell_get $c ports] { if {$p ni [T supply nets]} { assert {[dict exists $acc $p]} "signal pin $p not in the LEF" } }
        assert {![llength $bad]} [join $bad "; "]
        puts "  reachable crossings per pin (L1M1_PR): $n"
    }} $c]
    test pins_${c}_two_crossings [list apply {{c} {
        foreach via {L1M1_PR L1M1_PR_R} {
            lassign [pins_verdict [pins_access [file join [Troot] build $c $c.lef] $c $via]] n bad
            dict for {p k} $n { assert {$k >= 2} "$via: pin $p has $k reachable crossing(s)" }
        }
    }} $c]
}
# damaged: the nearest met1 OBS 0.02 past the spacing of the PCLK crossings
# (gap = spacing - 0.02) leaves PCLK without access
test pins_obs_near_pclk_fails {
    lassign [pins_move_obs pins_obs_near PCLK -0.02] path old new gap
    lassign [pins_verdict [pins_access $path $::pins_cell]] n bad
    assert {[dict get $n PCLK] == 0} "moved $old -> $new (gap was $gap): PCLK still has [dict get $n PCLK] reachable crossing(s)"
    assert {[llength $bad] >= 1 && [string match "PCLK:*" [lsearch -inline $bad PCLK:*]]} $bad
    puts "  moved $old -> $new (gap was $gap)"
}
# just inside: the same OBS moved to exactly the spacing still passes
test pins_obs_at_spacing_passes {
    lassign [pins_move_obs pins_obs_at PCLK 0.0] path old new gap
    lassign [pins_verdict [pins_access $path $::pins_cell]] n bad
    assert {![llength $bad] && [dict get $n PCLK] >= 1} "moved $old -> $new: $bad"
}
# The LEF pin moved off its shape, generic over the cells (template row key
# damage lefpin, tech/template.tcl): in a copy of build/CELL/CELL.lef the
# pin's RECTs are replaced by one pin-size li1 box half an x pitch right of
# its first track crossing.  The pin then holds no crossing: the access
# check fails for that pin alone while the cell's other signal pins pass;
# and check-lef, run on a copy of the tree (tech, flow) that holds the
# damaged LEF as CELL's committed one and the build's as the regenerated
# one, fails for CELL while the tap, compared in the same run, passes (the
# same copy with the build's LEF committed passes first).
proc pins_moved {cell pin} {
    set lef [file join [Troot] build $cell $cell.lef]
    set t [slurp $lef]
    if {![regexp "PIN $pin\n.*?END $pin\n" $t blk]} { error "no PIN $pin in $lef" }
    set before [pins_access $lef $cell]
    lassign [pins_verdict $before] n0 bad0
    assert {![llength $bad0]} "the build's LEF fails before the damage: $bad0"
    set c [lindex [dict get $before $pin] 0]
    if {$c eq ""} { error "$pin holds no track crossing in $lef" }
    lassign $c x y
    set h [expr {[T pin size] / 2.0}]
    set xm [expr {$x + [T tracks x pitch] / 2.0}]
    set rects [regexp -all -inline {RECT \S+ \S+ \S+ \S+ ;} $blk]
    set nb [string map [list [lindex $rects 0] [format {RECT %.3f %.3f %.3f %.3f ;} [expr {$xm - $h}] [expr {$y - $h}] [expr {$xm + $h}] [expr {$y + $h}]]] $blk]
    foreach r [lrange $rects 1 end] { set nb [string map [list "        $r\n" ""] $nb] }
    assert {[llength [regexp -all -inline {\mRECT\M} $nb]] == 1} "PIN $pin keeps [llength [regexp -all -inline {\mRECT\M} $nb]] RECTs: $nb"
    set d [scratch_tree pins_moved_${cell}_$pin]
    set tap [T tap cell]
    foreach c [list $cell $tap] {
        file mkdir [file join $d build $c] [file join $d cells $c]
        file copy [file join [Troot] build $c $c.lef] [file join $d build $c $c.lef]
        file copy [file join [Troot] build $c $c.lef] [file join $d cells $c $c.lef]
    }
    set gate [file join $d flow writers.tcl]
    must_pass_as check-lef $gate check-lef $cell $tap
    set path [file join $d cells $cell $cell.lef]
    spit $path [string map [list $blk $nb] $t]
    puts "  PIN $pin: [llength $rects] RECT(s) replaced by [format {%.3f %.3f %.3f %.3f} [expr {$xm - $h}] [expr {$y - $h}] [expr {$xm + $h}] [expr {$y + $h}]]"
    # access: the moved pin alone has no crossing, the others keep theirs
    set acc [pins_access $path $cell]
    assert {[llength [dict get $acc $pin]] == 0} "$pin off track still holds: [dict get $acc $pin]"
    lassign [pins_verdict $acc] n bad
    assert {[dict get $n $pin] == 0 && [llength $bad] == 1 && [string match "$pin:*" [lindex $bad 0]]} $bad
    dict for {p k} $n { if {$p ne $pin} { assert {$k == [dict get $n0 $p]} "pin $p: $k reachable crossings, [dict get $n0 $p] before" } }
    # check-lef: this cell fails, the tap passes
    set out [must_fail_as check-lef $gate check-lef $cell $tap]
    assert {[regexp -line "^\\s*$cell: MISS" $out] && [regexp -line "^\\s*$tap: cells/$tap/$tap.lef equals" $out]} $out
}
foreach c [cells] {
    if {[dict exists [T cell $c] damage lefpin]} {
        set p [dict get [T cell $c] damage lefpin]
        test pins_lef_moved_${c}_$p [list pins_moved $c $p]
    }
}
# garbled inputs: a truncated LEF, a LEF without the macro, a missing LEF
test pins_truncated_lef_fails {
    set t [slurp [pins_lefpath]]
    set d [scratch pins_truncated]
    set path [file join $d $::pins_cell.lef]
    spit $path [string range $t 0 [expr {[string length $t] / 2}]]
    assert {[catch {pins_access $path $::pins_cell} e]} "a truncated LEF was read"
    assert {[string match "*no complete MACRO*" $e]} $e
    spit $path [string map [list "MACRO $::pins_cell" "MACRO other"] $t]
    assert {[catch {pins_access $path $::pins_cell} e]} "a LEF without the macro was read"
    file delete $path
    assert {[catch {pins_access $path $::pins_cell} e] && [string match "*missing file*" $e]} $e
}
