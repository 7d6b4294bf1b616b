# OpenROAD: place and route the block.  Run by flow/block.tcl (stage pnr)
# as `openroad -exit flow/openroad/pnr.tcl` with env JOULATCH_ROOT and
# JOULATCH_TECHLEF; reads build/BLOCK/plan.tcl, site.lef, BLOCK.v and the
# cells' LEF; writes BLOCK.def, BLOCK.routed.v, drt.rpt,
# BLOCK_CORNER.spef and BLOCK.odb in build/BLOCK.
source [file join $::env(JOULATCH_ROOT) flow openroad open.tcl]
read_verilog [file join $bd $B.v]
link_design $B

set db [ord::get_db]
set blk [[$db getChip] getBlock]
set dbu [$blk getDbUnitsPerMicron]
proc um2dbu {v} { return [expr {round($v*$::dbu)}] }

# --- floorplan on the project's site; tracks from the template -------------
initialize_floorplan -site [T site name] -die_area [dict get $plan die] -core_area [dict get $plan core]
foreach layer [T tracks layers] {
    make_tracks $layer -x_pitch [T tracks x pitch] -x_offset [T tracks x offset] \
        -y_pitch [T tracks y pitch] -y_offset [T tracks y offset]
}
set rows [lsort -command {apply {{a b} {expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} [$blk getRows]]
if {[llength $rows] != [dict get $plan rows]} {
    error "floorplan made [llength $rows] rows, the plan has [dict get $plan rows]"
}
foreach r $rows {
    if {[$r getSiteCount] != [dict get $plan row_sites]} {
        error "row [$r getName] has [$r getSiteCount] sites, the plan [dict get $plan row_sites]"
    }
}

# --- taps: fixed at the plan's sites (both row ends and the tap pitch) ------
set sw [um2dbu [T site width]]
foreach t [dict get $plan taps] {
    lassign $t name r site
    set inst [$blk findInst $name]
    if {$inst eq "NULL"} { error "tap $name is not in the netlist" }
    set row [lindex $rows $r]
    lassign [$row getOrigin] rx ry
    $inst setOrient [$row getOrient]
    $inst setLocation [expr {$rx + $site*$sw}] $ry
    $inst setPlacementStatus FIRM
}

# --- power: rails of the cells, met2 stripes over the tap columns ----------
set top [T rail top]; set bot [T rail bottom]
add_global_connection -net $top -pin_pattern "^(VPWR|VPB)\$" -power
add_global_connection -net $bot -pin_pattern "^(VGND|VNB)\$" -ground
global_connect
set_voltage_domain -name CORE -power $top -ground $bot
define_pdn_grid -name grid -voltage_domains CORE
add_pdn_stripe -grid grid -layer [T rail layer] -width [T rail width] -followpins
set st [T block pdn_stripe]
set tapw [expr {[dict get $plan tap_sites]*[T site width]}]
set pair [expr {2*[dict get $st width] + [dict get $st spacing]}]
# the pair's first stripe centred on the routing track nearest to centring
# the pair on the tap column
set xp [T tracks x pitch]
set c0 [expr {$tapw/2 - $pair/2 + [dict get $st width]/2}]
set off [expr {[T tracks x offset] + round(($c0 - [T tracks x offset])/$xp)*$xp}]
add_pdn_stripe -grid grid -layer [dict get $st layer] -width [dict get $st width] \
    -spacing [dict get $st spacing] -pitch [T tap pitch] -offset $off -extend_to_boundary
add_pdn_connect -grid grid -layers [list [T rail layer] [dict get $st layer]]
pdngen

# --- pins, placement -----------------------------------------------------
lassign [T block pin_layers] hl vl
# on the left and right edges only: the met2 stripes reach the top and bottom
place_pins -hor_layers $hl -ver_layers $vl -exclude top:* -exclude bottom:*
# The netlist's fill instances are taken out while the flops are placed and
# put back, under their own names, into the sites left free.
set fill_master [$db findMaster [dict get $plan fill]]
set fill_names {}
foreach inst [$blk getInsts] {
    if {[[$inst getMaster] getName] eq [dict get $plan fill]} {
        lappend fill_names [$inst getName]
        odb::dbInst_destroy $inst
    }
}
global_placement -density [T block place_density]
detailed_placement
# free sites of each row, filled left to right with the netlist's fill cells
set taken {}
foreach inst [$blk getInsts] {
    set bb [$inst getBBox]
    lappend taken [list [$bb yMin] [$bb xMin] [$bb xMax]]
}
set k 0
foreach row $rows {
    lassign [$row getOrigin] rx ry
    for {set s 0} {$s < [$row getSiteCount]} {incr s} {
        set x [expr {$rx + $s*$sw}]
        set free 1
        foreach t $taken {
            lassign $t ty tx0 tx1
            if {$ty == $ry && $x >= $tx0 && $x < $tx1} { set free 0; break }
        }
        if {!$free} continue
        if {$k >= [llength $fill_names]} { error "more free sites than the netlist's [llength $fill_names] fill cells" }
        set inst [odb::dbInst_create $blk $fill_master [lindex $fill_names $k]]
        $inst setOrient [$row getOrient]
        $inst setLocation $x $ry
        $inst setPlacementStatus PLACED
        incr k
    }
}
if {$k != [llength $fill_names]} { error "$k free sites for the netlist's [llength $fill_names] fill cells" }
global_connect
check_placement -verbose

# --- routing ---------------------------------------------------------------
lassign [T block route_layers] lo hi
set_routing_layers -signal $lo-$hi
global_route
detailed_route -output_drc [file join $bd drt.rpt] \
    -droute_end_iter 64 -verbose 1

write_def [file join $bd $B.def]
write_verilog [file join $bd $B.routed.v]
write_db [file join $bd $B.odb]

# --- parasitics: OpenRCX, one SPEF per corner with its paired RC corner ----
foreach c [T corners] {
    set rc [dict get [T corner $c] rc]
    set rules [file join $::env(JOULATCH_PDK_TECH) openlane rules.openrcx.[T pdk name].$rc.calibre]
    if {![file exists $rules]} { error "no OpenRCX rules $rules" }
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $rules
    write_spef [file join $bd ${B}_$c.spef]
}
puts "JOULATCH pnr done"
