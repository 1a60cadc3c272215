/* Test input for tests/test_datasheet.py: a cut-down Liberty with made-up figures */
library ("mosaic_warden__tt_025C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("mw_einvp_1") {
        area : 5.0048000000;
        pin ("A") {
            capacitance : 0.0012345000;
            direction : "input";
        }
        pin ("TE") {
            capacitance : 0.0030004000;
            direction : "input";
        }
        pin ("Z") {
            capacitance : 0.0009996000;
            direction : "output";
            function : "(!A)";
            three_state : "(!TE)";
        }
    }
}
