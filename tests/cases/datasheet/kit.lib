/* Test input for tests/test_datasheet.py: a cut-down Liberty with made-up figures */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    capacitive_load_unit(1.0000000000, "pf");
    cell ("sky130_fd_sc_hd__einvp_1") {
        area : 6.2560000000;
        pin ("A") {
            capacitance : 0.0024030000;
            direction : "input";
        }
        pin ("TE") {
            capacitance : 0.0025230000;
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : "(!A)";
        }
    }
}
