/* Hand-written test library for the LVF bench: every value in it is made up. mux2i_1 carries the delay
   tables of its A0->Y groups only. Its default group's entries are the larger of its two states', which
   cross over, and so are its sigma entries, each table kind on its own. */
library ("wearout_test_lvf_bench_largest") {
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
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1.0, 2.0, 3.0");
        index_2 ("1.0, 2.0, 3.0");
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
                cell_rise ("del_1_3_3") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00952062, 0.181284");
                    values ("0.0266, 0.072, 1.4685", \
                            "0.061, 0.108, 1.505", \
                            "0.3199, 0.389, 2.1798");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00952062, 0.181284");
                    values ("0.0249, 0.057, 1.358", \
                            "0.048, 0.081, 1.39", \
                            "-0.0168, 0.06, 1.97");
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00952062, 0.181284");
                    values ("0.0137, 0.098, 1.79", \
                            "0.04, 0.105, 1.795", \
                            "0.15, 0.21, 1.86");
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00952062, 0.181284");
                    values ("0.01, 0.065, 1.23", \
                            "0.035, 0.072, 1.235", \
                            "0.12, 0.16, 1.3");
                }
                ocv_sigma_cell_rise ("del_1_2_2") {
                    sigma_type : "early_and_late";
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.181284");
                    values ("0.0005, 0.0031", \
                            "0.0012, 0.0046");
                }
                ocv_sigma_cell_fall ("del_1_2_2") {
                    sigma_type : "early_and_late";
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.181284");
                    values ("0.0004, 0.0027", \
                            "0.0009, 0.0039");
                }
                ocv_sigma_rise_transition ("del_1_2_2") {
                    sigma_type : "early_and_late";
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.181284");
                    values ("0.0003, 0.0042", \
                            "0.0007, 0.0051");
                }
                ocv_sigma_fall_transition ("del_1_2_2") {
                    sigma_type : "early_and_late";
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.181284");
                    values ("0.0002, 0.0033", \
                            "0.0006, 0.004");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__mux2i_1") {
        area : 10.0096;
        pin ("A0") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0046;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A0&!S) | (!A1&S)";
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0686745");
                    values ("0.06, 0.43", \
                            "0.26, 0.6");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0686745");
                    values ("0.042, 0.29", \
                            "0.03, 0.36");
                }
                ocv_sigma_cell_rise ("del_1_2_2") {
                    sigma_type : "early_and_late";
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0686745");
                    values ("0.0013, 0.004", \
                            "0.0023, 0.0053");
                }
                ocv_sigma_cell_fall ("del_1_2_2") {
                    sigma_type : "early_and_late";
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0686745");
                    values ("0.0008, 0.0032", \
                            "0.0009, 0.0034");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A1&!S";
                sdf_cond : "A1 == 1'b0 && S == 1'b0";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0686745");
                    values ("0.06, 0.41", \
                            "0.25, 0.6");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0686745");
                    values ("0.04, 0.29", \
                            "0.03, 0.35");
                }
                ocv_sigma_cell_rise ("del_1_2_2") {
                    sigma_type : "early_and_late";
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0686745");
                    values ("0.001, 0.004", \
                            "0.002, 0.005");
                }
                ocv_sigma_cell_fall ("del_1_2_2") {
                    sigma_type : "early_and_late";
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0686745");
                    values ("0.0008, 0.003", \
                            "0.0009, 0.0034");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A1&!S";
                sdf_cond : "A1 == 1'b1 && S == 1'b0";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0686745");
                    values ("0.055, 0.43", \
                            "0.26, 0.59");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0686745");
                    values ("0.042, 0.28", \
                            "0.028, 0.36");
                }
                ocv_sigma_cell_rise ("del_1_2_2") {
                    sigma_type : "early_and_late";
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0686745");
                    values ("0.0013, 0.0038", \
                            "0.0023, 0.0053");
                }
                ocv_sigma_cell_fall ("del_1_2_2") {
                    sigma_type : "early_and_late";
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0686745");
                    values ("0.0005, 0.0032", \
                            "0.0007, 0.0033");
                }
            }
        }
    }
}
