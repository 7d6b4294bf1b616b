# The comparison of the flops (flow/compare.tcl): it runs on a copy of the
# tree holding the build's inputs of every flop (energy dicts, vmin report,
# LEF, schematic and extracted netlists, char dicts, the reference's dict);
# the copy's inputs removed or garbled make it fail; the greatest of a flop's two D-Q delays is what its
# quarter-period claim prints, whichever edge is the slower.
set argv0 harness
source [file join [Troot] flow compare.tcl]

proc cmp_flops {} { return [lmap c [cells] { if {[cell_get $c kind] ne "flop"} continue; set c }] }
# a copy with tech, flow, cells and the inputs compare.tcl reads
proc cmp_tree {name} {
    set d [scratch_tree $name {tech flow cells}]
    set v [lindex [T corners] 0]
    foreach c [cmp_flops] {
        file mkdir [file join $d build $c]
        set files [list $c.lef $c.spice vmin_$v.rpt]
        foreach k [T corners] { lappend files energy_$k.dict char_$k.dict $c.pex_$k.spice }
        foreach f $files {
            set src [file join [Troot] build $c $f]
            if {![file exists $src]} { error "missing input $src (run make first)" }
            file copy $src [file join $d build $c $f]
        }
    }
    set r [file join build reference [dict get [T reference row] cell].dict]
    if {![file exists [file join [Troot] $r]]} { error "missing input $r (run make first)" }
    file mkdir [file join $d build reference]
    file copy [file join [Troot] $r] [file join $d $r]
    return $d
}
proc cmp_ref_path {d} { return [file join $d build reference [dict get [T reference row] cell].dict] }
proc cmp_run {d} { return [gate_run [file join $d flow compare.tcl]] }

test compare_real_inputs_pass {
    set d [cmp_tree cmp_real]
    lassign [cmp_run $d] rc out
    assert {$rc == 0 && [regexp {GATE compare: PASS} $out]} $out
    foreach c [cmp_flops] { assert {[regexp "\n\\s+$c: \\S+ V with D a quarter period" $out]} "no least supply line of $c" }
    assert {[regexp {minimum supply no worse than conventional: } $out]} "no minimum supply claim"
    assert {[regexp {near-zero idle energy: } $out]} "no idle energy claim"
    # the three-way table's other figures and the reference rows
    foreach c [cmp_flops] { foreach k [T corners] { assert {[regexp "\n\\s+$c\\s+$k\\s+\[0-9.\]+\\s+\[0-9.\]+\\s+\[0-9.\]+" $out]} "no clock-to-Q line of $c $k" } }
    set ref [dict get [T reference row] cell]
    assert {[regexp "reference, never part of the library: $ref" $out]} "no reference rows"
    assert {[regexp "highest capturing frequency of its grid" $out]} "no low-supply reference row"
    assert {[regexp {against the kit's flop \(the reference\)} $out]} "no minimum-supply claim against the reference"
    # the clock-to-Q printed is the char dict's at the datasheet's stated clock and middle load
    set c [lindex [cmp_flops] 0]; set k [lindex [T corners] 0]
    set cd [slurp [file join [Troot] build $c char_$k.dict]]
    set want [format %.4g [expr {[dict_at $cd [dict get $cd arcs [list [cell_get $c clock] [cell_get $c out] rising_edge] cell_rise] [sp_clk_slew $c [T pclk f_nominal]] 1]/1e-9}]]
    assert {[regexp "\n\\s+$c\\s+$k\\s+$want\\s" $out]} "clock-to-Q of $c $k is not $want ns:\n$out"
}
# the minimum-supply claim of the comparison (vmin_claim, shared with the
# supply sweep; issue 30): dffpg_1's least working supply with D at the PCLK
# trough in its vmin report moved below, onto and above pterf_1's, one grid
# step at a time: each gives its verdict, with both figures as read
proc cmp_vmin_move {d cell v} {
    set p [file join $d build $cell vmin_[lindex [T corners] 0].rpt]
    set t [slurp $p]
    set f [vmin_mhz [T pclk f_nominal]]
    set below [format %.3g [expr {$v - [T vmin step]}]]
    set n 0
    incr n [regsub -line "(least working supply, D at the PCLK trough: )\\S+( V at $f \\()\\S+( V run below it: fails\\))" $t "\\1$v\\2$below\\3" t]
    incr n [regsub -line {(least working supply at both frequencies, D at the PCLK trough: )\S+ V$} $t "\\1$v V" t]
    if {$n != 2} { error "$p: $n of the two trough lines found" }
    spit $p $t
}
test compare_vmin_claim_below_equal_above {
    set c0 [lindex [T corners] 0]
    set p [dict get [cmp_vmin pterf_1 $c0] trough]
    set g [dict get [cmp_vmin dffpg_1 $c0] trough]
    set st [T vmin step]
    puts "from the build: pterf_1 $p V, dffpg_1 $g V (D at the PCLK trough, build/CELL/vmin_$c0.rpt)"
    foreach {v want} [list \
        [format %.3g [expr {$p + $st}]] "no worse by [format %+.3g [expr {-$st}]] V" \
        $p "equal on the [format %g $st] V steps: not decided at that step" \
        [format %.3g [expr {$p - $st}]] "worse by [format %+.3g $st] V"] {
        set d [cmp_tree cmp_vmin_claim]
        cmp_vmin_move $d dffpg_1 $v
        lassign [cmp_run $d] rc out
        assert {$rc == 0 && [regexp {GATE compare: PASS} $out]} $out
        set l [regexp -all -inline -line "minimum supply no worse than conventional: pterf_1 \\S+ V against dffpg_1 .*$" $out]
        assert {[llength $l] == 1} "dffpg_1 at $v V: [llength $l] claim lines:\n$out"
        set want "minimum supply no worse than conventional: pterf_1 [format %.3g $p] V against dffpg_1 $v V ([vmin_claim_how]): $want; with D at each datasheet setup"
        assert {[string first $want [lindex $l 0]] == 0} "dffpg_1 at $v V: want '$want', got '[lindex $l 0]'"
    }
}
# every pair of the claim in the real comparison carries the figures of the
# two vmin reports and the verdict they give
test compare_vmin_claim_real_pairs {
    set c0 [lindex [T corners] 0]
    set out [slurp [file join [Troot] build compare.rpt]]
    lassign [vmin_sides [cmp_flops]] erf conv
    assert {[llength $erf] && [llength $conv]} "sides $erf / $conv"
    foreach c $erf {
        foreach q $conv {
            set want [vmin_claim $c [dict get [cmp_vmin $c $c0] trough] $q [dict get [cmp_vmin $q $c0] trough] [vmin_claim_how] [T vmin step]]
            assert {[string first "  $c0, $want; with D at each datasheet setup" $out] >= 0} "no line '$want' in build/compare.rpt"
        }
    }
    # the README tables' line says what this step did not read
    assert {[regexp {README tables: [^\n]*this step does not read the README} $out]} "the README tables line"
}
# the reference's dict removed, garbled or without its low-supply figures fails
foreach how {removed garbled nolow} {
    test compare_reference_$how [list apply {{how} {
        set d [cmp_tree cmp_ref_$how]
        set p [cmp_ref_path $d]
        switch -- $how {
            removed { file delete $p }
            garbled { set t [slurp $p]; spit $p [string range $t 0 [expr {[string length $t] / 3}]] }
            nolow { set e [slurp $p]; dict unset e at [T reference low_corner]; spit_dict $p $e }
        }
        lassign [cmp_run $d] rc out
        assert {$rc != 0 && [regexp {GATE compare: FAIL} $out]} "$how: $out"
    }} $how]
}
# each flop's char dict removed, garbled or stale fails (its clock-to-Q)
foreach c [lmap c [cells] { if {[cell_get $c kind] ne "flop"} continue; set c }] {
    foreach how {removed garbled stale} {
        test compare_${c}_char_$how [list apply {{c how} {
            set d [cmp_tree cmp_char_$how]
            set k [lindex [T corners] 0]
            set p [file join $d build $c char_$k.dict]
            switch -- $how {
                removed { file delete $p }
                garbled { set t [slurp $p]; spit $p [string range $t 0 [expr {[string length $t] / 3}]] }
                stale { set e [slurp $p]; dict set e netlist md5 0; spit_dict $p $e }
            }
            lassign [cmp_run $d] rc out
            assert {$rc != 0 && [regexp {GATE compare: FAIL} $out]} "$c $how: $out"
        }} $c $how]
    }
}
# the highest capturing sweep frequency: the greatest frequency with a D-Q
# delay, whatever the order of the frequencies, and not one without
test compare_fmax_greatest_both_orders {
    foreach fl {{1e+06 5e+06 2e+07} {2e+07 5e+06 1e+06}} {
        set e [dict create freqs $fl dq [dict create 1e+06 {1 1} 5e+06 {1 1}]]
        assert {[cmp_fmax $e] == 5e6} "$fl: [cmp_fmax $e]"
        dict set e dq 2e+07 {1 1}
        assert {[cmp_fmax $e] == 2e7} "$fl: [cmp_fmax $e]"
    }
    assert {[catch {cmp_fmax [dict create freqs {1e+06} dq {}]}]} "no capture passed"
}

# each input of each flop removed, or garbled, fails the step
foreach c [lmap c [cells] { if {[cell_get $c kind] ne "flop"} continue; set c }] {
    foreach f [list energy_[lindex [T corners] end].dict vmin_[lindex [T corners] 0].rpt $c.lef $c.spice] {
        foreach how {removed garbled} {
            test compare_${c}_${f}_$how [list apply {{c f how} {
                set d [cmp_tree cmp_${c}_$how]
                set p [file join $d build $c $f]
                if {$how eq "removed"} { file delete $p } else {
                    set t [slurp $p]
                    spit $p [string range $t 0 [expr {[string length $t] / 3}]]
                }
                lassign [cmp_run $d] rc out
                assert {$rc != 0 && [regexp {GATE compare: FAIL} $out]} "$f $how: $out"
            }} $c $f $how]
        }
    }
}
# a stale energy dict (made on another extracted netlist) fails
test compare_stale_energy_fails {
    set d [cmp_tree cmp_stale]
    set c [lindex [cmp_flops] 0]
    set p [file join $d build $c $c.pex_[lindex [T corners] 0].spice]
    set f [open $p a]; puts $f "* changed"; close $f
    lassign [cmp_run $d] rc out
    assert {$rc != 0 && [regexp {stale} $out]} $out
}

# the quarter-period claim prints the greater of the rising and falling
# D-Q delay over the period: planted unequal, in both orders
test compare_dq_greatest_both_orders {
    set k [lindex [T corners] 0]
    # the first energy-recovering flop (a sine row without `alt`: the claims' own)
    set c [lindex [lmap x [cmp_flops] { if {[sp_clocking $x] ne "sine" || [dict exists [T cell $x] alt]} continue; set x }] 0]
    set f [T pclk f_nominal]
    foreach {dr df} {20e-9 30e-9 30e-9 20e-9} {
        set d [cmp_tree cmp_dq]
        set p [file join $d build $c energy_$k.dict]
        set e [slurp $p]
        set key ""
        foreach x [dict keys [dict get $e dq]] { if {abs($x - $f) <= 1e-6*$f} { set key $x } }
        assert {$key ne ""} "no D-Q at $f in [dict keys [dict get $e dq]]"
        dict set e dq $key [list $dr $df]
        spit_dict $p $e
        lassign [cmp_run $d] rc out
        assert {$rc == 0} $out
        set want [format %.3f [expr {max($dr,$df) * $f}]]
        assert {[regexp "$k, delay near a quarter of the period: $c D-Q/T = \[^\n\]*$want at [format %g [expr {$f/1e6}]] MHz" $out]} "rise $dr fall $df: want $want in:\n$out"
        # the README table's entry of this flop and corner: the same greater edge
        set t [lindex [md_tables [report_readme_section $out]] 0]
        set col [lsearch -exact [lindex $t 0] "$c $k [Tcorner $k vdd] V"]
        set row [lsearch -index 0 -exact $t "D-Q / T (greater edge)"]
        assert {$col > 0 && $row > 0 && [lindex $t $row $col] eq $want} "rise $dr fall $df: README table entry '[lindex $t $row $col]', want $want"
        # and its D-Q entry: rise first, fall second
        set row [lsearch -index 0 -exact $t "D-Q delay, D at the setup, rise / fall (ns)"]
        set want [format "%.4g / %.4g" [expr {$dr/1e-9}] [expr {$df/1e-9}]]
        assert {$row > 0 && [lindex $t $row $col] eq $want} "rise $dr fall $df: README table D-Q entry '[lindex $t $row $col]', want $want"
    }
}

# each term of the verdict, one item of one flop at a time: a D-Q delay
# missing at a shared frequency inside T pclk f_min .. f_max fails, the same
# outside it passes; a D-Q delay that is not a number fails
proc cmp_edit {name c k script} {
    set d [cmp_tree $name]
    set p [file join $d build $c energy_$k.dict]
    set e [slurp $p]
    set e [apply [list {e} $script] $e]
    spit_dict $p $e
    return [cmp_run $d]
}
proc cmp_key {e key f} {
    foreach x [dict keys [dict get $e $key]] { if {abs($x - $f) <= 1e-6*$f} { return $x } }
    error "no $key entry at $f"
}
foreach c [lmap c [cells] { if {[cell_get $c kind] ne "flop"} continue; set c }] {
    set k [lindex [T corners] end]
    test compare_${c}_dq_missing_inside_range_fails [string map [list C $c K $k] {
        lassign [cmp_edit cmp_dqin C K {dict unset e dq [cmp_key $e dq [T pclk f_max]]}] rc out
        assert {$rc != 0 && [regexp {MISS C K \S+ MHz: no D-Q delay inside} $out] && [regexp {GATE compare: FAIL} $out]} $out
    }]
    # removed from the corner whose sweep captured above f_max; a flop
    # whose sweep captured above f_max at no corner already lacks them, and
    # the real run (compare_real_inputs_pass) passes with them missing
    test compare_${c}_dq_missing_outside_range_passes [string map [list C $c] {
        set done 0
        foreach K [T corners] {
            set e [slurp [file join [Troot] build C energy_$K.dict]]
            set fo [lindex [lsort -real [dict keys [dict get $e dq]]] end]
            if {$fo <= [T pclk f_max]} continue
            lassign [cmp_edit cmp_dqout C $K [list dict unset e dq $fo]] rc out
            assert {$rc == 0 && [regexp {GATE compare: PASS} $out]} $out
            set done 1; break
        }
        if {!$done} {
            set fx [lmap f [dict get $e freqs] { if {$f <= [T pclk f_max]} continue; set f }]
            assert {[llength $fx]} "no sweep frequency above T pclk f_max"
            foreach f $fx { assert {![dict exists $e dq $f]} "C has a D-Q at $f" }
            lassign [cmp_run [cmp_tree cmp_dqout]] rc out
            assert {$rc == 0 && [regexp {GATE compare: PASS} $out]} $out
        }
    }]
    # (energy_read refuses a garbled energy figure itself; the D-Q delays are this step's to check)
    test compare_${c}_dq_not_a_number_fails [string map [list C $c K $k] {
        lassign [cmp_edit cmp_nan C K {dict set e dq [cmp_key $e dq [T pclk f_min]] [list nan [lindex [dict get $e dq [cmp_key $e dq [T pclk f_min]]] 1]]; set e}] rc out
        assert {$rc != 0 && [regexp {MISS C K \S+ MHz: 'nan' is not a number} $out]} $out
    }]
}

# --- the README's comparison section against the report (issue 19) ---------
# tclsh flow/compare.tcl readme: every table of the README's comparison
# section against the report's README tables (build/compare.rpt), entry by
# entry within the README's printed rounding; a figure outside the tables
# is an unchecked figure and fails.
proc rd_run {readme {report ""}} {
    if {$report eq ""} { set report [file join [Troot] build compare.rpt] }
    return [gate_run compare.tcl readme $readme $report]
}
proc rd_lines {} {
    return [list [readme_section [slurp [file join [Troot] README.md]]] \
        [report_readme_section [slurp [file join [Troot] build compare.rpt]]]]
}
# the DIFFERS lines of a check's output OUT that the output BASE (today's
# README's) lacks
proc rd_new_diffs {base out} {
    set re {DIFFERS: .*$}
    return [rd_new [regexp -all -inline -line $re $base] [regexp -all -inline -line $re $out]]
}
# the items of DIFFS that BASE lacks
proc rd_new {base diffs} { return [lmap l $diffs { if {$l in $base} continue; set l }] }
test readme_table_equals_report {
    lassign [rd_run [file join [Troot] README.md]] rc out
    assert {$rc == 0 && [regexp {GATE readme: PASS} $out] && [regexp {\n\s*0 disagreements} $out]} $out
    # every entry of the report's tables is in the README's
    lassign [rd_lines] rl xl
    assert {[llength [md_tables $rl]] == [llength [md_tables $xl]] && [llength [md_tables $xl]] >= 1}
    puts [lindex [split $out \n] 0]
}
# case c-2 (tests/fixtures/c-2/readme_halved.patch, a deliberate test bug):
# the README's pterf_1 tt active energy halved.  The patch was made against
# the README of its index line (a blob of this repository's history), whose
# table the build has since corrected in other entries of the hunk's lines,
# so it is carried over entry by entry: each table row it changes is found
# in that README's tables (its header names the column), and the same row
# and column of today's README, which must state the patch's old figure,
# gets the patch's new entry.  The check must then fail on that entry
# alone, with the report's figure.
proc rd_port_patch {patch readme_text} {
    set txt [slurp $patch]
    if {![regexp -line {^index ([0-9a-f]+)\.\.} $txt -> blob]} { error "$patch: no index line" }
    if {[catch {exec git -C [Troot] cat-file -p $blob} base]} { error "$patch: the README it was made against (blob $blob) is not in this repository: $base" }
    set btabs [md_tables [readme_section $base]]
    set minus {}; set plus {}
    foreach l [split $txt \n] {
        if {[regexp {^-(\|.*)$} $l -> r]} { lappend minus $r }
        if {[regexp {^\+(\|.*)$} $l -> r]} { lappend plus $r }
    }
    if {![llength $minus] || [llength $minus] != [llength $plus]} { error "$patch: [llength $minus] table rows removed, [llength $plus] added" }
    set lines [split $readme_text \n]
    set sec [readme_section $readme_text]
    set off [lsearch -exact $lines [lindex $sec 0]]
    set changes {}
    foreach m $minus p $plus {
        lassign [md_tables [list "| x |" "|---|" $m]] mt; set me [lindex $mt 1]
        lassign [md_tables [list "| x |" "|---|" $p]] pt; set pe [lindex $pt 1]
        if {[lindex $me 0] ne [lindex $pe 0] || [llength $me] != [llength $pe]} { error "$patch: row '$m' becomes '$p'" }
        # the base README's table holding the removed row: its header
        set head ""
        foreach t $btabs { foreach row [lrange $t 1 end] { if {$row eq $me} { set head [lindex $t 0] } } }
        if {$head eq ""} { error "$patch: the row '$m' is in no table of blob $blob's README" }
        for {set c 1} {$c < [llength $me]} {incr c} {
            if {[lindex $me $c] eq [lindex $pe $c]} continue
            lappend changes [list [lindex $me 0] [lindex $head $c] [lindex $me $c] [lindex $pe $c]]
        }
    }
    # each change on today's README: its row under the column of that header
    foreach ch $changes {
        lassign $ch lab col old new
        set done 0; set hcols {}
        for {set i 0} {$i < [llength $sec]} {incr i} {
            set t [string trim [lindex $sec $i]]
            if {[string index $t 0] ne "|"} { set hcols {}; continue }
            set ents [lmap e [split [string range $t 1 end-1] |] { string trim $e }]
            if {![llength $hcols]} { set hcols $ents; continue }
            if {[lindex $ents 0] ne $lab} continue
            set c [lsearch -exact $hcols $col]
            if {$c < 0} continue
            if {![md_entry_agrees [lindex $ents $c] $old]} { error "today's README states '[lindex $ents $c]' in row '$lab', column '$col', the patch's old entry '$old'" }
            lset lines [expr {$off + $i}] "| [join [lreplace $ents $c $c $new] { | }] |"
            set done 1
        }
        if {!$done} { error "no row '$lab' under a column '$col' in today's README" }
    }
    return [list [join $lines \n] $changes]
}
test readme_c2_halved_fails {
    set d [scratch readme_c2]
    set patch [file join [Troot] tests fixtures c-2 readme_halved.patch]
    file copy [file join [Troot] README.md] [file join $d README.md]
    # as written, the patch applies to today's README or not: said either way
    set lit [expr {[catch {exec patch -s -p1 --fuzz=0 --dry-run -d $d -i $patch} e] ? "does not apply ([lindex [split $e \n] 0])" : "applies"}]
    lassign [rd_port_patch $patch [slurp [file join $d README.md]]] txt changes
    assert {[llength $changes] == 1} "the patch changes [llength $changes] entries: $changes"
    puts "the patch as written $lit to today's README; carried over by row and column: [join [lmap ch $changes { format "row '%s', column '%s': '%s' -> '%s'" {*}$ch }] {; }]"
    spit [file join $d README.md] $txt
    lassign [rd_run [file join $d README.md]] rc out
    assert {$rc != 0 && [regexp {GATE readme: FAIL} $out]} $out
    lassign [rd_run [file join [Troot] README.md]] rc0 out0
    set diffs [rd_new_diffs $out0 $out]
    assert {[llength $diffs] == 1} "[llength $diffs] disagreements that today's README does not have: $out"
    assert {[regexp {row 'active', column 'pterf_1 tt 0.5 V': README '2.131', report '4.263'} [lindex $diffs 0]]} [lindex $diffs 0]
    puts [lindex $diffs 0]
}
# every number of every entry of the README's tables, halved (or, where
# halving leaves its printed text, raised by one unit of its last digit),
# one at a time: the check names that entry and nothing else
test readme_each_number_halved_fails {
    lassign [rd_lines] rl xl
    set base [readme_diffs $rl $xl]
    set n 0
    for {set i 0} {$i < [llength $rl]} {incr i} {
        set line [lindex $rl $i]
        # table rows only: not a separator row, not a header (the line above a separator)
        if {[string index [string trim $line] 0] ne "|" || [regexp {^[|\s:-]+$} $line]} continue
        if {[regexp {^[|\s:-]+$} [lindex $rl $i+1]]} continue
        set ents [split [string range [string trim $line] 1 end-1] |]
        for {set j 1} {$j < [llength $ents]} {incr j} {
            set e [lindex $ents $j]
            set nums [regexp -all -indices -inline {[0-9]+(?:\.[0-9]+)?} $e]
            foreach ix $nums {
                set a [string range $e {*}$ix]
                set dec [expr {[string first . $a] < 0 ? 0 : [string length $a] - [string first . $a] - 1}]
                set b [format %.${dec}f [expr {$a/2.0}]]
                if {$b == $a} { set b [format %.${dec}f [expr {$a + pow(10, -$dec)}]] }
                set e2 [string replace $e {*}$ix $b]
                set l2 "|[join [lreplace $ents $j $j $e2] |]|"
                set diffs [rd_new $base [readme_diffs [lreplace $rl $i $i $l2] $xl]]
                assert {[llength $diffs] == 1 && [string match "*README '[string trim $e2]'*" [lindex $diffs 0]]} "$a -> $b in '[string trim $e]': $diffs"
                incr n
            }
        }
    }
    assert {$n >= 50} "only $n numbers in the README's tables"
    puts "$n numbers, each halved alone: each named"
}
# the first table's first two flop columns swapped in the header only; a
# row dropped; a table dropped; a figure in the prose
test readme_layout_damage_fails {
    lassign [rd_lines] rl xl
    set base [readme_diffs $rl $xl]
    set i [lsearch -regexp $rl {^\|}]
    set ents [split [lindex $rl $i] |]
    set sw [lreplace $ents 2 3 [lindex $ents 3] [lindex $ents 2]]
    set d [rd_new $base [readme_diffs [lreplace $rl $i $i [join $sw |]] $xl]]
    assert {[llength $d] == 1 && [string match "*header*" [lindex $d 0]]} $d
    set d [rd_new $base [readme_diffs [lreplace $rl $i+3 $i+3] $xl]]
    assert {[llength $d] == 1 && [string match "*rows*" [lindex $d 0]]} $d
    set d [readme_diffs [lmap l $rl { if {[string index $l 0] eq "|"} { set l "" } else { set l } }] $xl]
    assert {[llength $d] >= 1 && [string match "*tables*" [lindex $d 0]]} $d
    foreach prose {"The kit flop captures up to 70 kHz of its grid." "its energies lie 27-29 % under the ground" "with D-Q 5.97 / 7.11 us there"} {
        set d [rd_new $base [readme_diffs [linsert $rl end $prose] $xl]]
        assert {[llength $d] == 1 && [string match "*outside the tables*" [lindex $d 0]]} "$prose: $d"
    }
}
# an entry agrees within the greater of half a unit of the README's last
# digit and T limit liberty_rel (1 %) of the report's figure; just past
# either, on each side, it does not; the words must agree too
test readme_entry_rounding_limits {
    assert {[T limit liberty_rel] == 0.01} "the cases below are for a 1 % limit"
    # rounding the greater: 4.3 against 4.25 .. 4.35 (1 % of 4.3 is 0.043)
    # 1 % the greater: 78.34 against 77.56 .. 79.13 (1 % of 78.34 is 0.78)
    foreach {r x ok} {4.3 4.3499 1 4.3 4.3501 0 4.3 4.2501 1 4.3 4.2499 0 20 20.49 1 20 20.51 0
                      78.34 79.125 1 78.34 79.14 0 78.34 77.575 1 78.34 77.55 0
                      2.131 4.263 0 4.263 2.131 0
                      {38.9 / 52.1} {38.94 / 52.4} 1 {38.9 / 52.1} {38.94 / 52.7} 0 {38.9 / 52.1} {52.1 / 38.9} 0
                      {0.42} {0.42} 1 {not searched} {not searched} 1 {not searched} {0.42} 0
                      {20.02, 24} {20.02, 24} 1 {20.02, 24} {20.02 / 24} 0 {5} {5 / 6} 0} {
        assert {[md_entry_agrees $r $x] == $ok} "README '$r', report '$x': want $ok"
    }
}
# the check's inputs removed or garbled
test readme_inputs_missing_or_garbled_fail {
    set d [scratch readme_inputs]
    set rep [slurp [file join [Troot] build compare.rpt]]
    set rd [slurp [file join [Troot] README.md]]
    # README missing, report missing
    lassign [rd_run [file join $d none.md]] rc out
    assert {$rc != 0 && [regexp {missing} $out] && [regexp {GATE readme: FAIL} $out]} $out
    lassign [rd_run [file join [Troot] README.md] [file join $d none.rpt]] rc out
    assert {$rc != 0 && [regexp {missing} $out]} $out
    # the report without its README section; a failing comparison
    spit [file join $d nosec.rpt] [regsub {README tables:} $rep {tables:}]
    lassign [rd_run [file join [Troot] README.md] [file join $d nosec.rpt]] rc out
    assert {$rc != 0 && [regexp {no 'README tables:' section} $out]} $out
    spit [file join $d failed.rpt] [string map {"GATE compare: PASS" "GATE compare: FAIL"} $rep]
    lassign [rd_run [file join [Troot] README.md] [file join $d failed.rpt]] rc out
    assert {$rc != 0 && [regexp {not a passing comparison} $out]} $out
    # the README without its comparison section; a table row cut
    spit [file join $d nosec.md] [string map {"The comparison of the flops" "The flops"} $rd]
    lassign [rd_run [file join $d nosec.md]] rc out
    assert {$rc != 0 && [regexp {no line starting} $out]} $out
    set i [string first "\n| active |" $rd]
    assert {$i > 0} "no active row in the README"
    set j [string first "\n" $rd [expr {$i + 1}]]
    spit [file join $d cut.md] [string replace $rd [expr {$j - 1}] [expr {$j - 1}] ""]
    lassign [rd_run [file join $d cut.md]] rc out
    assert {$rc != 0 && [regexp {closing} $out]} $out
}
