library (reset_cases) {
    time_unit : "1ns";
    cell (sarail__th22n_1) {
        area : 10;
        pin (Z) {
            direction : output;
        }
    }
}
