/* Hand-written test library for the SDF check: every value in it is made up. */
library ("wearout_test_sdf_inv") {
    delay_model                   : "table_lookup";
    time_unit                     : "1ps";
    voltage_unit                  : "1V";
    current_unit                  : "1mA";
    leakage_power_unit            : "1nW";
    pulling_resistance_unit       : "1kohm";
    capacitive_load_unit (1.0, "ff");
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

    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1.0, 2.0, 3.0");
        index_2 ("1.0, 2.0, 3.0");
    }

    cell ("sky130_fd_sc_hd__inv_1") {
        area : 4.0;
        pin ("A") {
            direction        : "input";
            capacitance      : 2.5;
            rise_capacitance : 3.0;
            fall_capacitance : 2.0;
        }
        pin ("Y") {
            direction        : "output";
            function         : "(!A)";
            max_capacitance  : 20.0;
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x3") {
                    index_1 ("10.0, 50.0, 250.0");
                    index_2 ("1.0, 5.0, 20.0");
                    values ("20.0, 40.0, 110.0", \
                            "30.0, 52.0, 125.0", \
                            "70.0, 95.0, 170.0");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("10.0, 50.0, 250.0");
                    index_2 ("1.0, 5.0, 20.0");
                    values ("12.0, 24.0, 66.0", \
                            "20.0, 33.0, 78.0", \
                            "45.0, 60.0, 105.0");
                }
                rise_transition ("delay_3x3") {
                    index_1 ("10.0, 50.0, 250.0");
                    index_2 ("1.0, 5.0, 20.0");
                    values ("15.0, 45.0, 160.0", \
                            "25.0, 55.0, 170.0", \
                            "80.0, 110.0, 220.0");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("10.0, 50.0, 250.0");
                    index_2 ("1.0, 5.0, 20.0");
                    values ("10.0, 30.0, 100.0", \
                            "18.0, 38.0, 110.0", \
                            "60.0, 75.0, 150.0");
                }
            }
        }
    }
}
