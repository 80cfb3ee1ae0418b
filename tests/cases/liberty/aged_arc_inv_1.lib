/* Hand-written test library for the aged arc bench: every value in it is made up. */
library ("wearout_test_aged_arc") {
    delay_model                   : "table_lookup";
    time_unit                     : "1ns";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_rise      : 50.0;
    input_threshold_pct_fall      : 50.0;
    output_threshold_pct_rise     : 50.0;
    output_threshold_pct_fall     : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;

    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1.0, 2.0");
        index_2 ("1.0, 2.0");
    }

    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.181284");
                    values ("0.0266, 1.4685", \
                            "0.3199, 2.1798");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.181284");
                    values ("0.0249, 1.3580", \
                            "-0.0168, 1.9700");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.181284");
                    values ("0.0137, 0.5949", \
                            "0.1500, 0.7000");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.181284");
                    values ("0.0100, 0.4000", \
                            "0.1200, 0.5000");
                }
            }
        }
    }
}
