/* Hand-written test library: every value in it is made up, and it holds no cell. */
library ("wearout_test_no_cell") {
    time_unit            : "1ns";
    capacitive_load_unit (1.0, "pf");
}
