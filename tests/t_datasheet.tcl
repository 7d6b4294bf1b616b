# check-datasheet (flow/writers.tcl): each committed datasheet
# (cells/C/datasheet.md) against the regenerated one (build/C/datasheet.md),
# figure by figure within fig::limit (flow/figures.tcl), its run records
# (dates, md5 of a netlist, the commit) told apart and not compared.
# Inputs: the tree's committed and built datasheets, copied to scratch
# folders under build/tests before anything is changed; case c-3
# (tests/fixtures/c-3, a deliberate test bug) and changes written here.
set argv0 harness
source [file join [Troot] flow writers.tcl]

# a copy of tech and flow with every cell's committed and built datasheet
proc ds_tree {name} {
    set d [scratch_tree $name]
    foreach c [cells] {
        foreach f [list cells/$c/datasheet.md build/$c/datasheet.md] {
            set src [file join [Troot] $f]
            if {![file exists $src]} { error "missing $src (run make first)" }
            file mkdir [file dirname [file join $d $f]]
            file copy $src [file join $d $f]
        }
    }
    return $d
}
proc ds_gate {d args} { return [gate_run [file join $d flow writers.tcl] check-datasheet {*}$args] }
proc ds_misses {out} { return [lsearch -all -inline -regexp [split $out \n] {: MISS }] }
proc ds_text {d which c} { return [slurp [file join $d $which $c datasheet.md]] }

test datasheet_real_check { must_pass_as check-datasheet writers.tcl check-datasheet }

# case c-3 (tests/fixtures/c-3/datasheet_halved.patch, a deliberate test bug):
# pterf_1's tt energy row at 5 MHz, column active, halved in the committed
# datasheet.  When the patch no longer applies as written (the datasheet has
# been written again since), the same entry is halved here: the row of the
# same label, in the table of the same section heading, at the same column.
proc ds_port_c3 {d patch} {
    set p [file join $d cells pterf_1 datasheet.md]
    if {![catch {exec patch -s -p1 --fuzz=0 -d $d -i $patch} e]} { return "applies as written" }
    # the patch's removed and added row, and the section heading above its hunk
    set minus ""; set plus ""
    foreach l [split [slurp $patch] \n] {
        if {[regexp {^-(\|.*)$} $l -> r]} { set minus $r }
        if {[regexp {^\+(\|.*)$} $l -> r]} { set plus $r }
    }
    set me [ds_cells $minus]; set pe [ds_cells $plus]
    set cols [lmap x $me y $pe k [lsearch -all $me *] { if {$x eq $y} continue; set k }]
    if {[llength $cols] != 1} { error "$patch: [llength $cols] entries change" }
    set k [lindex $cols 0]
    if {![regexp -line {^index ([0-9a-f]+)\.\.} [slurp $patch] -> blob] || [catch {exec git -C [Troot] cat-file -p $blob} base]} { error "$patch: the datasheet it was made against is not in this repository" }
    # its section: the last '### ' heading above the row in that datasheet
    set sub ""
    foreach l [split $base \n] {
        if {[regexp {^### (.*)} $l -> t]} { set sub $t }
        if {$l eq $minus} break
    }
    set lines [split [slurp $p] \n]; set cur ""; set done 0
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[regexp {^### (.*)} $l -> t]} { set cur $t }
        if {$cur ne $sub || ![ds_is_row $l]} continue
        set ents [ds_cells $l]
        if {[lindex $ents 0] ne [lindex $me 0]} continue
        if {[llength [fig::entry_diffs [lindex $ents $k] [lindex $me $k]]]} { error "today's datasheet states '[lindex $ents $k]' there, the patch's old entry '[lindex $me $k]'" }
        lset lines $i "| [join [lreplace $ents $k $k [lindex $pe $k]] { | }] |"
        set done 1
    }
    if {!$done} { error "no row '[lindex $me 0]' under '### $sub' in today's datasheet" }
    spit $p [join $lines \n]
    return "carried over: section '$sub', row '[lindex $me 0]', entry [expr {$k + 1}]: '[lindex $me $k]' -> '[lindex $pe $k]'"
}
test datasheet_c3_halved_fails {
    set d [ds_tree ds_c3]
    set how [ds_port_c3 $d [file join [Troot] tests fixtures c-3 datasheet_halved.patch]]
    puts "c-3: the patch $how"
    lassign [ds_gate $d] rc out
    assert {$rc != 0 && [regexp {GATE check-datasheet: FAIL} $out]} $out
    set m [ds_misses $out]
    assert {[llength $m] == 1} "[llength $m] misses: $out"
    # the regenerated figure is the build's own entry there
    set re {pterf_1: MISS cells/pterf_1/datasheet.md line ([0-9]+) \(section 'Energy per cycle', 'tt [^']*', row '5', column 'active \(fJ\)'\): committed 2.131 fJ, regenerated ([0-9.]+) fJ}
    assert {[regexp $re [lindex $m 0] -> ln r]} [lindex $m 0]
    set bl [lindex [split [ds_text $d build pterf_1] \n] $ln-1]
    assert {[lindex [ds_cells $bl] 3] eq $r && ![llength [fig::entry_diffs 4.263 $r fJ]]} "build's line $ln: $bl"
    puts [lindex $m 0]
}

# every figure of every committed datasheet, one at a time, halved (or,
# where half lies within the limit, moved by twice the limit): the check
# names that line, and it alone
proc ds_changed {a lim} {
    set dec [expr {[regexp {\.([0-9]+)} $a -> f] ? [string length $f] : 0}]
    if {[regexp {[eE]} $a]} { set b [format %.3e [expr {$a / 2.0}]] } else { set b [format %.${dec}f [expr {$a / 2.0}]] }
    if {abs($b - $a) <= $lim * 1.01} { set b [format %.6g [expr {$a + 2 * $lim}]] }
    return $b
}
test datasheet_each_figure_changed_fails {
    set total 0
    foreach c [cells] {
        set ct [slurp [file join [Troot] cells $c datasheet.md]]
        set rt [slurp [file join [Troot] build $c datasheet.md]]
        lassign [ds_diffs $ct $rt x] base
        assert {![llength $base]} "$c: the tree's datasheet already differs: $base"
        set lines [split $ct \n]; set n 0
        set head {}; set prev 0
        for {set i 0} {$i < [llength $lines]} {incr i} {
            set l [lindex $lines $i]
            set row [ds_is_row $l]
            if {$row && !$prev} { set head [ds_cells $l] }
            set prev $row
            # the spans of the line's run records, which are not compared
            set spans {}
            foreach re [datasheet_run_records] { lappend spans {*}[regexp -all -inline -indices $re $l] }
            foreach m [fig::numbers $l] {
                lassign $m ua ub s
                set inrec 0
                foreach sp $spans { if {$ua >= [lindex $sp 0] && $ub <= [lindex $sp 1]} { set inrec 1 } }
                if {$inrec} continue
                set unit [fig::unit_after $l $ub]
                if {$unit eq "" && $row} {
                    set col [expr {[llength [split [string range $l 0 $ua] |]] - 2}]
                    set unit [fig::unit_of_header [lindex $head $col]]
                }
                set nb [ds_changed $s [fig::limit $s $s $unit]]
                set l2 [string replace $l $ua $ub $nb]
                lassign [ds_diffs [join [lreplace $lines $i $i $l2] \n] $rt x] ms
                assert {[llength $ms] >= 1 && [string match "x line [expr {$i+1}] *" [lindex $ms 0]] && [llength [lsearch -all -not -glob $ms "x line [expr {$i+1}] *"]] == 0} \
                    "$c line [expr {$i+1}]: '$s' -> '$nb' gave: $ms"
                incr n
            }
        }
        puts "$c: $n figures changed one at a time, each named"
        assert {$n > 0}
        incr total $n
    }
}

# fig::limit on each side of each kind: the rounding, the relative limit and
# each kind's absolute limit the greater in turn; a figure 1.01 x the limit
# off, up or down, fails, 0.99 x passes; the unit after the figure or the
# column header's decides the kind
test datasheet_limit_edges {
    assert {[T limit liberty_rel] == 0.01} "the cases below are written for a 1 % limit"
    # {regenerated unit limit-that-must-govern why}
    set cases [list \
        [list 4.263 fJ [expr {0.01 * 4.263}] "energy, relative"] \
        [list 0.626 fJ [expr {[T energy abs] / 1e-15}] "energy, absolute"] \
        [list 41.18 ns [expr {0.01 * 41.18}] "time, relative"] \
        [list 0.0102 ns [expr {[T limit liberty_abs] / 1e-9}] "time, absolute"] \
        [list 5.799 fF [expr {0.01 * 5.799}] "cap, relative"] \
        [list 0.500 fF [expr {[T liberty cap_abs] / 1e-15}] "cap, absolute"] \
        [list 1.207 nW [expr {0.01 * 1.207}] "leakage, relative"] \
        [list 5.000e-05 nW [expr {[T energy leak_abs] / 1e-9}] "leakage, absolute"] \
        [list 33.57 "" [expr {0.01 * 33.57}] "no unit, relative"] \
        [list 1.234 V [expr {0.01 * 1.234}] "volt: no absolute limit, relative"]]
    foreach cs $cases {
        lassign $cs r u lim why
        assert {abs([fig::limit $r $r $u] - $lim) <= 1e-12 * $lim} "$why: fig::limit [fig::limit $r $r $u], want $lim"
        foreach {f ok} {1.01 0 0.99 1} {
            foreach sign {1 -1} {
                set c [format %.9g [expr {$r + $sign * $f * $lim}]]
                # the unit after the figure, and the column header's
                set e1 [expr {$u eq "" ? $c : "$c $u"}]; set x1 [expr {$u eq "" ? $r : "$r $u"}]
                assert {[expr {![llength [fig::entry_diffs $e1 $x1]]}] == $ok} "$why: '$e1' against '$x1', want $ok ([fig::entry_diffs $e1 $x1])"
                assert {[expr {![llength [fig::entry_diffs $c $r $u]]}] == $ok} "$why, header unit: '$c' against '$r', want $ok"
            }
        }
    }
    # rounding: half a unit of the committed figure's last digit
    foreach {c r ok} {4.3 4.3499 1 4.3 4.3501 0 4.3 4.2501 1 4.3 4.2499 0 1.5e-17 1.549e-17 1 1.5e-17 1.551e-17 0} {
        assert {[expr {![llength [fig::entry_diffs $c $r]]}] == $ok} "'$c' against '$r': want $ok"
    }
    # words: sign, order, extra figure
    foreach {c r} {-5.078 5.078 {38.9 / 52.1} {52.1 / 38.9 /} yes no {1.80 / 1.60} {1.80 / 1.60 / 1}} {
        assert {[llength [fig::entry_diffs $c $r]]} "'$c' against '$r' agrees"
    }
}

# one figure of a table over several columns and rows moved just past its
# limit, every other at its regenerated value: that entry alone is named,
# for each side; and through the gate, one cell's datasheet off while the
# others pass names that cell alone
test datasheet_one_item_fails_rest_pass {
    set r "## Energy per cycle\n\n### tt\n\n| f (MHz) | active (fJ) | hold |\n|---|---|---|\n| 1 | 4.263 | 30.27 ns |\n| 5 | 0.626 | 48.44 ns |\n"
    foreach {row col old new} {1 2 4.263 4.3067 1 2 4.263 4.2193 2 2 0.626 0.6463 2 2 0.626 0.6057 1 3 30.27 30.5757 2 3 48.44 47.9506} {
        set lines [split $r \n]
        set i [expr {5 + $row}]
        set l [lindex $lines $i]
        set l2 [regsub [string map {. \\.} $old] $l $new]
        lassign [ds_diffs [join [lreplace $lines $i $i $l2] \n] $r x] ms
        assert {[llength $ms] == 1 && [string match "x line [expr {$i+1}] *committed $new*" [lindex $ms 0]]} "$old -> $new: $ms"
    }
    set d [ds_tree ds_one_cell]
    foreach c [cells] {
        set p [file join $d cells $c datasheet.md]
        set orig [slurp $p]
        # the cell's size figure, the first number of its "## Size" section, doubled
        set lines [split $orig \n]
        set i [expr {[lsearch -exact $lines "## Size"] + 2}]
        set l [lindex $lines $i]
        lassign [lindex [fig::numbers $l] 0] a b s
        spit $p [join [lreplace $lines $i $i [string replace $l $a $b [format %.3f [expr {2 * $s}]]]] \n]
        lassign [ds_gate $d] rc out
        set m [ds_misses $out]
        assert {$rc != 0 && [llength $m] == 1 && [string match "*$c: MISS cells/$c/datasheet.md line [expr {$i+1}] (section 'Size')*" [lindex $m 0]]} "$c: $out"
        spit $p $orig
    }
    lassign [ds_gate $d] rc out
    assert {$rc == 0} $out
}

# the figure closest to its limit, the greatest ratio of two unequal
# offsets, named in both orders
test datasheet_closest_both_orders {
    set r "# x\n\n| a | b (fJ) |\n|---|---|\n| r1 | 4.000 |\n| r2 | 8.000 |\n"
    # 4.000 off by 0.3 of its limit 0.04, 8.000 by 0.6 of its limit 0.08
    foreach {e1 e2} {4.012 8.048 4.024 8.024} {
        set c [string map [list "| 4.000 |" "| $e1 |" "| 8.000 |" "| $e2 |"] $r]
        lassign [ds_diffs $c $r x] ms n k worst
        assert {![llength $ms]} $ms
        set want [expr {$e1 eq "4.012" ? "r2" : "r1"}]
        assert {[string match "*row '$want'*" [lindex $worst 4]] && abs([lindex $worst 0] - 0.6) < 1e-6} "$e1 / $e2: $worst"
    }
}

# run records: every date, md5 and commit of a committed datasheet changed
# passes, and the report counts them; a record's command or file changed,
# or a record garbled so that it is no longer one, fails
test datasheet_run_records_told_apart {
    set d [ds_tree ds_records]
    set p [file join $d cells pterf_1 datasheet.md]
    set orig [slurp $p]
    set t [regsub -all {[0-9]{4}-[0-9]{2}-[0-9]{2}T[0-9]{2}:[0-9]{2}:[0-9]{2}Z} $orig 2020-01-02T03:04:05Z]
    set t [regsub -all {[0-9]{4}-[0-9]{2}-[0-9]{2} [0-9]{2}:[0-9]{2} UTC} $t {2020-01-02 03:04 UTC}]
    set t [regsub -all {md5 [0-9a-f]{32}} $t "md5 [string repeat 0 32]"]
    set t [regsub -all {commit [0-9a-f]{7,40}(?:, with uncommitted changes in flow/ cells/ tech/)?} $t {commit 0000000, with uncommitted changes in flow/ cells/ tech/}]
    assert {$t ne $orig}
    spit $p $t
    lassign [ds_gate $d pterf_1] rc out
    assert {$rc == 0 && [regexp {pterf_1: .* ([0-9]+) run records \(dates, md5, commit\) told apart} $out -> k] && $k > 0} $out
    foreach {from to why} [list {flow/char.tcl pterf_1 tt} {flow/char.tcl pterf_1 ss} "a record's command" \
                               {wrote build/pterf_1/energy_tt.dict} {wrote build/pterf_1/energy_ss.dict} "a record's file" \
                               "md5 [string repeat 0 32]" "md5 [string repeat 0 31]" "an md5 cut short"] {
        set i [string first $from $t]
        assert {$i >= 0} "no '$from'"
        spit $p [string replace $t $i [expr {$i + [string length $from] - 1}] $to]
        lassign [ds_gate $d pterf_1] rc out
        assert {$rc != 0 && [llength [ds_misses $out]] >= 1} "$why: $out"
    }
}

# the check's inputs removed or garbled: each fails, naming the cell
test datasheet_inputs_removed_or_garbled_fail {
    set d [ds_tree ds_garbled]
    set cp [file join $d cells dffpg_1 datasheet.md]; set bp [file join $d build dffpg_1 datasheet.md]
    set c0 [slurp $cp]; set b0 [slurp $bp]
    set lines [split $c0 \n]
    set n [llength $lines]
    set cases [list \
        "committed missing"      {file delete $cp} \
        "regenerated missing"    {file delete $bp} \
        "committed empty"        {spit $cp ""} \
        "committed truncated"    {spit $cp [join [lrange $lines 0 [expr {$n/2}]] \n]} \
        "a line garbled"         {spit $cp [join [lreplace $lines 20 20 "\x01\x7f|#~ garbled ~|"] \n]} \
        "a line added"           {spit $cp [join [linsert $lines 12 "| extra | 1 | 2 |"] \n]} \
        "a table entry removed"  {set i [lsearch -regexp $lines {^\| X}]; set l [lindex $lines $i]; spit $cp [join [lreplace $lines $i $i [string range $l 0 [string last | [string range $l 0 end-1]]]] \n]} \
        "regenerated not a datasheet" {spit $bp "garbage\n"} \
        "committed of another cell"   {file copy -force [file join $d cells pterf_1 datasheet.md] $cp}]
    foreach {why body} $cases {
        eval $body
        lassign [ds_gate $d] rc out
        assert {$rc != 0 && [regexp {GATE check-datasheet: FAIL} $out] && [regexp {dffpg_1: MISS} $out]} "$why: $out"
        spit $cp $c0; spit $bp $b0
    }
    lassign [ds_gate $d] rc out
    assert {$rc == 0} $out
}
