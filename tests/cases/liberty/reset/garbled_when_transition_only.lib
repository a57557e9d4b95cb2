library (reset_cases) {
    time_unit : "1ns";
    cell (sarail__th22n_1) {
        area : 10;
        pin (Z) {
            direction : output;
            timing () {
                related_pin : "RST";
                when : "A&B";
                cell_rise (scalar) {
                    values ("0.17");
                }
            }
            timing () {
                related_pin : "RST";
                when : "(A&B) | (A&!B) | (!A&B)";
                cell_fall (scalar) {
                    values ("0.07");
                }
            }
            timing () {
                related_pin : "RST";
                when : "(A&B) | (A&&!B)";
                fall_transition (scalar) {
                    values ("0.05");
                }
            }
            internal_power () {
                related_pin : "RST";
                when : "A&B";
                rise_power (scalar) {
                    values ("0.016");
                }
            }
            internal_power () {
                related_pin : "RST";
                when : "(A&B) | (A&!B) | (!A&B)";
                fall_power (scalar) {
                    values ("0.003");
                }
            }
        }
    }
}
