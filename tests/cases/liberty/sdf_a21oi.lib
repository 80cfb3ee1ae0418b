/* Self-written test library for the SDF read-back of conditioned states: every value in it is made up. */
/* The B1 to Y states differ at every table corner; the default group, first of B1 as the project writes it, holds the slowest. */
library ("wearout_test_sdf_a21oi") {
    delay_model                   : "table_lookup";
    time_unit                     : "1ns";
    voltage_unit                  : "1V";
    current_unit                  : "1mA";
    leakage_power_unit            : "1nW";
    pulling_resistance_unit       : "1kohm";
    capacitive_load_unit (1.0, "pf");
    nom_voltage                   : 1.8;
    nom_temperature               : 25.0;
    nom_process                   : 1.0;
    input_threshold_pct_rise      : 50.0;
    input_threshold_pct_fall      : 50.0;
    output_threshold_pct_rise     : 50.0;
    output_threshold_pct_fall     : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library      : 1.0;

    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1.0, 2.0");
        index_2 ("1.0, 2.0");
    }

    cell ("sky130_fd_sc_hd__a21oi_1") {
        area : 5.0;
        pin ("A1") {
            direction   : "input";
            capacitance : 0.0023;
        }
        pin ("A2") {
            direction   : "input";
            capacitance : 0.0024;
        }
        pin ("B1") {
            direction   : "input";
            capacitance : 0.0016;
        }
        pin ("Y") {
            direction       : "output";
            function        : "(!A1&!B1) | (!A2&!B1)";
            max_capacitance : 0.05;
            timing () {
                related_pin  : "A1";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.31, 0.37", \
                            "0.35, 0.44");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.12, 0.15", \
                            "0.14, 0.21");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.1, 0.2", \
                            "0.15, 0.25");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.05, 0.1", \
                            "0.08, 0.13");
                }
            }
            timing () {
                related_pin  : "A2";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.32, 0.38", \
                            "0.36, 0.45");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.13, 0.16", \
                            "0.15, 0.22");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.1, 0.2", \
                            "0.15, 0.25");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.05, 0.1", \
                            "0.08, 0.13");
                }
            }
            timing () {
                related_pin  : "B1";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.3, 0.36", \
                            "0.34, 0.43");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.09, 0.12", \
                            "0.11, 0.18");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.1, 0.2", \
                            "0.15, 0.25");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.05, 0.1", \
                            "0.08, 0.13");
                }
            }
            timing () {
                related_pin  : "B1";
                timing_sense : "negative_unate";
                when         : "!A1&!A2";
                sdf_cond     : "A1 == 1'b0 && A2 == 1'b0";
                cell_rise ("delay_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.2, 0.26", \
                            "0.24, 0.33");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.08, 0.11", \
                            "0.1, 0.17");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.1, 0.2", \
                            "0.15, 0.25");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.05, 0.1", \
                            "0.08, 0.13");
                }
            }
            timing () {
                related_pin  : "B1";
                timing_sense : "negative_unate";
                when         : "!A1&A2";
                sdf_cond     : "A1 == 1'b0 && A2 == 1'b1";
                cell_rise ("delay_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.25, 0.31", \
                            "0.29, 0.38");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.085, 0.115", \
                            "0.105, 0.175");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.1, 0.2", \
                            "0.15, 0.25");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.05, 0.1", \
                            "0.08, 0.13");
                }
            }
            timing () {
                related_pin  : "B1";
                timing_sense : "negative_unate";
                when         : "A1&!A2";
                sdf_cond     : "A1 == 1'b1 && A2 == 1'b0";
                cell_rise ("delay_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.3, 0.36", \
                            "0.34, 0.43");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.09, 0.12", \
                            "0.11, 0.18");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.1, 0.2", \
                            "0.15, 0.25");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.05, 0.1", \
                            "0.08, 0.13");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75;
        pin ("A") {
            direction   : "input";
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction       : "output";
            function        : "(!A)";
            max_capacitance : 0.05;
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.05, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.05, 0.11", \
                            "0.09, 0.16");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.05, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.03, 0.06", \
                            "0.05, 0.08");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.05, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.06, 0.15", \
                            "0.09, 0.18");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.05, 0.3");
                    index_2 ("0.005, 0.02");
                    values ("0.03, 0.08", \
                            "0.05, 0.1");
                }
            }
        }
    }
}
