/* hand-written for the specify writer's tests: each entry at slew index 1, load index 2 is unique */
library ("specify_case") {
    time_unit : "1ns";
    lu_table_template ("delay_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1, 1");
        index_2 ("0.001, 0.01, 0.1");
    }
    lu_table_template ("disable_3") {
        variable_1 : input_net_transition;
        index_1 ("0.01, 0.1, 1");
    }
    cell ("mw_einvp_1") {
        area : 5.0048;
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("TE") { direction : "input"; capacitance : 0.003; }
        pin ("Z") {
            direction : "output";
            function : "!A";
            three_state : "!TE";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x3") { values ("9, 9, 9", "9, 9, 0.211", "9, 9, 9"); }
                cell_fall ("delay_3x3") { values ("9, 9, 9", "9, 9, 0.122", "9, 9, 9"); }
            }
            timing () {
                related_pin : "TE";
                timing_type : "three_state_enable";
                timing_sense : "positive_unate";
                cell_rise ("delay_3x3") { values ("9, 9, 9", "9, 9, 0.233", "9, 9, 9"); }
                cell_fall ("delay_3x3") { values ("9, 9, 9", "9, 9, 0.144", "9, 9, 9"); }
            }
            timing () {
                related_pin : "TE";
                timing_type : "three_state_disable";
                timing_sense : "negative_unate";
                cell_rise ("disable_3") { values ("9, 0.055, 9"); }
                cell_fall ("disable_3") { values ("9, 0.066, 9"); }
            }
        }
    }
}
