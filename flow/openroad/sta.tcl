# OpenSTA: time the routed block at every corner of the template.  Run by
# flow/sta.tcl as `sta -exit flow/openroad/sta.tcl` with env JOULATCH_ROOT,
# JOULATCH_LIBS (corner=lib path, ':'-separated), JOULATCH_NETLIST,
# JOULATCH_SDC and JOULATCH_SPEF (corner=spef path, ':'-separated, may be
# empty).  Prints, for flow/sta.tcl to read:
#   JOULATCH clock NAME period P                     (ns, one per clock of the SDC)
#   JOULATCH path CORNER setup|hold ENDPOINT SLACK   (ns, one per endpoint)
#   JOULATCH worst CORNER setup|hold SLACK
#   JOULATCH sta done
source [file join $::env(JOULATCH_ROOT) tech template.tcl]
set B [T block name]

set libs {}
foreach item [split $::env(JOULATCH_LIBS) :] {
    lassign [split $item =] c path
    dict set libs $c $path
}
define_corners {*}[dict keys $libs]
dict for {c path} $libs { read_liberty -corner $c $path }
read_verilog $::env(JOULATCH_NETLIST)
link_design $B
read_sdc $::env(JOULATCH_SDC)
if {$::env(JOULATCH_SPEF) ne ""} {
    foreach item [split $::env(JOULATCH_SPEF) :] {
        lassign [split $item =] c path
        read_spef -corner $c $path
    }
}

foreach clk [all_clocks] {
    set name [get_property $clk full_name]
    puts "JOULATCH clock $name period [get_property $clk period]"
}
report_clock_properties

foreach c [dict keys $libs] {
    foreach {kind dly} {setup max hold min} {
        set ends [find_timing_paths -path_delay $dly -corner $c -group_path_count 1000 \
                      -endpoint_path_count 1 -unique_paths_to_endpoint]
        foreach pe $ends {
            set pin [get_full_name [get_property $pe endpoint]]
            puts "JOULATCH path $c $kind $pin [format %.4f [get_property $pe slack]]"
        }
        report_checks -path_delay $dly -corner $c -group_path_count 1000 -endpoint_path_count 1 \
            -fields {slew cap input_pins} -digits 3
        puts "JOULATCH worst $c $kind [format %.4f [worst_slack -$dly -corner $c]]"
    }
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "JOULATCH sta done"
