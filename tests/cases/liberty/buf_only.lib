/* Hand-written test library: every value in it is made up. */
library ("wearout_test_buf_only") {
    delay_model                : "table_lookup";
    time_unit                  : "1ns";
    voltage_unit               : "1V";
    current_unit               : "1mA";
    leakage_power_unit         : "1nW";
    pulling_resistance_unit    : "1kohm";
    capacitive_load_unit (1.0, "pf");
    nom_voltage                : 1.8;
    nom_temperature            : 25.0;
    nom_process                : 1.0;
    default_max_transition     : 1.5;
    input_threshold_pct_rise   : 50.0;
    input_threshold_pct_fall   : 50.0;
    output_threshold_pct_rise  : 50.0;
    output_threshold_pct_fall  : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;

    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 1.0");
        index_2 ("0.001, 0.1");
    }

    cell ("sky130_fd_sc_hd__buf_1") {
        area : 4.0;
        pin ("A") {
            direction   : "input";
            capacitance : 0.002;
        }
        pin ("X") {
            direction        : "output";
            function         : "(A)";
            max_capacitance  : 0.1;
            timing () {
                related_pin  : "A";
                timing_sense : "positive_unate";
                cell_rise ("delay_2x2") {
                    values ("0.1, 0.5", "0.2, 0.6");
                }
                cell_fall ("delay_2x2") {
                    values ("0.1, 0.4", "0.2, 0.5");
                }
                rise_transition ("delay_2x2") {
                    values ("0.04, 0.6", "0.1, 0.7");
                }
                fall_transition ("delay_2x2") {
                    values ("0.03, 0.4", "0.1, 0.5");
                }
            }
        }
    }
}
