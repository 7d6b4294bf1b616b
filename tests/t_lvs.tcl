# Tests of the LVS gate (flow/lvs.tcl).  Run: tclsh tests/run.tcl lvs
# Every case works on a copy under build/tests/NAME (tech, flow and the
# cell's build folder copied there); the damage is done by the procs of
# tests/cases/lvs_damage.tcl or by the stand-in netgen scripts
# tests/cases/lvs_netgen_*.sh, never by a switch in the product.
#
# Inputs: the small inverter of tests/cases/lvs_inv (drawn and extracted by
# Magic here, netlist written as text), the device-free cell of
# tests/cases/lvs_empty, and the library's own build outputs
# build/pterf_1, build/tap_1, build/fill_1 (a missing one is a failure:
# build them first with the flow).  The library's cells damaged: tests/t_damage.tcl.
source [file join [Troot] tests cases lvs_damage.tcl]

set ::tol [T limit lvs_tolerance]
# just past the tolerance (1.5x) and just inside it (0.5x), both sides
set ::f_past_hi   [expr {1 + 1.5 * $::tol}]
set ::f_past_lo   [expr {1 - 1.5 * $::tol}]
set ::f_inside_hi [expr {1 + 0.5 * $::tol}]
set ::f_inside_lo [expr {1 - 0.5 * $::tol}]
# the four sides as {tag factor verdict} rows
set ::tol_sides [list past_wide $::f_past_hi fail past_narrow $::f_past_lo fail \
                     inside_wide $::f_inside_hi pass inside_narrow $::f_inside_lo pass]

# the inverter's extraction, made once per run of this file
proc inv_base {} {
    set d [file join [Troot] build tests lvs_inv_base]
    if {![info exists ::inv_base_made]} {
        file delete -force $d
        file mkdir $d
        run_magic [file join $d magic.log] [file join [Troot] tests cases lvs_inv inv.tcl] out $d
        if {![file exists [file join $d inv.lvs.spice]]} { error "Magic wrote no inv.lvs.spice" }
        file copy [file join [Troot] tests cases lvs_inv inv.spice] $d
        set ::inv_base_made 1
    }
    return $d
}

# copy of the tree for one case: tech, flow, and build/CELL with the two
# netlists of CELL taken from SRC (a folder holding CELL.lvs.spice and
# CELL.spice).  Returns the copy's root.
proc lvs_copy {name cell src} {
    set d [scratch_tree $name]
    file mkdir [file join $d build $cell]
    foreach f [list $cell.lvs.spice $cell.spice] {
        if {![file exists [file join $src $f]]} { error "missing input $src/$f (build it first)" }
        file copy [file join $src $f] [file join $d build $cell $f]
    }
    return $d
}
proc inv_copy {name} { return [lvs_copy $name inv [inv_base]] }
proc cell_copy {name cell} { return [lvs_copy $name $cell [file join [Troot] build $cell]] }
proc lay {d cell} { return [file join $d build $cell $cell.lvs.spice] }
proc sch {d cell} { return [file join $d build $cell $cell.spice] }
proc gate_of {d} { return [file join $d flow lvs.tcl] }

# the output shows term NAME as ok / as a miss
proc term_ok {out name} { assert {[regexp -line "^\\s*[format %-10s $name] ok " $out]} "(term $name ok)" }
proc term_miss {out name} { assert {[regexp -line "^\\s*[format %-10s $name] MISS " $out]} "(term $name missed)" }

# run the gate of copy D with a stand-in netgen (tests/cases/SCRIPT) first on PATH
proc with_fake_netgen {d script cell} {
    set bin [file join $d fakebin]
    file mkdir $bin
    file copy -force [file join [Troot] tests cases $script] [file join $bin netgen]
    file attributes [file join $bin netgen] -permissions 0755
    set ::env(JOULATCH_REAL_NETGEN) [need_tool netgen]
    return [with_path $bin:$::env(PATH) { must_fail [gate_of $d] $cell }]
}

# ------------------------------------------------------------------ inv
test lvs_inv_match {
    set d [inv_copy lvs_inv_match]
    set out [must_pass [gate_of $d] inv]
    foreach t {netlists tolerance ports netgen match property json} { term_ok $out $t }
    assert {[file exists [file join $d build inv lvs.rpt]]}
    assert {[regexp {verdict: PASS} [slurp [file join $d build inv lvs.rpt]]]}
}
test lvs_inv_no_args {
    set d [inv_copy lvs_inv_no_args]
    must_fail [gate_of $d]
}
test lvs_inv_missing_layout {
    set d [inv_copy lvs_inv_missing_layout]
    file delete [lay $d inv]
    term_miss [must_fail [gate_of $d] inv] netlists
}
test lvs_inv_missing_schematic {
    set d [inv_copy lvs_inv_missing_schematic]
    file delete [sch $d inv]
    term_miss [must_fail [gate_of $d] inv] netlists
}
test lvs_inv_truncated_layout {
    set d [inv_copy lvs_inv_truncated_layout]
    lvs_truncate [lay $d inv] 0.7
    term_miss [must_fail [gate_of $d] inv] netlists
}
test lvs_inv_truncated_schematic {
    set d [inv_copy lvs_inv_truncated_schematic]
    lvs_truncate [sch $d inv] 0.7
    term_miss [must_fail [gate_of $d] inv] netlists
}
test lvs_inv_empty_layout_file {
    set d [inv_copy lvs_inv_empty_layout_file]
    spit [lay $d inv] ""
    term_miss [must_fail [gate_of $d] inv] netlists
}
test lvs_inv_empty_subckt {
    set d [inv_copy lvs_inv_empty_subckt]
    lvs_empty_body [lay $d inv] inv
    term_miss [must_fail [gate_of $d] inv] match
}
test lvs_inv_garbled_line {
    set d [inv_copy lvs_inv_garbled_line]
    lvs_garble [lay $d inv] inv
    term_miss [must_fail [gate_of $d] inv] netlists
}

# the gate on copy D, a device scaled past the tolerance (VERDICT fail:
# the property term misses, the port order is kept) or inside it (pass)
proc tol_verdict {d cell verdict} {
    if {$verdict eq "fail"} {
        set out [must_fail [gate_of $d] $cell]
        term_miss $out property
        term_ok $out ports
    } else {
        must_pass [gate_of $d] $cell
    }
}
# cases lvs_CELL_w|l_TAG: W and L of one device of CELL (the first whose
# model matches PATTERN; the others pass), each side of the tolerance, in
# the copy of inv_copy (CELL inv) or cell_copy
proc wl_cases {cell pattern} {
    foreach key {w l} {
        foreach {tag factor verdict} $::tol_sides {
            test lvs_${cell}_${key}_$tag [list apply {{cell pattern key tag factor verdict} {
                set name lvs_${cell}_${key}_$tag
                set d [expr {$cell eq "inv" ? [inv_copy $name] : [cell_copy $name $cell]}]
                lvs_scale_one [lay $d $cell] $key $factor $pattern
                tol_verdict $d $cell $verdict
            }} $cell $pattern $key $tag $factor $verdict]
        }
    }
}
# W and L of one device (the other passes), each side of the tolerance
wl_cases inv *pfet*

# two ports swapped in the .subckt line: netgen matches (pins by name),
# the port-order term must fail, the others pass
proc ports_swapped_fails {d cell} {
    set out [must_fail [gate_of $d] $cell]
    term_miss $out ports
    foreach t {match property json} { term_ok $out $t }
}
test lvs_inv_ports_swapped_layout {
    set d [inv_copy lvs_inv_ports_swapped_layout]
    lvs_swap_ports [lay $d inv] inv A Y
    ports_swapped_fails $d inv
}
test lvs_inv_ports_swapped_schematic {
    set d [inv_copy lvs_inv_ports_swapped_schematic]
    lvs_swap_ports [sch $d inv] inv VPB VNB
    ports_swapped_fails $d inv
}

# the kit setup's tolerance against the specification's, each side, in a
# copy of the setup under a scratch PDK_ROOT
# a scratch PDK_ROOT D/pdk holding only the kit's netgen folder, with a copy
# of the kit's setup file when COPY is 1; returns the setup file's path there
proc setup_pdk {d copy} {
    set ng [file join $d pdk [T pdk name] libs.tech netgen]
    file mkdir $ng
    set f [file join $ng [T pdk name]_setup.tcl]
    if {$copy} { file copy [file join [pdk_tech] netgen [T pdk name]_setup.tcl] $f }
    return $f
}
# run BODY in the caller's frame with PDK_ROOT set to D/pdk, put back after
proc with_pdk {d body} {
    set old $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $d pdk]
    try { return [uplevel 1 $body] } finally { set ::env(PDK_ROOT) $old }
}
proc setup_copy_case {name value} {
    set d [inv_copy $name]
    set f [setup_pdk $d 1]
    if {$value ne ""} { lvs_setup_tolerance $f $value }
    return [with_pdk $d {
        if {$value eq ""} { must_pass [gate_of $d] inv } else { must_fail [gate_of $d] inv }
    }]
}
test lvs_setup_copy_same {
    term_ok [setup_copy_case lvs_setup_copy_same ""] tolerance
}
test lvs_setup_tolerance_raised {
    set out [setup_copy_case lvs_setup_tolerance_raised [expr {$::tol * 1.5}]]
    assert {[regexp {tolerance +MISS kit setup differs} $out]}
}
test lvs_setup_tolerance_lowered {
    set out [setup_copy_case lvs_setup_tolerance_lowered [expr {$::tol * 0.5}]]
    assert {[regexp {tolerance +MISS kit setup differs} $out]}
}
# a setup copy with one line appended (tests/cases/lvs_damage.tcl's
# lvs_setup_append), so that only one model's tolerance changes, or a
# tolerance line in a form the gate does not read
proc setup_append_case {name line} {
    set d [inv_copy $name]
    set f [setup_pdk $d 1]
    lvs_setup_append $f $line
    return [with_pdk $d { must_fail [gate_of $d] inv }]
}
test lvs_setup_one_model_raised {
    set m [dict get [T device nfet_lvt] model]
    set v [expr {$::tol * 1.5}]
    set out [setup_append_case lvs_setup_one_model_raised "property \"-circuit1 $m\" tolerance {w $v} {l $v}"]
    # only this model, only on circuit 1, differs
    assert {[regexp "tolerance +MISS kit setup differs\[^\n\]*: $m w \\(circuit 1\\) $v, $m l \\(circuit 1\\) $v\n" $out]}
}
test lvs_setup_one_model_lowered {
    set m [dict get [T device pfet_lvt] model]
    set v [expr {$::tol * 0.5}]
    set out [setup_append_case lvs_setup_one_model_lowered "property \"-circuit2 $m\" tolerance {w $v}"]
    assert {[regexp "tolerance +MISS kit setup differs\[^\n\]*: $m w \\(circuit 2\\) $v\n" $out]}
}
test lvs_setup_unread_line {
    set out [setup_append_case lvs_setup_unread_line {foreach d $cells1 { property "-circuit1 $d" tolerance {w 0.5} }}]
    term_miss $out tolerance
}
test lvs_setup_missing {
    set d [inv_copy lvs_setup_missing]
    setup_pdk $d 0
    with_pdk $d { term_miss [must_fail [gate_of $d] inv] tolerance }
}

# netgen missing, killed, silent, cut short, broken JSON
test lvs_netgen_missing {
    set d [inv_copy lvs_netgen_missing]
    set bin [bare_bin [file join $d bin] {tclsh timeout}]
    set out [with_path $bin { must_fail [gate_of $d] inv }]
    term_miss $out netgen
}
test lvs_netgen_killed {
    term_miss [with_fake_netgen [inv_copy lvs_netgen_killed] lvs_netgen_killed.sh inv] netgen
}
test lvs_netgen_silent {
    term_miss [with_fake_netgen [inv_copy lvs_netgen_silent] lvs_netgen_silent.sh inv] netgen
}
test lvs_netgen_cut {
    term_miss [with_fake_netgen [inv_copy lvs_netgen_cut] lvs_netgen_cut.sh inv] match
}
test lvs_netgen_badjson {
    term_miss [with_fake_netgen [inv_copy lvs_netgen_badjson] lvs_netgen_badjson.sh inv] json
}

# ------------------------------------------------- a cell with no devices
proc empty_copy {name} { return [lvs_copy $name cellx [file join [Troot] tests cases lvs_empty]] }
test lvs_nodev_match {
    set out [must_pass [gate_of [empty_copy lvs_nodev_match]] cellx]
    assert {[regexp {wrapper lvs_wrap_cellx} $out]}
}
test lvs_nodev_port_missing {
    set d [empty_copy lvs_nodev_port_missing]
    spit [lay $d cellx] [string map {" VNB\n" "\n"} [slurp [lay $d cellx]]]
    set out [must_fail [gate_of $d] cellx]
    term_miss $out match
    term_miss $out json
}
test lvs_nodev_ports_swapped {
    set d [empty_copy lvs_nodev_ports_swapped]
    lvs_swap_ports [lay $d cellx] cellx VPB VNB
    set out [must_fail [gate_of $d] cellx]
    term_miss $out ports
}
test lvs_nodev_device_one_side {
    # a device on the layout side only: no wrapper, netgen must mismatch
    set d [empty_copy lvs_nodev_device_one_side]
    spit [lay $d cellx] [string map {".ends" "X0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.ends"} [slurp [lay $d cellx]]]
    term_miss [must_fail [gate_of $d] cellx] match
}

# ------------------------------------------------------- library cells
test lvs_pterf_1_match {
    set out [must_pass [gate_of [cell_copy lvs_pterf_1_match pterf_1]] pterf_1]
    foreach t {netlists tolerance ports netgen match property json} { term_ok $out $t }
}
foreach c {tap_1 fill_1} {
    test lvs_${c}_match [list apply {{c} {
        must_pass [gate_of [cell_copy lvs_${c}_match $c]] $c
    }} $c]
}
# The library's cells damaged (W or L past and inside the tolerance, ports
# swapped on the .subckt line, and the layout damages: a contact removed,
# inputs swapped, an inner node cut, W drawn past the tolerance) are the
# cases of tests/t_damage.tcl, run on every cell whose template row names
# the data each needs.

# ------------------------------------------------ a two-level netlist
# the inverter's netlists with a top cell 'chain' of two instances
# (tests/cases/lvs_hier), as the block's netlists are built
proc hier_copy {name} {
    set base [inv_base]
    set d [scratch_tree $name]
    file mkdir [file join $d build chain]
    spit [lay $d chain] "[slurp [file join $base inv.lvs.spice]]\n[slurp [file join [Troot] tests cases lvs_hier top_layout.spice]]"
    set s [regsub -all -line {^\.end\s*$} [slurp [file join $base inv.spice]] ""]
    spit [sch $d chain] "$s\n[slurp [file join [Troot] tests cases lvs_hier top_schematic.spice]]"
    return $d
}
test lvs_hier_match {
    set out [must_pass [gate_of [hier_copy lvs_hier_match]] chain]
    foreach t {netlists tolerance ports netgen match property json} { term_ok $out $t }
}
test lvs_hier_sub_w_past {
    set d [hier_copy lvs_hier_sub_w_past]
    lvs_scale_one [lay $d chain] w $::f_past_hi *pfet*
    term_miss [must_fail [gate_of $d] chain] property
}
test lvs_hier_sub_w_inside {
    set d [hier_copy lvs_hier_sub_w_inside]
    lvs_scale_one [lay $d chain] w $::f_inside_lo *pfet*
    must_pass [gate_of $d] chain
}
test lvs_hier_top_miswired {
    # the second instance's input and output exchanged in the layout's top
    set d [hier_copy lvs_hier_top_miswired]
    lvs_edit [lay $d chain] "X1 m Y VPWR" "X1 Y m VPWR"
    term_miss [must_fail [gate_of $d] chain] match
}
test lvs_hier_top_ports_swapped {
    set d [hier_copy lvs_hier_top_ports_swapped]
    lvs_swap_ports [lay $d chain] chain A Y
    set out [must_fail [gate_of $d] chain]
    term_miss $out ports
    term_ok $out match
}
# the reference netlist pulls the cell in with .include (as the block's does)
proc hier_include_copy {name} {
    set d [hier_copy $name]
    set s [regsub -all -line {^\.end\s*$} [slurp [file join [inv_base] inv.spice]] ""]
    spit [file join $d build chain inv_cells.spice] $s
    spit [sch $d chain] ".include inv_cells.spice\n[slurp [file join [Troot] tests cases lvs_hier top_schematic.spice]]"
    return $d
}
test lvs_hier_include_match {
    set out [must_pass [gate_of [hier_include_copy lvs_hier_include_match]] chain]
    term_ok $out tolerance
}
test lvs_hier_include_missing {
    set d [hier_include_copy lvs_hier_include_missing]
    file delete [file join $d build chain inv_cells.spice]
    must_fail [gate_of $d] chain
}
