/* Test input for tests/test_datasheet.py: a cut-down Liberty with made-up figures */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.014400000;
        pin ("D") {
            capacitance : 0.0017740000;
            direction : "input";
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0374004000, 0.1966940000, 0.3655579000", \
                           "0.1, 0.2, 0.3", \
                           "0.4, 0.5, 0.6");
                }
                related_pin : "GATE";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1948711000, 0.2797018000, 0.3118470000", \
                           "0.1, 0.2, 0.3", \
                           "0.4, 0.5, 0.6");
                }
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0260762000, -0.1865905000, -0.3566751000", \
                           "0.1, 0.2, 0.3", \
                           "0.4, 0.5, 0.6");
                }
                related_pin : "GATE";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1835469000, -0.2695983000, -0.3029642000", \
                           "0.1, 0.2, 0.3", \
                           "0.4, 0.5, 0.6");
                }
                timing_type : "hold_falling";
            }
        }
        pin ("GATE") {
            capacitance : 0.0017510000;
            clock : "true";
            direction : "input";
            timing () {
                related_output_pin : "Q";
                related_pin : "GATE";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1774742000, 0.8333333000, 2.5000000000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
