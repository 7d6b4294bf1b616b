# xor: a KLayout XOR of a cell against every cell of the kit's reference
# library (template: pdk ref), on the layers of the template (xor layers:
# diffusion, poly, licon, li1, met1), aligned on the cell boundary (ours:
# xor boundary; the kit's: the first of xor kit_boundary a cell has) in all
# eight orientations (the specification's limit xor_orientations).
#   tclsh flow/xor.tcl CELL       writes build/CELL/xor.rpt
# A kit cell is equal to CELL on a layer when the XOR on that layer is
# empty and the layer holds shapes.  FAIL when any kit cell, in any
# orientation, is equal on a device-defining layer (xor device_layers), or
# equal on every compared layer at once.  A layer empty in both cells is
# not counted as equal: there is nothing on it to copy (it is reported).
# The closest kit cell per layer (least XOR area) is reported, whether or
# not its size matches.  A missing GDS, kit library, boundary, tool,
# result line, a crash or a time-out fails.
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc kit_gds {} {
    set f [file join [pdk_ref] [T pdk ref] gds [T pdk ref].gds]
    if {![file isfile $f]} { error "kit library GDS not found: $f" }
    return $f
}

# parse the script's result; returns a dict
proc xor_parse {file} {
    set r [dict create ours {} layers {} orients {} kitcells -1 noboundary {} \
               equal {} allequal {} closest {} done -1]
    foreach l [split [string trim [slurp $file]] \n] {
        if {[regexp {^ours (\S+) ([0-9.]+) ([0-9.]+)$} $l -> n w h]} {
            dict set r ours [list $n $w $h]
        } elseif {[regexp {^layer (\S+) (\d+/\d+) ([0-9.]+)$} $l -> n ld a]} {
            dict set r layers $n [list $ld $a]
        } elseif {[regexp {^orient (\d+) (\S+)$} $l -> code n]} {
            dict set r orients $code $n
        } elseif {[regexp {^kitcells (\d+)$} $l -> n]} {
            dict set r kitcells $n
        } elseif {[regexp {^noboundary (\S+)$} $l -> n]} {
            dict lappend r noboundary $n
        } elseif {[regexp {^equal (\S+) (\S+) (\S+)$} $l -> k o n]} {
            dict lappend r equal [list $k $o $n]
        } elseif {[regexp {^allequal (\S+) (\S+)$} $l -> k o]} {
            dict lappend r allequal [list $k $o]
        } elseif {[regexp {^closest (\S+) (\S+) (\S+) ([0-9.]+) ([01])$} $l -> n k o a s]} {
            dict set r closest $n [list $k $o $a $s]
        } elseif {[regexp {^done ([0-9.]+)$} $l -> s]} {
            dict set r done $s
        } else {
            error "unparsed line in $file: $l"
        }
    }
    return $r
}

set cell [lindex $argv 0]
gate xor {
    if {$cell eq ""} { error "usage: tclsh flow/xor.tcl CELL" }
    if {$cell ni [cells]} { error "'$cell' is not a cell of the template" }
    need_tool klayout
    need_tool timeout
    set dir [bdir $cell]
    set gds [file join $dir $cell.gds]
    set res [file join $dir xor.result]
    # no stale result or verdict survives a run that cannot finish
    file delete $res [file join $dir xor.rpt]
    if {![file isfile $gds]} { error "GDS missing: $gds" }
    set kit [kit_gds]
    set t0 [clock milliseconds]
    run_logged [file join $dir xor.log] timeout [T xor timeout] klayout -b \
        -r [file join [Troot] flow klayout xor.py] \
        -rd gds=$gds -rd cell=$cell -rd kit=$kit -rd layers=[T xor layers] \
        -rd boundary=[T xor boundary] -rd kit_boundary=[T xor kit_boundary] -rd out=$res
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {![file isfile $res]} { error "no result written: $res" }
    set r [xor_parse $res]

    # the result must be complete
    if {![llength [dict get $r ours]]} { error "result has no 'ours' line" }
    if {[dict get $r done] < 0} { error "result has no 'done' line (run cut short)" }
    set nk [dict get $r kitcells]
    if {$nk <= 0} { error "no kit cell compared" }
    set ors [lsort -unique [dict values [dict get $r orients]]]
    if {[llength $ors] < [T limit xor_orientations]} {
        error "[llength $ors] distinct orientations run, the specification's limit is [T limit xor_orientations]"
    }
    set layers [T xor layers]
    foreach {n ld} $layers {
        if {![dict exists $r layers $n] || [lindex [dict get $r layers $n] 0] ne $ld} {
            error "result lacks layer $n $ld"
        }
        if {![dict exists $r closest $n]} { error "result lacks the closest kit cell on $n" }
    }
    foreach n [T xor device_layers] {
        if {![dict exists $r layers $n]} { error "device layer $n is not among the xor layers" }
    }

    lassign [dict get $r ours] - w h
    set lines [list "$cell: ${w} x ${h} um against $nk cells of [T pdk ref] in [llength $ors] orientations ([join $ors { }]), run time $secs s"]
    if {[llength [dict get $r noboundary]]} {
        lappend lines "kit cells without a boundary ([T xor kit_boundary]), not compared: [dict get $r noboundary]"
    }
    set ok 1
    foreach {n ld} $layers {
        set area [lindex [dict get $r layers $n] 1]
        lassign [dict get $r closest $n] k o a s
        set dev [expr {$n in [T xor device_layers] ? "device layer" : "layer"}]
        set note [expr {$s ? "same size" : "different size, cannot be equal"}]
        if {$area == 0} { set note "$note; $n empty in $cell, not compared" }
        set neq 0
        foreach e [dict get $r equal] { if {[lindex $e 2] eq $n} { incr neq } }
        lappend lines "$dev $n ($ld, $area um2): closest $k $o, XOR area $a um2 ($note); equal in $neq cell-orientations"
    }
    set bad {}
    foreach e [dict get $r equal] {
        if {[lindex $e 2] in [T xor device_layers]} { lappend bad "[lindex $e 0] [lindex $e 1] on [lindex $e 2]" }
    }
    foreach e [dict get $r allequal] { lappend bad "[lindex $e 0] [lindex $e 1] on every layer" }
    if {[llength $bad]} {
        set ok 0
        lappend lines "equal to a kit cell ([llength $bad]): [join [lrange $bad 0 29] {; }][expr {[llength $bad] > 30 ? { ...} : {}}]"
    } else {
        lappend lines "no kit cell equal on a device-defining layer ([T xor device_layers]) or on every layer"
    }
    spit [file join $dir xor.rpt] "[join $lines \n]\nGATE xor: [expr {$ok ? {PASS} : {FAIL}}]\n"
    gate_end xor $ok $lines
}
