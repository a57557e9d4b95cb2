/* The less common forms of the syntax,
   with unquoted names and attributes in no set order. */
library (syntax_case) {
    technology (cmos) ;
    define (sim_opt, timing, string);
    capacitive_load_unit (1, ff) ;
    time_unit : 1ps ;
    comment : "a string that runs on \
over two lines";
    operating_conditions (slow) {
        temperature : 125;
        process : 1.0;
        voltage : 1.6 ;
    }
    operating_conditions (fast) { voltage : 1.95; temperature : -40; process : 1; }
    default_operating_conditions : fast;
    lu_table_template (delay_2x3) {
        index_2 ("1, 2, 3");
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        variable_1 : input_net_transition;
    }
    power_lut_template (energy_2) {
        variable_1 : input_transition_time;
        index_1 ("0.1, 0.2");
    }
    cell (inverter) {
        pin (Y) {
            timing () {
                cell_fall (delay_2x3) {
                    values ("1.5, 2.5, 3.5", \
                            "4.5, 5.5, 6.5");
                }
                related_pin : "A";
                cell_rise (scalar) { values ("7.25"); }
            }
            direction : output;
            function : "!A";
        }
        pin (A, B) {
            direction : input;
            capacitance : 2.5e-3;
            internal_power () {
                rise_power (energy_2) { values ("0.5, -0.25"); }
            }
        }
        area : 4.5;
    }
}
