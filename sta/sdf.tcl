# -----------------------------------------------------------------------------
# sdf.tcl
# OpenSTA sessions that write and read back SDF
# -----------------------------------------------------------------------------

# -- Write session -------------------------------------------------------------

proc wearout_sdf_write {liberty design top spef slew load sdf cell from to instance} {
    read_liberty $liberty
    read_verilog $design
    link_design $top

    # The first Liberty read sets the command units, so they are set here
    # to keep the slew and load arguments in ns and pF for every library.
    set_cmd_units -time ns -capacitance pF
    set_input_transition $slew [all_inputs]
    set_load $load [all_outputs]
    if {$spef ne ""} {
        read_spef $spef
    }

    write_sdf -digits 6 -no_timestamp $sdf

    # chosen instance
    if {$instance eq ""} {
        set names {}
        foreach found [get_cells -hierarchical -filter "ref_name == $cell" *] {
            lappend names [get_full_name $found]
        }
        if {[llength $names] == 0} {
            error "no instance of $cell in $top"
        }
        set instance [lindex [lsort $names] 0]
    }
    puts "wearout instance: $instance"

    # Reports are in the units of the Liberty, whatever the command units.
    foreach side {min max} {
        puts "wearout dcalc: $side"
        report_dcalc -from [get_pins $instance/$from] -to [get_pins $instance/$to] -$side -digits 9
    }
    puts "wearout sdf: end"
}

# -- Read-back session ---------------------------------------------------------

# Each pair is {instance from to}; report_edges prints the annotated delay of
# every timing arc set of that pin pair, with the when of a conditioned set,
# in the command units, set here to ns.
proc wearout_sdf_read {liberty design top sdf pairs} {
    read_liberty $liberty
    read_verilog $design
    link_design $top
    set_cmd_units -time ns -capacitance pF
    read_sdf $sdf
    puts "wearout annotation:"
    report_annotated_delay
    foreach pair $pairs {
        lassign $pair instance from to
        puts "wearout edges: $instance $from $to"
        report_edges -from [get_pins $instance/$from] -to [get_pins $instance/$to] -digits 9
    }
    puts "wearout sdf: end"
}
