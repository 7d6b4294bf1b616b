# Damaged copies of the library's cells: the specification's fixed list,
# generic over the cells.  One proc per damage kind; each kind runs on every
# cell whose template row names the key it needs under `damage` (the keys
# are stated in tech/template.tcl, above the cell rows), so a new cell adds
# row data, not test files or damage scripts.  Run: tclsh tests/run.tcl damage
#
#   kind             proc          row key        the copy's gate must fail
#   spacing cut      dmg_spacing   spacing        drc (Magic) and kdrc (deck)
#   contact removed  dmg_contact   contact        lvs: match
#   inputs swapped   dmg_inputs    inputs         lvs: match
#   inner node cut   dmg_inner     inner          lvs: match
#   Liberty delay    dmg_delay     delay          check-lib
#   W or L past tol  dmg_wl        wdev           lvs: property (circuits match)
#   ports swapped    dmg_ports     inputs         lvs: ports alone
# The LEF pin moved off its shape (row key lefpin) is the proc pins_moved of
# tests/t_pins.tcl, beside the pin-access check it uses.
#
# Every case works on a copy under build/tests/NAME made from one base per
# cell and run: tech, flow and cells copied, the schematic netlist
# build/CELL/CELL.spice taken from the tree's build (a missing one is a
# failure: run make netlist-CELL), then the copy's own flow/layout.tcl draws
# CELL, the tap and the fill (the cells the layout gate places beside CELL),
# and its flow/extract.tcl extracts CELL (first corner).
# The damage is made in the copy by tests/cases/damage_mag.tcl (Magic, on
# the copy's .mag: found from the cell's labels), tests/cases/damage_spacing.py
# (KLayout, on the copy's GDS), tests/cases/lvs_damage.tcl (netlist text)
# and tests/cases/lib_damage.tcl (Liberty text); each says in its first lines
# that it is a deliberate test bug.  The damaged copy is re-extracted by the
# copy's flow/extract.tcl where the damage is in the layout, and the copy's
# gate then judges it.
source [file join [Troot] tests cases lvs_damage.tcl]
source [file join [Troot] flow liberty.tcl]

# cells whose row names damage KEY, and that value
proc dmg_cells {key} {
    set out {}
    foreach c [cells] {
        if {[dict exists [T cell $c] damage $key]} { lappend out $c }
    }
    return $out
}
proc dmg_get {cell key} { return [dict get [T cell $cell] damage $key] }

# ------------------------------------------------------------------ copies
# the base of CELL, made once per run of this file
proc dmg_base {cell} {
    set d [file join [Troot] build tests damage_base_$cell]
    if {[info exists ::dmg_base_made($cell)]} { return $d }
    set d [scratch_tree damage_base_$cell {tech flow cells}]
    set src [file join [Troot] build $cell $cell.spice]
    if {![file exists $src]} { error "missing input $src (run make netlist-$cell first)" }
    file mkdir [file join $d build $cell]
    file copy $src [file join $d build $cell]
    set fills {}
    foreach c [cells] { if {[cell_get $c kind] eq "fill"} { lappend fills $c } }
    foreach c [lsort -unique [list $cell [T tap cell] {*}$fills]] { must_pass_as layout [file join $d flow layout.tcl] $c }
    must_pass_as extract [file join $d flow extract.tcl] $cell [lindex [T corners] 0]
    set ::dmg_base_made($cell) 1
    return $d
}
# a copy NAME of CELL's base; returns its root
proc dmg_copy {name cell} {
    set base [dmg_base $cell]
    set d [file join [Troot] build tests $name]
    file delete -force $d
    file copy $base $d
    return $d
}
proc dmg_step {d step} { return [file join $d flow $step.tcl] }
proc dmg_lay {d cell} { return [file join $d build $cell $cell.lvs.spice] }
proc dmg_sch {d cell} { return [file join $d build $cell $cell.spice] }

# tests/cases/damage_mag.tcl on the copy D's CELL.mag: OP with ARGS; returns
# its DAMAGE-DONE line
proc dmg_mag {d cell op args} {
    set w [file join $d build $cell]
    set txt [run_magic [file join $w damage_mag.log] [file join [Troot] tests cases damage_mag.tcl] \
        work $w cell $cell tech [file join [pdk_tech] magic [T pdk name].tech] op $op args $args]
    if {![regexp -line {^DAMAGE-DONE .*$} $txt line]} {
        regexp -line {^DAMAGE-ERROR: .*$} $txt line
        error "damage_mag.tcl $op $args did nothing: [expr {[info exists line] ? $line : [string range $txt end-1500 end]}]"
    }
    return $line
}
# the copy's extraction (first corner) after a damage of its layout
proc dmg_extract {d cell} {
    must_pass_as extract [dmg_step $d extract] $cell [lindex [T corners] 0]
}

# ------------------------------------------------------------- LVS reading
# the LVS output shows term NAME as ok / as a miss
proc term_ok {out name} { assert {[regexp -line "^\\s*[format %-10s $name] ok " $out]} "(term $name ok)\n$out" }
proc term_miss {out name} { assert {[regexp -line "^\\s*[format %-10s $name] MISS " $out]} "(term $name missed)\n$out" }
# netgen's device and net counts of the top cell {dev1 dev2 nets1 nets2}
# (circuit 1: the layout)
proc lvs_counts {out cell} {
    if {![regexp "netgen $cell: devices (\\d+) \\| (\\d+), nets (\\d+) \\| (\\d+)" $out -> a b c e]} {
        error "no netgen counts for $cell in:\n$out"
    }
    return [list $a $b $c $e]
}
# the copy's LVS must fail on the connectivity: the netlists and the port
# order are fine, netgen's match and the JSON are not; the layout has the
# schematic's devices and, unless DNETS is "", DNETS more nets than it (a
# node split into two parts that each reach a device: 1)
proc lvs_fails_on_match {d cell dnets} {
    set out [must_fail_as lvs [dmg_step $d lvs] $cell]
    foreach t {netlists ports} { term_ok $out $t }
    foreach t {match json} { term_miss $out $t }
    lassign [lvs_counts $out $cell] dl ds nl ns
    assert {$dl == $ds} "devices: layout $dl, schematic $ds"
    if {$dnets ne ""} { assert {$nl == $ns + $dnets} "nets: layout $nl, schematic $ns (want $dnets more in the layout)" }
    return $out
}

# the devices of an extracted netlist as {model w l}, one per element line
proc dmg_devices {path} {
    set out {}
    foreach l [split [string map {"\n+" " "} [slurp $path]] \n] {
        if {![regexp {^[Xx]} $l]} continue
        set m ""; set w ""; set ll ""
        foreach t [lrange [regexp -all -inline {\S+} $l] 5 end] {
            if {[regexp -nocase {^w=(\S+)$} $t -> w]} continue
            if {[regexp -nocase {^l=(\S+)$} $t -> ll]} continue
            if {![string match *=* $t] && $m eq ""} { set m $t }
        }
        lappend out [list $m $w $ll]
    }
    return $out
}

# the multiset difference of two lists: {only-in-A only-in-B}
proc dmg_diff {a b} {
    set gone {}
    foreach x $a {
        set i [lsearch -exact $b $x]
        if {$i < 0} { lappend gone $x } else { set b [lreplace $b $i $i] }
    }
    return [list $gone $b]
}
# the number of device terminals (drain, gate, source, body) on net NET in
# an extracted netlist
proc net_terms {path net} {
    set n 0
    foreach l [split [string map {"\n+" " "} [slurp $path]] \n] {
        if {![regexp {^[Xx]} $l]} continue
        foreach t [lrange [regexp -all -inline {\S+} $l] 1 4] { if {$t eq $net} { incr n } }
    }
    return $n
}

# ------------------------------------------------------- the clean control
# the base's layout through Magic (loaded and saved unchanged), extraction
# and LVS: every term ok, the same counts on both sides
proc dmg_clean {cell} {
    set d [dmg_copy damage_clean_$cell $cell]
    dmg_mag $d $cell none
    dmg_extract $d $cell
    set out [must_pass_as lvs [dmg_step $d lvs] $cell]
    foreach t {netlists tolerance ports netgen match property json} { term_ok $out $t }
    lassign [lvs_counts $out $cell] dl ds nl ns
    assert {$dl == $ds && $nl == $ns} "counts $dl|$ds devices, $nl|$ns nets"
}

# ------------------------------------------------------------ spacing cut
# layers a row may name: GDS layer (the template's xor table), the deck's
# spacing, width and area rules, Magic's name of its spacing rule
set ::dmg_layers [dict create \
    li1  [dict create gds [dict get [T xor layers] li1]  space li.3 width li.1 area li.6 magic li.3] \
    met1 [dict create gds [dict get [T xor layers] met1] space m1.2 width m1.1 area m1.6 magic met1.2]]
# a rule's value from its description in the deck ("... : 0.17um")
proc deck_rule {name} {
    set t [slurp [kdrc_deck]]
    if {![regexp "\\.output\\(\"[string map {. \\.} $name]\",\\s*\"\[^\"\]*:\\s*(\[0-9.\]+)um" $t -> v]} {
        error "rule $name not found in the deck"
    }
    return $v
}
# tests/cases/damage_spacing.py on the copy's GDS: a box on LAYER, GAP from
# the cell's own shapes (W: the width rule; H: the grid multiple past the
# area rule); returns its DAMAGE-DONE line
proc dmg_spacing_box {d cell layer gap} {
    set L [dict get $::dmg_layers $layer]
    set grid [kdrc_grid]
    set w [deck_rule [dict get $L width]]
    set h [expr {(ceil([deck_rule [dict get $L area]] / $w / $grid - 1e-9) + 1) * $grid}]
    set out [exec klayout -b -r [file join [Troot] tests cases damage_spacing.py] \
        -rd gds=[file join $d build $cell $cell.gds] -rd cell=$cell -rd layer=[dict get $L gds] \
        -rd rule=[deck_rule [dict get $L space]] -rd gap=$gap -rd w=$w -rd h=[format %.3f $h] \
        -rd bnd=[lindex [T xor boundary] 0] 2>@1]
    if {![regexp -line {^DAMAGE-DONE .*$} $out line]} { error "damage_spacing.py: $out" }
    return $line
}
# the kind: LAYERS' boxes one grid step under the rule (VERDICT fail: both
# gates fail, on that layer's spacing rule alone, in both arrangements) or
# exactly at it (pass: both gates pass)
proc dmg_spacing {name cell layers verdict} {
    set d [dmg_copy $name $cell]
    set rules {}
    foreach layer $layers {
        set L [dict get $::dmg_layers $layer]
        set s [deck_rule [dict get $L space]]
        set gap [expr {$verdict eq "fail" ? $s - [kdrc_grid] : $s}]
        puts "  [dmg_spacing_box $d $cell $layer [format %.3f $gap]]"
        lappend rules [dict get $L magic] [dict get $L space]
    }
    if {$verdict eq "pass"} {
        must_pass_as drc [dmg_step $d drc] $cell
        must_pass_as kdrc [dmg_step $d kdrc] $cell
        return
    }
    lassign $rules mrule krule
    set out [must_fail_as drc [dmg_step $d drc] $cell]
    set rpt [slurp [file join $d build $cell drc.rpt]]
    foreach a {between array} {
        assert {[regexp -line "^arrangement $a: (\\d+)$" $rpt -> n] && $n > 0} "drc: no errors in $a\n$rpt"
    }
    set whys [regexp -all -inline -line {^\s+\d+\t(.*)$} $rpt]
    assert {[llength $whys]} $rpt
    foreach {- why} $whys {
        assert {[string match "*spacing*($mrule)*" $why]} "drc: a rule other than $mrule: $why"
    }
    set out [must_fail_as kdrc [dmg_step $d kdrc] $cell]
    foreach a {row array} {
        assert {[regexp "\n\\s*$a: [string map {. \\.} $krule] (\\d+) items" $out -> n] && $n > 0} "kdrc: no $krule item in $a\n$out"
    }
    # only that rule fires, once in each arrangement
    assert {[regexp -all {\n\s*(?:row|array): \S+ \d+ items} $out] == 2} $out
}
foreach cell [dmg_cells spacing] {
    foreach layer [dmg_get $cell spacing] {
        test damage_spacing_${cell}_${layer}_below_rule [list dmg_spacing damage_sp_${cell}_$layer $cell $layer fail]
    }
    test damage_spacing_${cell}_at_rule [list dmg_spacing damage_sp_${cell}_at $cell [dmg_get $cell spacing] pass]
}

# ---------------------------------------------------------- LVS, layout side
foreach cell [lsort -unique [concat [dmg_cells contact] [dmg_cells inputs] [dmg_cells inner] [dmg_cells wdev]]] {
    test damage_clean_$cell [list dmg_clean $cell]
}
# the only contact of the row's node removed: the node falls in two
# (the part that keeps the label loses device terminals; when it keeps
# none, netgen does not count it as a net, so the split is shown by the
# labelled net's device terminals, not by the net counts)
proc dmg_contact {cell} {
    set d [dmg_copy damage_contact_$cell $cell]
    set net [dmg_get $cell contact]
    set n0 [net_terms [dmg_lay $d $cell] $net]
    assert {$n0 > 0} "net $net has no device terminal in the clean extraction"
    puts "  [dmg_mag $d $cell contact $net]"
    dmg_extract $d $cell
    set n1 [net_terms [dmg_lay $d $cell] $net]
    puts "  device terminals on $net: $n0 before, $n1 after"
    assert {$n1 < $n0} "net $net keeps all its $n1 device terminals"
    lvs_fails_on_match $d $cell ""
}
# the row's two inputs' port labels exchanged: same nets, other connections
proc dmg_inputs {cell} {
    set d [dmg_copy damage_inputs_$cell $cell]
    puts "  [dmg_mag $d $cell swap {*}[dmg_get $cell inputs]]"
    dmg_extract $d $cell
    lvs_fails_on_match $d $cell 0
}
# the row's inner node cut at its label
proc dmg_inner {cell} {
    set d [dmg_copy damage_inner_$cell $cell]
    puts "  [dmg_mag $d $cell cut [dmg_get $cell inner]]"
    dmg_extract $d $cell
    lvs_fails_on_match $d $cell 1
}
# the Magic damage script refuses what its operation cannot do as stated,
# on the copy's clean layout: the out pin as a contact node (its li1 joins
# diffusion contacts of both device rows: more than one contact), the data
# pin as the cut label (a port, not a plain label), a cut label that is not
# there, and a swap with a label that is not there
proc dmg_refusals {cell} {
    set d [dmg_copy damage_refusals_$cell $cell]
    foreach {op arg want} [list contact [cell_get $cell out] "*contact tiles*not one*" \
                               cut [cell_get $cell data] "*is port*plain label*" \
                               cut no_such_label "*0 labels 'no_such_label'*" \
                               swap [list [cell_get $cell data] no_such_label] "*0 labels 'no_such_label'*"] {
        assert {[catch {dmg_mag $d $cell $op {*}$arg} e]} "$op $arg was done"
        assert {[string match $want $e]} "$op $arg: $e"
    }
}
foreach cell [dmg_cells contact] { test damage_mag_refusals_$cell [list dmg_refusals $cell] }
foreach cell [dmg_cells contact] { test damage_contact_removed_$cell [list dmg_contact $cell] }
foreach cell [dmg_cells inputs]  { test damage_inputs_swapped_$cell [list dmg_inputs $cell] }
foreach cell [dmg_cells inner]   { test damage_inner_cut_$cell [list dmg_inner $cell] }

# ------------------------------------------------- W or L past the tolerance
set ::tol [T limit lvs_tolerance]
# just past the tolerance (1.5x) and just inside it (0.5x), both sides
set ::tol_sides [list past_wide [expr {1 + 1.5 * $::tol}] fail past_narrow [expr {1 - 1.5 * $::tol}] fail \
                     inside_wide [expr {1 + 0.5 * $::tol}] pass inside_narrow [expr {1 - 0.5 * $::tol}] pass]
# the kind: LEVEL layout: the row's device drawn with W times FACTOR (its W
# scaled in the copy's schematic netlist, which the draw script reads; the
# copy's layout step draws and its extraction extracts the cell; the
# netlist is put back before LVS), KEY w only; LEVEL netlist: W or L (KEY)
# of one device of the row device's model scaled in the copy's extracted
# netlist (tests/cases/lvs_damage.tcl, lvs_scale_one).  The change must have
# reached the extracted netlist on the side VERDICT says (fail: past the
# tolerance; pass: inside it, not zero).  VERDICT fail: LVS fails on the
# property term (the netlists, tolerance, ports and netgen terms ok, and
# netgen's final result says the circuits match); pass:
# LVS passes.  The netlist level is the case that LVS alone catches (no
# other gate reads the LVS netlist).  The drawn damage is not invisible to
# DRC for pterf_1: its draw script draws the diffusion column a device
# shares with its neighbour at the taller of the two, so a W drawn 1.5 %
# wider or narrower than XO1N's neighbour XI1N left one poly.4 box (poly
# spacing to diffusion) in Magic DRC (flow/drc.tcl on the drawn copy, run
# of 2026-12-17); Magic DRC is not run in these cases.
proc dmg_wl {name cell level key factor verdict} {
    set d [dmg_copy $name $cell]
    set dev [dmg_get $cell wdev]
    set lay [dmg_lay $d $cell]
    set before [dmg_devices $lay]
    if {$level eq "layout"} {
        if {$key ne "w"} { error "dmg_wl: the layout level scales W only" }
        set sch [dmg_sch $d $cell]
        file copy -force $sch $sch.orig
        puts "  [lvs_scale_dev $sch $dev $key $factor]"
        must_pass_as layout [dmg_step $d layout] $cell
        file copy -force $sch.orig $sch
        dmg_extract $d $cell
    } else {
        set model [lindex [regexp -inline -line "^$dev\\s+(?:\\S+\\s+){4}(\\S+)" [slurp [dmg_sch $d $cell]]] 1]
        if {$model eq ""} { error "no device $dev in [dmg_sch $d $cell]" }
        puts "  [lvs_scale_one $lay $key $factor $model]"
    }
    # exactly one device changed, in KEY alone
    set after [dmg_devices $lay]
    lassign [dmg_diff $before $after] gone new
    assert {[llength $gone] == 1 && [llength $new] == 1} "changed devices: was $gone, now $new"
    set i [expr {$key eq "w" ? 1 : 2}]; set j [expr {$key eq "w" ? 2 : 1}]
    lassign [lindex $gone 0] m0; lassign [lindex $new 0] m1
    assert {$m0 eq $m1 && [lindex $gone 0 $j] == [lindex $new 0 $j]} "$gone -> $new changes more than $key"
    set r [expr {double([lindex $new 0 $i]) / [lindex $gone 0 $i]}]
    puts "  extracted $key [lindex $gone 0 $i] -> [lindex $new 0 $i] (x[format %.5f $r])"
    if {$verdict eq "fail"} {
        assert {abs($r - 1) > $::tol} "the drawn change x$r is not past the tolerance"
        set out [must_fail_as lvs [dmg_step $d lvs] $cell]
        term_miss $out property
        foreach t {netlists tolerance ports netgen} { term_ok $out $t }
        # the connectivity matches: the property is what fails
        assert {[regexp -line {^\s*netgen final result: Circuits match uniquely\.} $out]} $out
    } else {
        assert {$r != 1 && abs($r - 1) <= $::tol} "the drawn change x$r is not inside the tolerance (or none)"
        must_pass_as lvs [dmg_step $d lvs] $cell
    }
}
foreach cell [dmg_cells wdev] {
    foreach {tag factor verdict} $::tol_sides {
        test damage_w_drawn_${cell}_$tag [list dmg_wl damage_w_${cell}_$tag $cell layout w $factor $verdict]
        foreach key {w l} {
            test damage_${key}_netlist_${cell}_$tag [list dmg_wl damage_${key}n_${cell}_$tag $cell netlist $key $factor $verdict]
        }
    }
}

# ------------------------------------------------------------- ports swapped
# the row's two inputs swapped on the .subckt line of the layout's netlist
# (SIDES layout) or of both (both: they agree with each other, not with the
# template): netgen matches pins by name, so the ports term alone fails
proc dmg_ports {cell sides} {
    set d [dmg_copy damage_ports_${cell}_$sides $cell]
    lassign [dmg_get $cell inputs] a b
    puts "  [lvs_swap_ports [dmg_lay $d $cell] $cell $a $b]"
    if {$sides eq "both"} { puts "  [lvs_swap_ports [dmg_sch $d $cell] $cell $a $b]" }
    set out [must_fail_as lvs [dmg_step $d lvs] $cell]
    term_miss $out ports
    foreach t {netlists tolerance netgen match property json} { term_ok $out $t }
}
foreach cell [dmg_cells inputs] {
    foreach sides {layout both} { test damage_ports_swapped_${cell}_$sides [list dmg_ports $cell $sides] }
}

# ------------------------------------------------------- Liberty delay halved
# a copy holding the build's Liberty (build/lib) as both the committed and
# the regenerated files: check-lib passes; then the row's table of the out
# pin's clock arc (timing_type from the row's edge) halved in the first
# corner's committed file: check-lib fails there, every entry of that table
# (and nothing else) off, the other corners still pass
proc dmg_delay {cell} {
    set d [scratch_tree damage_delay_$cell]
    foreach k [T corners] {
        set name [Tcorner $k lib].lib
        set src [file join [Troot] build lib $name]
        if {![file exists $src]} { error "missing input $src (run make first)" }
        file mkdir [file join $d lib] [file join $d build lib]
        file copy $src [file join $d lib $name]
        file copy $src [file join $d build lib $name]
    }
    must_pass_as check-lib [dmg_step $d writers] check-lib
    set k [lindex [T corners] 0]
    set table [dmg_get $cell delay]
    set type [expr {[cell_get $cell edge] eq "rising" ? "rising_edge" : "falling_edge"}]
    set lib [file join $d lib [Tcorner $k lib].lib]
    exec tclsh [file join [Troot] tests cases lib_damage.tcl] lib-table $lib $cell [cell_get $cell out] $type $table 0.5 2>@1
    set out [must_fail_as check-lib [dmg_step $d writers] check-lib]
    assert {[regexp -line "^\\s*$k: .* (\\d+) figures compared, (\\d+) off their limit" $out -> n m] && $m > 0} $out
    set misses [regexp -all -inline -line "^\\s*$k: MISS .*$" $out]
    assert {[llength $misses] == min($m, 20)} $out
    foreach l $misses {
        assert {[string match "*$cell*[cell_get $cell out]*$table*" $l]} "a miss outside the damaged table: $l"
    }
    # every entry of the damaged table is off, and nothing else
    set tg [lib::timing [lib::group [lib::group [lib::read_file [file join $d build lib [Tcorner $k lib].lib]] cell $cell] \
        pin [cell_get $cell out]] [cell_get $cell clock] $type]
    set n_entries [llength [concat {*}[dict get [lib::table [lib::one $tg $table]] values]]]
    assert {$m == $n_entries} "$m figures off, the table holds $n_entries"
    foreach kk [lrange [T corners] 1 end] {
        assert {[regexp -line "^\\s*$kk: .* 0 off their limit" $out]} "corner $kk: $out"
    }
    puts "  $k: $m of $n figures off, all in $cell [cell_get $cell out] $type $table"
}
foreach cell [dmg_cells delay] { test damage_delay_halved_$cell [list dmg_delay $cell] }
