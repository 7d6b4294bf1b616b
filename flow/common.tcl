# Common procs for the flow and the gates.  Sourced by every flow/*.tcl run
# in tclsh.  Reads the template; writes nothing by itself.
source [file join [file dirname [file normalize [info script]]] .. tech template.tcl]

proc pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/[T pdk name]]} {
        error "PDK_ROOT is not set or has no [T pdk name]"
    }
    return $::env(PDK_ROOT)
}
proc pdk_tech {} { return [file join [pdk_root] [T pdk name] libs.tech] }
proc pdk_ref  {} { return [file join [pdk_root] [T pdk name] libs.ref] }

proc cells {} { return [lsort [dict keys [T cell]]] }
proc cell_get {cell key} { return [dict get [T cell $cell] $key] }

# build folder of a cell (or of anything: build/NAME); made on demand
proc bdir {name} {
    set d [file join [Troot] build $name]
    file mkdir $d
    return $d
}

# the path a tool must be found on; a missing tool is an error, never a skip
proc need_tool {name} {
    set p [auto_execok $name]
    if {$p eq ""} { error "tool '$name' not found on PATH" }
    return [lindex $p 0]
}

# run a command with its output in a log; error (with the log's tail) on a
# non-zero exit or a kill.  Returns the log text.
proc run_logged {log args} {
    set rc [catch {exec {*}$args >& $log} msg opts]
    set txt ""
    if {[file exists $log]} { set f [open $log]; set txt [read $f]; close $f }
    if {$rc} {
        set tail [join [lrange [split $txt \n] end-25 end] \n]
        error "command failed: [lindex $args 0] ($log)\n$tail\n$msg"
    }
    return $txt
}

proc slurp {path} {
    if {![file exists $path]} { error "missing file: $path" }
    set f [open $path]; set t [read $f]; close $f; return $t
}
proc spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]; puts -nonewline $f $text; close $f
}
# a dict file, one key per line (the form of the char and energy dicts)
proc spit_dict {path d} {
    set txt ""
    dict for {k v} $d { append txt [list $k $v] \n }
    spit $path $txt
}

# Magic in batch on a script; the caller passes values as env JOULATCH_*
proc run_magic {log script args} {
    need_tool magic
    set rc [file join [pdk_tech] magic [T pdk name].magicrc]
    foreach {k v} $args { set ::env(JOULATCH_[string toupper $k]) $v }
    set ::env(JOULATCH_ROOT) [Troot]
    return [run_logged $log magic -dnull -noconsole -rcfile $rc $script]
}

# A gate prints what it measured and its verdict, and exits 1 on a miss.
# Usage: gate_end NAME OK ?lines?
proc gate_end {name ok {lines {}}} {
    foreach l $lines { puts "  $l" }
    puts "GATE $name: [expr {$ok ? {PASS} : {FAIL}}]"
    exit [expr {$ok ? 0 : 1}]
}

# run BODY; any error is a gate failure with its message (a check that
# cannot run fails)
proc gate {name body} {
    if {[catch {uplevel 1 $body} res opts]} {
        if {[string match "exit*" $res]} { return }
        puts "  error: $res"
        puts "GATE $name: FAIL"
        exit 1
    }
}

# Outputs of the producer steps (netlist, layout, extract, char and its
# -resim mode): written into a stage folder and moved into build/CELL only
# when the step passes, the file that the Makefile's rule names moved last.
# A run that fails, errors or is killed moves nothing, so it leaves no new
# output where a make rule or a later step reads; the previous run's
# outputs, if any, stay as they were, older than the input that changed
# since, so make runs the step again.
# stage_dir CELL NAME: the folder build/CELL/stage_NAME, emptied.  A failed
# run's files stay there to be read; no rule or step reads that folder.
proc stage_dir {cell name} {
    set d [file join [bdir $cell] stage_$name]
    file delete -force $d
    file mkdir $d
    return $d
}
# stage_commit DIR FILES: move the files FILES (in that order) from the
# stage folder DIR into the folder above it, over what is there (a rename:
# a reader sees the old file or the new one, never a part), then remove
# DIR.  A file missing from DIR is an error before anything moves.
# Returns the moved paths.
proc stage_commit {dir files} {
    foreach f $files {
        if {![file isfile [file join $dir $f]]} { error "stage folder $dir holds no $f" }
    }
    set moved {}
    foreach f $files {
        set to [file join [file dirname $dir] $f]
        file rename -force [file join $dir $f] $to
        lappend moved $to
    }
    file delete -force $dir
    return $moved
}

# area of the union of rectangles {x1 y1 x2 y2} clipped to a window (on the
# grid of the rectangles' edges); read by the layout gate and the pin tests
proc rects_cover {rects wx1 wy1 wx2 wy2} {
    set xs [list $wx1 $wx2]; set ys [list $wy1 $wy2]
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        foreach x [list $x1 $x2] { if {$x > $wx1 && $x < $wx2} { lappend xs $x } }
        foreach y [list $y1 $y2] { if {$y > $wy1 && $y < $wy2} { lappend ys $y } }
    }
    set xs [lsort -real -unique $xs]; set ys [lsort -real -unique $ys]
    set area 0.0
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set xa [lindex $xs $i]; set xb [lindex $xs $i+1]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set ya [lindex $ys $j]; set yb [lindex $ys $j+1]
            set cx [expr {($xa + $xb) / 2.0}]; set cy [expr {($ya + $yb) / 2.0}]
            foreach r $rects {
                lassign $r x1 y1 x2 y2
                if {$cx > $x1 && $cx < $x2 && $cy > $y1 && $cy < $y2} {
                    set area [expr {$area + ($xb - $xa) * ($yb - $ya)}]
                    break
                }
            }
        }
    }
    return $area
}

# a .mag's lines but Magic's timestamp line (Magic writes the save time there)
proc mag_body {path} {
    return [lsearch -all -inline -not -regexp [split [slurp $path] \n] {^timestamp }]
}
