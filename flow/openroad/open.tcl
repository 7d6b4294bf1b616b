# OpenROAD: the opening that flow/openroad/pnr.tcl and check.tcl share.
# Sourced by them (env JOULATCH_ROOT and JOULATCH_TECHLEF, set by
# flow/block.tcl): reads the template and build/BLOCK/plan.tcl, and the LEF
# the block needs (the kit's tech LEF, the project's site, every planned
# cell's LEF).  Sets B (block name), bd (its build folder) and plan.
source [file join $::env(JOULATCH_ROOT) tech template.tcl]
set B [T block name]
set bd [file join [Troot] build $B]
source [file join $bd plan.tcl]

read_lef $::env(JOULATCH_TECHLEF)
read_lef [file join $bd site.lef]
foreach c [dict get $plan cells] { read_lef [file join [Troot] build $c $c.lef] }
