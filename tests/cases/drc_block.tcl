# Test input (not a bug): makes a stand-in block GDS for the block mode of
# flow/drc.tcl in a copied tree.  Usage: tclsh drc_block.tcl COPY
# Reads COPY/build/tap_1/tap_1.gds and COPY/build/fill_1/fill_1.gds into
# Magic, places tap_1 | fill_1 | tap_1 in one row in a cell named after the
# template's block, and writes COPY/build/NAME/NAME.gds (NAME = T block name).
lassign $argv copy
source [file join $copy flow common.tcl]
set name [T block name]
set d [bdir $name]
set script [file join $d make_block.tcl]
spit $script {
    units microns
    snap internal
    cd $::env(JOULATCH_OUT)
    gds read $::env(JOULATCH_TAP)
    gds read $::env(JOULATCH_FILL)
    load $::env(JOULATCH_NAME)
    getcell tap_1 child 0 0 parent 0 0
    getcell fill_1 child 0 0 parent 0.96 0
    getcell tap_1 child 0 0 parent 1.44 0
    gds write $::env(JOULATCH_NAME)
    quit -noprompt
}
run_magic [file join $d make_block.log] $script out $d name $name \
    tap [file join $copy build tap_1 tap_1.gds] fill [file join $copy build fill_1 fill_1.gds]
if {![file exists [file join $d $name.gds]]} { error "no block GDS written" }
