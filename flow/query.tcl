# Answers the Makefile's questions from the template, and copies views.
#   tclsh flow/query.tcl corners | block | cells ?KIND? | dc | dc-place CELL | views
#   dc: the cells whose row has a dc entry (the DC test of flow/sim.tcl);
#   dc-place CELL: the cells placed in CELL's DC test (each once)
source [file join [file dirname [file normalize [info script]]] common.tcl]

switch -- [lindex $argv 0] {
    corners { puts [T corners] }
    block   { puts [T block name] }
    tap     { puts [T tap cell] }
    cells {
        set kind [lindex $argv 1]
        set out {}
        foreach c [cells] {
            if {$kind eq "" || [cell_get $c kind] eq $kind} { lappend out $c }
        }
        puts $out
    }
    dc {
        set out {}
        foreach c [cells] { if {[dict exists [T cell $c] dc]} { lappend out $c } }
        puts $out
    }
    dc-place {
        set c [lindex $argv 1]
        if {![dict exists [T cell $c] dc]} { error "cell '$c' has no dc entry" }
        puts [lsort -unique [dict get [T cell $c] dc place]]
    }
    views {
        # the tracked views are copies of the build's; the gates compare them
        foreach c [cells] {
            foreach f [list $c.mag $c.lef $c.cdl $c.v datasheet.md] {
                set src [file join [Troot] build $c $f]
                if {![file exists $src]} { error "views: $src is missing (run make first)" }
                set dst [file join [Troot] cells $c $f]
                # a .mag that differs only in Magic's save time is left as it is
                if {[file extension $f] eq ".mag" && [file exists $dst]
                    && [mag_body $src] eq [mag_body $dst]} continue
                file copy -force $src $dst
            }
        }
        foreach k [T corners] {
            set name [Tcorner $k lib].lib
            file copy -force [file join [Troot] build lib $name] [file join [Troot] lib $name]
        }
        puts "views copied"
    }
    default { error "usage: query.tcl corners|block|tap|cells ?KIND?|dc|dc-place CELL|views" }
}
