library ("garbled") {
    time_unit : "1ns";
    cell ("mw_einvp_1") {
        area : 5.0048
        pin ("A") {
