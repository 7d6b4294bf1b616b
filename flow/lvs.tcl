#!/usr/bin/env tclsh
# LVS gate.  Usage: tclsh flow/lvs.tcl CELL
#
# Compares build/CELL/CELL.lvs.spice (Magic's extraction of the layout,
# circuit 1) with build/CELL/CELL.spice (the netlist exported by xschem
# from the schematic, circuit 2) with netgen and the kit's netgen setup.
# netgen exits 0 whatever it finds, so the verdict is read from its
# output.  PASS needs every term below; any file, section or line that is
# missing or cannot be read is a FAIL:
#   tolerance  the kit setup's W and L tolerance, per circuit, for every
#              MOS model of the template and of both netlists equals the
#              specification's lvs_tolerance (the setup is read, never
#              edited or raised)
#   netlists   both files hold a .subckt CELL ... .ends with ports
#   ports      the .subckt port order is equal on both sides (netgen
#              matches pins by name and does not compare the order); for a
#              cell row of the template both equal its ports
#   match      netgen's final result for the top cell is 'Circuits match
#              uniquely.' and the top cell's summary ends in 'Netlists
#              match uniquely.' (not 'with property errors' / 'port errors')
#   property   no 'Property errors were found' (nor 'with property errors',
#              'cells had property errors')
#              anywhere in netgen's output, also after the match line
#   json       netgen's JSON parses; no bad nets, bad elements, property
#              entries or unmatched pins in any circuit; the last circuit
#              is the top cell on both sides, its pin sets are equal
# A cell with no devices on either side (tap, fill) makes netgen print
# 'has no elements and/or nodes.  Not checked.', which is no verdict.
# For such a cell the gate compares, instead, a wrapper circuit
# lvs_wrap_CELL that instances the cell once with each port on a net of
# its own name, written beside copies of both netlists under build/CELL/;
# netgen then matches the wrapper, including the cell's pins.  The report
# says when this was done.
# Writes build/CELL/lvs.rpt (what was compared and found) and keeps
# netgen's output as build/CELL/lvs_netgen.{txt,json,log}.
source [file join [file dirname [file normalize [info script]]] common.tcl]

# ---- small JSON reader (objects -> dict, arrays -> list) --------------
proc json_parse {text} {
    set pos 0
    set v [json_value $text pos]
    json_ws $text pos
    if {$pos != [string length $text]} { error "JSON: trailing text at $pos" }
    return $v
}
proc json_ws {text posv} {
    upvar 1 $posv pos
    while {[string is space -strict [string index $text $pos]]} { incr pos }
}
proc json_value {text posv} {
    upvar 1 $posv pos
    json_ws $text pos
    set c [string index $text $pos]
    switch -- $c {
        "\{" {
            incr pos
            set d [dict create]
            json_ws $text pos
            if {[string index $text $pos] eq "\}"} { incr pos; return $d }
            while 1 {
                json_ws $text pos
                if {[string index $text $pos] ne "\""} { error "JSON: key expected at $pos" }
                set k [json_value $text pos]
                json_ws $text pos
                if {[string index $text $pos] ne ":"} { error "JSON: ':' expected at $pos" }
                incr pos
                dict set d $k [json_value $text pos]
                json_ws $text pos
                set c [string index $text $pos]; incr pos
                if {$c eq "\}"} { return $d }
                if {$c ne ","} { error "JSON: ',' or '\}' expected at [expr {$pos-1}]" }
            }
        }
        "\[" {
            incr pos
            set l {}
            json_ws $text pos
            if {[string index $text $pos] eq "\]"} { incr pos; return $l }
            while 1 {
                lappend l [json_value $text pos]
                json_ws $text pos
                set c [string index $text $pos]; incr pos
                if {$c eq "\]"} { return $l }
                if {$c ne ","} { error "JSON: ',' or '\]' expected at [expr {$pos-1}]" }
            }
        }
        "\"" {
            set tail [string range $text $pos end]
            if {![regexp {\A"((?:[^"\\]|\\.)*)"} $tail m s]} { error "JSON: bad string at $pos" }
            incr pos [string length $m]
            return [subst -nocommands -novariables $s]
        }
        default {
            set tail [string range $text $pos end]
            if {[regexp {\A(-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?|true|false|null)} $tail m]} {
                incr pos [string length $m]
                return $m
            }
            error "JSON: unexpected '[string range $text $pos [expr {$pos+20}]]' at $pos"
        }
    }
}

# ---- SPICE netlist: the .subckt CELL line and its body -----------------
# Returns a dict: ports, elements (list of element lines, continuation
# lines joined), models (model name per X or M element, the last word that
# is not key=value), defined (every .subckt name in the file and its includes).  Any line of the body that is not a comment, an element or a
# continuation is an error, as are a missing .subckt or a missing .ends.
# every .subckt name in PATH and in the files it pulls in with .include /
# .inc (relative to the including file); a missing included file is an error
proc subckt_names {path {depth 0}} {
    if {$depth > 10} { error "$path: .include nests deeper than 10" }
    set names {}
    foreach l [split [slurp $path] \n] {
        set t [string trim $l]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $t -> sn]} { lappend names $sn }
        if {[regexp -nocase {^\.inc(?:lude)?\s+"?([^"\s]+)"?} $t -> inc]} {
            set inc [file join [file dirname $path] $inc]
            lappend names {*}[subckt_names $inc [expr {$depth + 1}]]
        }
    }
    return $names
}

proc read_subckt {path cell} {
    set text [slurp $path]
    # join continuation lines
    set lines {}
    foreach l [split [string map {\r ""} $text] \n] {
        if {[string match +* [string trimleft $l]] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range [string trimleft $l] 1 end]"
        } else {
            lappend lines $l
        }
    }
    set state 0
    set ports {}; set elems {}; set models {}; set defined {}
    set defined [subckt_names $path]
    foreach l $lines {
        set t [string trim $l]
        if {$state == 0} {
            if {[regexp -nocase {^\.subckt\s+(\S+)(.*)$} $t -> name rest] && $name eq $cell} {
                foreach w $rest {
                    if {[string match *=* $w] || [string equal -nocase $w params:]} { break }
                    lappend ports $w
                }
                set state 1
            }
            continue
        }
        if {$t eq "" || [string match {\**} $t]} { continue }
        if {[regexp -nocase {^\.ends\M} $t]} { set state 2; break }
        if {[regexp {^[A-Za-z]\S*\s+\S} $t]} {
            lappend elems $t
            # a model name for subcircuit (X) and MOS (M) elements only;
            # R, C, V ... carry a value there, not a model
            if {[regexp {^[XxMm]} $t]} {
                set m ""
                foreach w [lrange $t 1 end] { if {![string match *=* $w]} { set m $w } }
                lappend models $m
            }
            continue
        }
        error "$path: line in .subckt $cell not understood: '$t'"
    }
    if {$state == 0} { error "$path: no '.subckt $cell'" }
    if {$state == 1} { error "$path: '.subckt $cell' has no '.ends' (truncated?)" }
    if {![llength $ports]} { error "$path: '.subckt $cell' has no ports" }
    return [dict create ports $ports elements $elems models $models defined $defined]
}

# ---- the kit setup's tolerance for one device model --------------------
# The setup groups devices as `set devices {}` / `lappend devices NAME`
# blocks followed by `property "-circuitN $dev" tolerance {w X} {l Y}`; a
# line `property "-circuitN NAME" tolerance ...` names one device itself.
# The lines are read in order and a later one replaces an earlier value,
# as netgen applies them.  Any other line that mentions a tolerance outside
# a comment is an error (not read, so never taken as none).  Returns a dict
# {w {1 X 2 X} l {1 Y 2 Y}} (per circuit); an error when the model is in no
# group or in several, or when its W or L tolerance is missing for a circuit.
proc setup_tolerance {setup model} {
    set cur {}
    set ngroups 0
    set res [dict create]
    foreach l [split [slurp $setup] \n] {
        if {[regexp {^\s*#} $l]} { continue }
        if {[regexp {^\s*set\s+devices\s+\{\}} $l]} {
            set cur [list]
            set ingroup 1
            continue
        }
        set targets {}
        if {[regexp {^\s*lappend\s+devices\s+(.+)$} $l -> names]} {
            if {![info exists ingroup]} { error "setup $setup: 'lappend devices' before any group: $l" }
            lappend cur {*}$names
            if {$model in $names} { incr ngroups }
            continue
        } elseif {[regexp {^\s*property\s+"-circuit([12])\s+\$dev"\s+tolerance\s+(.+)$} $l -> side args]} {
            if {![info exists ingroup]} { error "setup $setup: tolerance line before any group: $l" }
            set targets $cur
        } elseif {[regexp {^\s*property\s+"-circuit([12])\s+([^"$\s]+)"\s+tolerance\s+(.+)$} $l -> side name args]} {
            set targets [list $name]
        } elseif {[regexp {tolerance} $l]} {
            error "setup $setup: tolerance line not read by this gate: [string trim $l]"
        } else {
            continue
        }
        if {$model ni $targets} { continue }
        foreach pair $args {
            lassign $pair k v
            if {$k ni {w l}} { continue }
            if {![string is double -strict $v]} { error "setup: tolerance '$pair' of $model is not a number" }
            dict set res $k $side $v
        }
    }
    if {$ngroups != 1} {
        error "setup $setup: model $model found in $ngroups device groups (need 1)"
    }
    foreach k {w l} {
        foreach side {1 2} {
            if {![dict exists $res $k $side]} { error "setup: no $k tolerance for $model on circuit $side" }
        }
    }
    return $res
}

# ---- readings of netgen's output and the setup (tested on inputs
# written in tests/t_reduce.tcl) -----------------------------------------
# the text after the last 'Final result:' of netgen's output, trimmed (the
# top cell's, netgen compares it last); "" when there is none
proc final_result {txt} {
    set at [string last "Final result:" $txt]
    if {$at < 0} { return "" }
    return [string trim [string range $txt [expr {$at + 13}] end]]
}
# the last 'Subcircuit summary:' section of netgen's output whose circuits
# are TOP on both sides, up to the next summary; "" when there is none
proc top_summary {txt top} {
    set summary ""
    set i 0
    while {[set j [string first "Subcircuit summary:" $txt $i]] >= 0} {
        set k [string first "Subcircuit summary:" $txt [expr {$j + 1}]]
        set e [expr {$k < 0 ? [string length $txt] : $k}]
        set s [string range $txt $j $e-1]
        if {[regexp "Circuit 1: [string map {. \\.} $top]\\s+\\|Circuit 2: [string map {. \\.} $top]\\s" $s]} {
            set summary $s
        }
        set i [expr {$j + 1}]
    }
    return $summary
}
# model M's tolerances TOL (as setup_tolerance returns them) against the
# specification's LIM: returns {seen bad}, seen one text per W/L and
# circuit, bad those of them that differ from LIM (above or below)
proc tolerance_misses {m tol lim} {
    set txt {}; set bad {}
    foreach k {w l} {
        foreach side {1 2} {
            set v [dict get $tol $k $side]
            lappend txt "${k} (circuit $side) $v"
            if {abs($v - $lim) > 1e-12} { lappend bad "$m ${k} (circuit $side) $v" }
        }
    }
    return [list $txt $bad]
}

# ---------------------------------------------------------------------
set cell [lindex $argv 0]
set terms {}      ;# list of {name ok text}
set lines {}      ;# what was measured, printed and reported
proc term {name ok text} {
    lappend ::terms [list $name $ok $text]
    lappend ::lines "[format %-10s $name] [expr {$ok ? {ok  } : {MISS}}] $text"
}
# run BODY as term NAME; an error makes the term a miss with its message
proc try_term {name body} {
    if {[catch {uplevel 1 $body} res]} {
        term $name 0 "cannot check: [string map {\n { | }} $res]"
        return 0
    }
    return 1
}

gate lvs {
    if {$cell eq "" || [llength $argv] != 1} { error "usage: tclsh flow/lvs.tcl CELL" }
    set d [file join [Troot] build $cell]
    set lay [file join $d $cell.lvs.spice]
    set sch [file join $d $cell.spice]
    set setup [file join [pdk_tech] netgen [T pdk name]_setup.tcl]
    set rpt [file join $d lvs.rpt]
    file mkdir $d
    file delete -force $rpt
    lappend lines "cell       $cell"
    lappend lines "layout     $lay (circuit 1, Magic extraction)"
    lappend lines "schematic  $sch (circuit 2, the reference netlist: xschem export; for the block, its structural netlist)"
    lappend lines "setup      $setup"

    # -- both netlists
    set have 1
    foreach {side path} [list layout $lay schematic $sch] {
        if {[catch {read_subckt $path $cell} n]} {
            term netlists 0 "$side: $n"
            set have 0
        } else {
            set net($side) $n
            lappend lines "$side: [llength [dict get $n elements]] elements, ports [dict get $n ports]"
        }
    }
    if {$have} { term netlists 1 "both hold .subckt $cell with ports and .ends" }

    # -- tolerance of the kit's setup against the specification's
    try_term tolerance {
        set lim [T limit lvs_tolerance]
        set models {}
        foreach k [dict keys [T device]] { lappend models [dict get [T device $k] model] }
        foreach side [array names net] {
            # models of the top cell's elements that the file does not
            # define as a subcircuit are the kit's devices
            foreach m [dict get $net($side) models] {
                if {$m ni $models && $m ni [dict get $net($side) defined]} { lappend models $m }
            }
        }
        set bad {}
        set seen {}
        foreach m $models {
            lassign [tolerance_misses $m [setup_tolerance $setup $m] $lim] txt b
            lappend bad {*}$b
            lappend seen "$m [join $txt {, }]"
        }
        foreach s $seen { lappend lines "setup tolerance: $s" }
        if {[llength $bad]} {
            term tolerance 0 "kit setup differs from the specification's lvs_tolerance $lim: [join $bad {, }]"
        } else {
            term tolerance 1 "kit setup W and L tolerance = the specification's lvs_tolerance $lim for [llength $models] models"
        }
    }

    # -- .subckt port order
    try_term ports {
        if {!$have} { error "a netlist could not be read" }
        set pl [dict get $net(layout) ports]
        set ps [dict get $net(schematic) ports]
        set ok [expr {$pl eq $ps}]
        set msg "layout {$pl} schematic {$ps}"
        if {[dict exists [T cell] $cell]} {
            set pt [cell_get $cell ports]
            append msg " template {$pt}"
            if {$pl ne $pt || $ps ne $pt} { set ok 0 }
        }
        term ports $ok "port order [expr {$ok ? {equal} : {differs}}]: $msg"
    }

    # -- netgen
    set out [file join $d lvs_netgen.txt]
    set js  [file join $d lvs_netgen.json]
    set log [file join $d lvs_netgen.log]
    file delete -force $out $js $log
    set top $cell
    set wrapped 0
    set ran [try_term netgen {
        if {!$have} { error "a netlist could not be read; netgen not run" }
        set ng [need_tool netgen]
        need_tool timeout
        if {![file exists $setup]} { error "no kit netgen setup $setup" }
        set c1 $lay; set c2 $sch
        if {![llength [dict get $net(layout) elements]] && ![llength [dict get $net(schematic) elements]]} {
            # no devices on either side: match a wrapper (see the head)
            set wrapped 1
            set top lvs_wrap_$cell
            set pl [dict get $net(layout) ports]
            set ps [dict get $net(schematic) ports]
            set c1 [file join $d lvs_wrap_layout.spice]
            set c2 [file join $d lvs_wrap_schematic.spice]
            # the copies lose any '.end' card so that the wrapper is read
            set ltext [regsub -all -line -nocase {^\s*\.end\s*$} [slurp $lay] ""]
            spit $c1 "$ltext\n.subckt $top $pl\nX0 $pl $cell\n.ends\n"
            set stext [regsub -all -line -nocase {^\s*\.end\s*$} [slurp $sch] ""]
            spit $c2 "$stext\n.subckt $top $ps\nX0 $ps $cell\n.ends\n"
            lappend lines "netgen: no devices on either side; comparing wrapper $top"
        }
        set secs [expr {[T limit ci_minutes] * 60}]
        set olddir [pwd]
        cd $d
        set rc [catch {run_logged $log timeout $secs $ng -batch lvs "$c1 $top" "$c2 $top" $setup $out -json} err]
        cd $olddir
        if {$rc} { error "netgen did not finish: $err" }
        if {![file exists $out]} { error "netgen wrote no $out" }
        if {![file exists $js]} { error "netgen wrote no $js" }
        term netgen 1 "ran: netgen -batch lvs \"[file tail $c1] $top\" \"[file tail $c2] $top\" (log [file tail $log])"
    }]

    if {$ran} {
        set txt [slurp $out]
        # -- match: the top cell's summary and the final result
        try_term match {
            if {[string first "Final result:" $txt] < 0} { error "no 'Final result:' section in $out" }
            set final [final_result $txt]
            set fl [lindex [split $final \n] 0]
            lappend lines "netgen final result: [string map {\n { | }} $final]"
            set summary [top_summary $txt $top]
            if {$summary eq ""} { error "no 'Subcircuit summary' for $top in $out" }
            if {![regexp {Number of devices:\s*(\d+)[^|\n]*\|Number of devices:\s*(\d+)} $summary -> n1 n2]} {
                error "no device counts in the summary of $top"
            }
            if {![regexp {Number of nets:\s*(\d+)[^|\n]*\|Number of nets:\s*(\d+)} $summary -> m1 m2]} {
                error "no net counts in the summary of $top"
            }
            lappend lines "netgen $top: devices $n1 | $n2, nets $m1 | $m2"
            set sumok [regexp -line {^Netlists match uniquely\.\s*$} $summary]
            set finok [expr {$fl eq "Circuits match uniquely."}]
            set ok [expr {$sumok && $finok}]
            term match $ok "top $top: final '$fl', summary [expr {$sumok ? {'Netlists match uniquely.'} : {without 'Netlists match uniquely.'}}]"
        }
        # -- property errors anywhere
        try_term property {
            # netgen's output file and its console log both
            set hits [regexp -all {Property errors were found|with property errors|had property errors} "$txt\n[slurp $log]"]
            set det {}
            foreach l [split $txt \n] {
                if {[regexp {\(delta=.*cutoff=.*\)} $l]} { lappend det [string trim $l] }
            }
            foreach l $det { lappend lines "property: $l" }
            term property [expr {$hits == 0}] "[expr {$hits}] property error line(s) in netgen output"
        }
        # -- JSON
        try_term json {
            set j [json_parse [slurp $js]]
            if {![llength $j]} { error "empty JSON list" }
            set bad {}
            set tops 0
            foreach c $j {
                if {[catch {dict size $c}]} { error "JSON entry is not an object" }
                set nm [expr {[dict exists $c name] ? [dict get $c name] : "(device)"}]
                foreach k {badnets badelements} {
                    if {[dict exists $c $k] && [llength [dict get $c $k]]} {
                        lappend bad "$nm: [llength [dict get $c $k]] $k"
                    }
                }
                if {[dict exists $c properties] && [llength [dict get $c properties]]} {
                    lappend bad "$nm: [llength [dict get $c properties]] property mismatches"
                }
                if {[dict exists $c pins]} {
                    foreach p [concat {*}[dict get $c pins]] {
                        if {[string match -nocase "*no matching pin*" $p] || [string match -nocase "*no pin*" $p]} {
                            lappend bad "$nm: unmatched pin '$p'"
                        }
                    }
                }
            }
            set last [lindex $j end]
            foreach k {name pins badnets badelements} {
                if {![dict exists $last $k]} { error "JSON top entry has no '$k'" }
            }
            if {[dict get $last name] ne [list $top $top]} {
                error "JSON top entry is [dict get $last name], not $top on both sides"
            }
            lassign [dict get $last pins] p1 p2
            if {[lsort $p1] ne [lsort $p2]} { lappend bad "top pins differ: {$p1} vs {$p2}" }
            lappend lines "json: [llength $j] entries; top $top pins {$p1} | {$p2}"
            term json [expr {![llength $bad]}] [expr {[llength $bad] ? [join $bad {; }] : "no bad nets, bad elements, property entries or unmatched pins"}]
        }
    }

    # -- verdict and report
    set ok [expr {[llength $terms] > 0}]
    foreach t {netlists tolerance ports netgen match property json} {
        set i [lsearch -index 0 $terms $t]
        if {$i < 0} { set ok 0; lappend lines "[format %-10s $t] MISS not checked (an earlier step failed)" ; continue }
        if {![lindex $terms $i 1]} { set ok 0 }
    }
    foreach t $terms { if {![lindex $t 1]} { set ok 0 } }
    if {$wrapped} { lappend lines "note: no devices on either side; netgen compared wrapper $top (see flow/lvs.tcl)" }
    set r "LVS report, cell $cell\n"
    append r "run: tclsh flow/lvs.tcl $cell; netgen -batch lvs with the kit's setup (read, not edited)\n"
    foreach l $lines { append r "$l\n" }
    append r "verdict: [expr {$ok ? {PASS} : {FAIL}}]\n"
    spit $rpt $r
    lappend lines "report     $rpt"
    gate_end lvs $ok $lines
}
