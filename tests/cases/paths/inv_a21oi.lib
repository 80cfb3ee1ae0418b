/* Hand-written test library for the timed path check: every value in it is made up, each side state of a21oi_1 B1 a quarter slower than the one before */
library ("wearout_test_paths") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    voltage_map ("VSS", 0.0);
    voltage_map ("KAPWR", 1.8);
    voltage_map ("LOWLVPWR", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPWRIN", 1.8);
    lu_table_template ("del_1_5_5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1.0, 2.0, 3.0, 4.0, 5.0");
        index_2 ("1.0, 2.0, 3.0, 4.0, 5.0");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0");
        index_2 ("1.0, 2.0, 3.0");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5");
        index_2 ("0.0, 0.5, 1.0");
        driver_waveform_name : "ramp";
        values ("0.0, 0.0083333333, 0.016666667", \
"0.0, 0.019208818, 0.038417635", \
"0.0, 0.04427744, 0.088554881", \
"0.0, 0.10206207, 0.20412415", \
"0.0, 0.23525901, 0.47051801", \
"0.0, 0.41666667, 0.83333333", \
"0.0, 0.54228568, 1.0845714", \
"0.0, 1.25, 2.5");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        cell_footprint : "sky130_fd_sc_hd__inv";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.00235;
            rise_capacitance : 0.0024;
            fall_capacitance : 0.0023;
            max_transition : 0.5;
        }
        pin ("Y") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VPWR + VGND)";
            function : "(!A)";
            max_capacitance : 0.05;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.05");
                    values ("0.0351, 0.0507, 0.0819, 0.1339, 0.5499", \
"0.0507, 0.0663, 0.0975, 0.1495, 0.5655", \
"0.0702, 0.0858, 0.117, 0.169, 0.585", \
"0.1092, 0.1248, 0.156, 0.208, 0.624", \
"0.2262, 0.2418, 0.273, 0.325, 0.741");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.05");
                    values ("0.027, 0.039, 0.063, 0.103, 0.423", \
"0.039, 0.051, 0.075, 0.115, 0.435", \
"0.054, 0.066, 0.09, 0.13, 0.45", \
"0.084, 0.096, 0.12, 0.16, 0.48", \
"0.174, 0.186, 0.21, 0.25, 0.57");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.05");
                    values ("0.0216, 0.0432, 0.0864, 0.1584, 0.7344", \
"0.0312, 0.0528, 0.096, 0.168, 0.744", \
"0.0432, 0.0648, 0.108, 0.18, 0.756", \
"0.0672, 0.0888, 0.132, 0.204, 0.78", \
"0.1392, 0.1608, 0.204, 0.276, 0.852");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.05");
                    values ("0.018, 0.036, 0.072, 0.132, 0.612", \
"0.026, 0.044, 0.08, 0.14, 0.62", \
"0.036, 0.054, 0.09, 0.15, 0.63", \
"0.056, 0.074, 0.11, 0.17, 0.65", \
"0.116, 0.134, 0.17, 0.23, 0.71");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__a21oi_1") {
        area : 5.0048;
        cell_footprint : "sky130_fd_sc_hd__a21oi";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A1") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.00225;
            rise_capacitance : 0.0023;
            fall_capacitance : 0.0022;
            max_transition : 0.5;
        }
        pin ("A2") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.00235;
            rise_capacitance : 0.0024;
            fall_capacitance : 0.0023;
            max_transition : 0.5;
        }
        pin ("B1") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.00245;
            rise_capacitance : 0.0025;
            fall_capacitance : 0.0024;
            max_transition : 0.5;
        }
        pin ("Y") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VPWR + VGND)";
            function : "(!A1&!B1) | (!A2&!B1)";
            max_capacitance : 0.05;
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.05");
                    values ("0.0351, 0.0507, 0.0819, 0.1339, 0.5499", \
"0.0507, 0.0663, 0.0975, 0.1495, 0.5655", \
"0.0702, 0.0858, 0.117, 0.169, 0.585", \
"0.1092, 0.1248, 0.156, 0.208, 0.624", \
"0.2262, 0.2418, 0.273, 0.325, 0.741");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.05");
                    values ("0.027, 0.039, 0.063, 0.103, 0.423", \
"0.039, 0.051, 0.075, 0.115, 0.435", \
"0.054, 0.066, 0.09, 0.13, 0.45", \
"0.084, 0.096, 0.12, 0.16, 0.48", \
"0.174, 0.186, 0.21, 0.25, 0.57");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.05");
                    values ("0.0216, 0.0432, 0.0864, 0.1584, 0.7344", \
"0.0312, 0.0528, 0.096, 0.168, 0.744", \
"0.0432, 0.0648, 0.108, 0.18, 0.756", \
"0.0672, 0.0888, 0.132, 0.204, 0.78", \
"0.1392, 0.1608, 0.204, 0.276, 0.852");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.05");
                    values ("0.018, 0.036, 0.072, 0.132, 0.612", \
"0.026, 0.044, 0.08, 0.14, 0.62", \
"0.036, 0.054, 0.09, 0.15, 0.63", \
"0.056, 0.074, 0.11, 0.17, 0.65", \
"0.116, 0.134, 0.17, 0.23, 0.71");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.05");
                    values ("0.0351, 0.0507, 0.0819, 0.1339, 0.5499", \
"0.0507, 0.0663, 0.0975, 0.1495, 0.5655", \
"0.0702, 0.0858, 0.117, 0.169, 0.585", \
"0.1092, 0.1248, 0.156, 0.208, 0.624", \
"0.2262, 0.2418, 0.273, 0.325, 0.741");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.05");
                    values ("0.027, 0.039, 0.063, 0.103, 0.423", \
"0.039, 0.051, 0.075, 0.115, 0.435", \
"0.054, 0.066, 0.09, 0.13, 0.45", \
"0.084, 0.096, 0.12, 0.16, 0.48", \
"0.174, 0.186, 0.21, 0.25, 0.57");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.05");
                    values ("0.0216, 0.0432, 0.0864, 0.1584, 0.7344", \
"0.0312, 0.0528, 0.096, 0.168, 0.744", \
"0.0432, 0.0648, 0.108, 0.18, 0.756", \
"0.0672, 0.0888, 0.132, 0.204, 0.78", \
"0.1392, 0.1608, 0.204, 0.276, 0.852");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.05");
                    values ("0.018, 0.036, 0.072, 0.132, 0.612", \
"0.026, 0.044, 0.08, 0.14, 0.62", \
"0.036, 0.054, 0.09, 0.15, 0.63", \
"0.056, 0.074, 0.11, 0.17, 0.65", \
"0.116, 0.134, 0.17, 0.23, 0.71");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.05");
                    values ("0.05265, 0.07605, 0.12285, 0.20085, 0.82485", \
"0.07605, 0.09945, 0.14625, 0.22425, 0.84825", \
"0.1053, 0.1287, 0.1755, 0.2535, 0.8775", \
"0.1638, 0.1872, 0.234, 0.312, 0.936", \
"0.3393, 0.3627, 0.4095, 0.4875, 1.1115");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.05");
                    values ("0.0405, 0.0585, 0.0945, 0.1545, 0.6345", \
"0.0585, 0.0765, 0.1125, 0.1725, 0.6525", \
"0.081, 0.099, 0.135, 0.195, 0.675", \
"0.126, 0.144, 0.18, 0.24, 0.72", \
"0.261, 0.279, 0.315, 0.375, 0.855");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.05");
                    values ("0.0324, 0.0648, 0.1296, 0.2376, 1.1016", \
"0.0468, 0.0792, 0.144, 0.252, 1.116", \
"0.0648, 0.0972, 0.162, 0.27, 1.134", \
"0.1008, 0.1332, 0.198, 0.306, 1.17", \
"0.2088, 0.2412, 0.306, 0.414, 1.278");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.05");
                    values ("0.027, 0.054, 0.108, 0.198, 0.918", \
"0.039, 0.066, 0.12, 0.21, 0.93", \
"0.054, 0.081, 0.135, 0.225, 0.945", \
"0.084, 0.111, 0.165, 0.255, 0.975", \
"0.174, 0.201, 0.255, 0.345, 1.065");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A1&!A2";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.05");
                    values ("0.0351, 0.0507, 0.0819, 0.1339, 0.5499", \
"0.0507, 0.0663, 0.0975, 0.1495, 0.5655", \
"0.0702, 0.0858, 0.117, 0.169, 0.585", \
"0.1092, 0.1248, 0.156, 0.208, 0.624", \
"0.2262, 0.2418, 0.273, 0.325, 0.741");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.05");
                    values ("0.027, 0.039, 0.063, 0.103, 0.423", \
"0.039, 0.051, 0.075, 0.115, 0.435", \
"0.054, 0.066, 0.09, 0.13, 0.45", \
"0.084, 0.096, 0.12, 0.16, 0.48", \
"0.174, 0.186, 0.21, 0.25, 0.57");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.05");
                    values ("0.0216, 0.0432, 0.0864, 0.1584, 0.7344", \
"0.0312, 0.0528, 0.096, 0.168, 0.744", \
"0.0432, 0.0648, 0.108, 0.18, 0.756", \
"0.0672, 0.0888, 0.132, 0.204, 0.78", \
"0.1392, 0.1608, 0.204, 0.276, 0.852");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.05");
                    values ("0.018, 0.036, 0.072, 0.132, 0.612", \
"0.026, 0.044, 0.08, 0.14, 0.62", \
"0.036, 0.054, 0.09, 0.15, 0.63", \
"0.056, 0.074, 0.11, 0.17, 0.65", \
"0.116, 0.134, 0.17, 0.23, 0.71");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A1&A2";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.05");
                    values ("0.043875, 0.063375, 0.102375, 0.167375, 0.687375", \
"0.063375, 0.082875, 0.121875, 0.186875, 0.706875", \
"0.08775, 0.10725, 0.14625, 0.21125, 0.73125", \
"0.1365, 0.156, 0.195, 0.26, 0.78", \
"0.28275, 0.30225, 0.34125, 0.40625, 0.92625");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.05");
                    values ("0.03375, 0.04875, 0.07875, 0.12875, 0.52875", \
"0.04875, 0.06375, 0.09375, 0.14375, 0.54375", \
"0.0675, 0.0825, 0.1125, 0.1625, 0.5625", \
"0.105, 0.12, 0.15, 0.2, 0.6", \
"0.2175, 0.2325, 0.2625, 0.3125, 0.7125");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.05");
                    values ("0.027, 0.054, 0.108, 0.198, 0.918", \
"0.039, 0.066, 0.12, 0.21, 0.93", \
"0.054, 0.081, 0.135, 0.225, 0.945", \
"0.084, 0.111, 0.165, 0.255, 0.975", \
"0.174, 0.201, 0.255, 0.345, 1.065");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.05");
                    values ("0.0225, 0.045, 0.09, 0.165, 0.765", \
"0.0325, 0.055, 0.1, 0.175, 0.775", \
"0.045, 0.0675, 0.1125, 0.1875, 0.7875", \
"0.07, 0.0925, 0.1375, 0.2125, 0.8125", \
"0.145, 0.1675, 0.2125, 0.2875, 0.8875");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A1&!A2";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.05");
                    values ("0.05265, 0.07605, 0.12285, 0.20085, 0.82485", \
"0.07605, 0.09945, 0.14625, 0.22425, 0.84825", \
"0.1053, 0.1287, 0.1755, 0.2535, 0.8775", \
"0.1638, 0.1872, 0.234, 0.312, 0.936", \
"0.3393, 0.3627, 0.4095, 0.4875, 1.1115");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.05");
                    values ("0.0405, 0.0585, 0.0945, 0.1545, 0.6345", \
"0.0585, 0.0765, 0.1125, 0.1725, 0.6525", \
"0.081, 0.099, 0.135, 0.195, 0.675", \
"0.126, 0.144, 0.18, 0.24, 0.72", \
"0.261, 0.279, 0.315, 0.375, 0.855");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.05");
                    values ("0.0324, 0.0648, 0.1296, 0.2376, 1.1016", \
"0.0468, 0.0792, 0.144, 0.252, 1.116", \
"0.0648, 0.0972, 0.162, 0.27, 1.134", \
"0.1008, 0.1332, 0.198, 0.306, 1.17", \
"0.2088, 0.2412, 0.306, 0.414, 1.278");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.05");
                    values ("0.027, 0.054, 0.108, 0.198, 0.918", \
"0.039, 0.066, 0.12, 0.21, 0.93", \
"0.054, 0.081, 0.135, 0.225, 0.945", \
"0.084, 0.111, 0.165, 0.255, 0.975", \
"0.174, 0.201, 0.255, 0.345, 1.065");
                }
            }
        }
    }
}
