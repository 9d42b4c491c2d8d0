# SPEF read in OpenSTA: annotation and driver loads
# The caller sets libraries, verilog, top, spef and nets (a list, may be empty)
# in a prelude before this text. Every line the script prints itself starts
# with "read_spef:", and the reports it runs follow such a line.

# Read the design
foreach library $libraries {
    read_liberty $library
}
read_verilog $verilog
link_design $top

# Read the parasitics
read_spef $spef
sta::report_line "read_spef: version [sta::version]"
sta::report_line "read_spef: units"
report_units

# Report what the SPEF left out
sta::report_line "read_spef: annotation"
report_parasitic_annotation -report_unannotated

# Report the load at each net's driver
# Take it from the Cap column of a path through the driver, since that is the
# load that the delay calculation uses; report_net gives one range for all edges.
foreach name $nets {
    set net [get_nets $name]
    set drivers [sta::net_driver_pins $net]
    if {[llength $drivers] != 1} {
        sta::report_line "read_spef: error: net $name has [llength $drivers] drivers, expected one"
        exit 1
    }
    set driver [lindex $drivers 0]
    foreach min_max {max min} {
        foreach edge {rise fall} {
            sta::report_line "read_spef: checks $name [get_full_name $driver] $min_max $edge"
            report_checks -unconstrained -path_delay $min_max -${edge}_through $driver -fields {cap} -digits 8
            sta::report_line "read_spef: end of checks"
        }
    }
}
sta::report_line "read_spef: done"
