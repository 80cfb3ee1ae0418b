# -----------------------------------------------------------------------------
# paths.tcl
# OpenSTA delays of sensitised paths
# -----------------------------------------------------------------------------
# The setup file named by WEAROUT_PATHS_SETUP sets liberty, verilog, top, spef,
# input_slew (ns), output_load (pF) and paths, a list of
# {name start end cases sides}: cases alternates input and level, and sides
# lists instance, side input and output of every stage.
source $::env(WEAROUT_PATHS_SETUP)

# -- Design --------------------------------------------------------------------

set_cmd_units -time ns -capacitance pF
read_liberty $liberty
read_verilog $verilog
link_design $top
read_spef $spef
report_parasitic_annotation -report_unannotated

set_input_transition $input_slew [all_inputs]
set_load -pin_load $output_load [all_outputs]

# -- Paths ---------------------------------------------------------------------
# With every side input held by case analysis, the when condition of each
# conditioned group is constant. OpenSTA then disables the groups whose
# condition is false and the default group of every cell where one condition
# is true, so each stage is timed with the side state that ngspice sees.
#
# The arcs from the held side inputs of each stage are disabled as well.
# OpenSTA 3.1 still takes the slew of a driver pin over those arcs, the max for
# max paths and the min for min paths, although their inputs are constant. It
# does the same over the when groups of the path's own arc, which cannot be
# disabled one by one, so the max and min paths are both reported.

foreach path $paths {
    lassign $path name start end cases sides
    foreach {port level} $cases {
        set_case_analysis $level [get_ports $port]
    }
    foreach {instance from to} $sides {
        set_disable_timing -from $from -to $to [get_cells $instance]
    }
    foreach edge {rise fall} {
        foreach min_max {max min} {
            set path_ends [find_timing_paths -${edge}_from [get_ports $start] -to [get_ports $end] \
                               -unconstrained -path_delay $min_max]
            puts "wearout_count $name $edge $min_max [llength $path_ends]"
            foreach path_end $path_ends {
                set pins {}
                foreach pin [[$path_end path] pins] {
                    set pins [linsert $pins 0 [get_full_name $pin]]
                }
                puts "wearout_arrival $name $edge $min_max [$path_end data_arrival_time] [$path_end end_transition]"
                puts "wearout_pins $name $edge $min_max [join $pins { }]"
            }
        }
    }
    foreach {port level} $cases {
        unset_case_analysis [get_ports $port]
    }
    foreach {instance from to} $sides {
        unset_disable_timing -from $from -to $to [get_cells $instance]
    }
}
puts wearout_sta_done
