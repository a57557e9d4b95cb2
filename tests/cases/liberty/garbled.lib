library (garbled) {
    time_unit : "1ns";
    cell (buffer) {
        area 4.5 ;
        pin (A) {
            direction : input;
        }
    }
}
