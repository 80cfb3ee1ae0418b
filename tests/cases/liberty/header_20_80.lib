/* Hand-written test header: every value in it is made up. */
library ("wearout_test_header_20_80") {
    technology ("cmos");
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
    default_operating_conditions  : "typical";
    operating_conditions ("typical") {
        voltage     : 1.8;
        process     : 1.0;
        temperature : 25.0;
        tree_type   : "balanced_tree";
    }
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0.0);
    lu_table_template ("del_1_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("waveform_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }
    normalized_driver_waveform ("waveform_2_3") {
        driver_waveform_name : "ramp";
        index_1 ("0.06, 0.6");
        index_2 ("0.0, 0.5, 1.0");
        values ("0.0, 0.05, 0.1", \
                "0.0, 0.5, 1.0");
    }
}
