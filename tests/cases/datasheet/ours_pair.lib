/* Test input for tests/test_datasheet.py: a cut-down Liberty with made-up figures for two latches */
library ("mosaic_warden__tt_025C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("mw_hydralatch_1") {
        area : 68.5216;
        latch ("IQ", "IQ_N") {
            enable : "GATE";
            data_in : "D";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0031;
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.0125, 0.05, 0.1", \
                           "0.1, 0.2, 0.3", \
                           "0.4, 0.5, 0.6");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.4421, 0.5, 0.6", \
                           "0.1, 0.2, 0.3", \
                           "0.4, 0.5, 0.6");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.0521, 0.02, 0.01", \
                           "0.1, 0.2, 0.3", \
                           "0.4, 0.5, 0.6");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.1703, -0.1, -0.05", \
                           "0.1, 0.2, 0.3", \
                           "0.4, 0.5, 0.6");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.0121;
            timing () {
                related_pin : "GATE";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.5234, 0.9, 2.502");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("mw_dicelatch_1") {
        area : 23.7728;
        latch ("IQ", "IQ_N") {
            enable : "GATE";
            data_in : "D";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0079125;
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.0203125, 0.084375, 0.0140625", \
                           "0.1, 0.2, 0.3", \
                           "0.4, 0.5, 0.6");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.06, 0.084375, 0.19375", \
                           "0.1, 0.2, 0.3", \
                           "0.4, 0.5, 0.6");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0, -0.0375, 0.0109375", \
                           "0.1, 0.2, 0.3", \
                           "0.4, 0.5, 0.6");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.04, -0.065625, -0.192188", \
                           "0.1, 0.2, 0.3", \
                           "0.4, 0.5, 0.6");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.00218326;
            timing () {
                related_pin : "GATE";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.0796875, 0.835333, 2.502");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
