/* Hand-written test library for the written-Liberty reader: every value in it is made up. */
library ("wearout_test_lvf") {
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

    lu_table_template ("del_1_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1.0, 2.0");
        index_2 ("1.0, 2.0, 3.0");
    }
    lu_table_template ("del_1_3_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1.0, 2.0, 3.0");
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
                cell_rise ("del_1_2_3") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.01, 0.18");
                    values ("0.0266, 0.0512, 1.4685", \
                            "0.3199, 0.3544, 2.1798");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_2_3") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.01, 0.18");
                    values ("0.111, 0.112, 0.113", \
                            "0.121, 0.122, 0.123");
                }
                cell_fall ("del_1_2_3") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.01, 0.18");
                    values ("0.211, 0.212, 0.213", \
                            "-0.221, 0.222, 0.223");
                }
                rise_transition ("del_1_2_3") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.01, 0.18");
                    values ("0.311, 0.312, 0.313", \
                            "0.321, 0.322, 0.323");
                }
                fall_transition ("del_1_2_3") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.01, 0.18");
                    values ("0.411, 0.412, 0.413", \
                            "0.421, 0.422, 0.423");
                }
                ocv_sigma_cell_rise ("del_1_3_2") {
                    sigma_type : "early_and_late";
                    index_1 ("0.01, 0.2, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.511, 0.512", \
                            "0.521, 0.522", \
                            "0.531, 0.532");
                }
                ocv_sigma_cell_fall ("del_1_3_2") {
                    sigma_type : "early_and_late";
                    index_1 ("0.01, 0.2, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.611, 0.612", \
                            "0.621, 0.622", \
                            "0.631, 0.632");
                }
                ocv_sigma_rise_transition ("del_1_3_2") {
                    sigma_type : "early_and_late";
                    index_1 ("0.01, 0.2, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.711, 0.712", \
                            "0.721, 0.722", \
                            "0.731, 0.732");
                }
                ocv_sigma_fall_transition ("del_1_3_2") {
                    sigma_type : "early_and_late";
                    index_1 ("0.01, 0.2, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.811, 0.812", \
                            "0.821, 0.822", \
                            "0.831, 0.832");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "B";
                sdf_cond : "B == 1'b1";
                cell_rise ("del_1_2_3") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.01, 0.18");
                    values ("0.911, 0.912, 0.913", \
                            "0.921, 0.922, 0.923");
                }
                cell_fall ("del_1_2_3") {
                    values ("1.011, 1.012, 1.013", \
                            "1.021, 1.022, 1.023");
                }
                ocv_sigma_cell_rise ("del_1_3_2") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.2, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("1.111, 1.112", \
                            "1.121, 1.122", \
                            "1.131, 1.132");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_2_3") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.01, 0.18");
                    values ("1.211, 1.212, 1.213", \
                            "1.221, 1.222, 1.223");
                }
            }
        }
    }
}
