/* Hand-written test library: every value in it is made up, and its syntax is broken on purpose. */
library ("wearout_test_garbled") {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 4.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.002
        pin ("Y") {
            direction : "output";
            function : "(!A)";
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : ;
