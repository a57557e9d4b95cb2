/* written by python -m sarail.characterise */
library ("sarail__ss_125C_1v60") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_voltage : 1.6;
    nom_temperature : 125;
    default_operating_conditions : "ss_125C_1v60";
    operating_conditions ("ss_125C_1v60") {
        process : 1.0;
        voltage : 1.6;
        temperature : 125;
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", 1.6);
    voltage_map ("VPB", 1.6);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1.0;
    default_max_transition : 1.5;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_inout_pin_cap : 0.0;
    default_fanout_load : 1.0;
    default_cell_leakage_power : 0.0;
    default_leakage_power_density : 0.0;
    lu_table_template ("delay_5x5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
        index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
    }
    power_lut_template ("energy_5x5") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
        index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
    }
    cell ("sarail__th22_1") {
        area : 10.0096;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        leakage_power () {
            value : 0.0284589;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0363707;
            when : "!A&B&!Z";
        }
        leakage_power () {
            value : 0.0289565;
            when : "!A&B&Z";
        }
        leakage_power () {
            value : 0.028982;
            when : "A&!B&!Z";
        }
        leakage_power () {
            value : 0.0347994;
            when : "A&!B&Z";
        }
        leakage_power () {
            value : 0.0269003;
            when : "A&B";
        }
        cell_leakage_power : 0.0307446;
        statetable ("A B", "IQ") {
            table : "L L : - : L, \
                L H : - : N, \
                H L : - : N, \
                H H : - : H";
        }
        pin ("IQ") {
            direction : "internal";
            internal_node : "IQ";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00283311;
            rise_capacitance : 0.00284319;
            fall_capacitance : 0.00282303;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00343369;
            rise_capacitance : 0.00343402;
            fall_capacitance : 0.00343335;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Z") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1556;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "B";
                sdf_cond : "B";
                cell_rise ("delay_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.25159, 0.285693, 0.45906, 0.762696, 1.54356", \
                        "0.269103, 0.303235, 0.47731, 0.780896, 1.56157", \
                        "0.354857, 0.388793, 0.562469, 0.866343, 1.64725", \
                        "0.484006, 0.518971, 0.693411, 0.997498, 1.77883", \
                        "0.712847, 0.751856, 0.932645, 1.23753, 2.01903");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0652639, 0.0966018, 0.310334, 0.731495, 1.83337", \
                        "0.0655809, 0.0969183, 0.310174, 0.731298, 1.83308", \
                        "0.0657505, 0.0968696, 0.310262, 0.731268, 1.83302", \
                        "0.0699657, 0.100384, 0.310912, 0.731282, 1.833", \
                        "0.0821349, 0.112057, 0.316863, 0.733096, 1.8332");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.00962959, 0.00990191, 0.0109464, 0.0111296, 0.0113758", \
                        "0.00943476, 0.00969922, 0.0105511, 0.0109288, 0.0111646", \
                        "0.00918251, 0.00944656, 0.0102331, 0.0106588, 0.0109273", \
                        "0.00898448, 0.0091932, 0.00990481, 0.0103762, 0.0107302", \
                        "0.00888157, 0.0090414, 0.00962649, 0.010103, 0.0105428");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!B";
                sdf_cond : "!B";
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.368637, 0.401994, 0.542383, 0.747484, 1.24822", \
                        "0.386906, 0.420335, 0.561747, 0.766859, 1.26759", \
                        "0.473445, 0.50679, 0.648079, 0.853367, 1.3543", \
                        "0.607141, 0.640386, 0.781695, 0.987208, 1.48833", \
                        "0.857313, 0.894973, 1.04688, 1.257, 1.75896");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0717471, 0.0943161, 0.222098, 0.461118, 1.10654", \
                        "0.0718843, 0.0946051, 0.222146, 0.461051, 1.10648", \
                        "0.0721341, 0.0946058, 0.22216, 0.461099, 1.10648", \
                        "0.0729857, 0.0953415, 0.222566, 0.461171, 1.10649", \
                        "0.0873491, 0.109938, 0.234927, 0.468083, 1.10778");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                fall_power ("energy_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0184072, 0.0187119, 0.0193573, 0.0197078, 0.0200293", \
                        "0.0183502, 0.0185724, 0.0193699, 0.0197287, 0.0198922", \
                        "0.0182163, 0.0184613, 0.0192255, 0.0195702, 0.0197732", \
                        "0.0181076, 0.018321, 0.0190265, 0.0194187, 0.0196632", \
                        "0.018026, 0.0181799, 0.0187777, 0.0192109, 0.0195379");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A";
                sdf_cond : "A";
                cell_rise ("delay_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.266324, 0.300415, 0.473704, 0.77684, 1.55708", \
                        "0.283979, 0.318079, 0.492176, 0.795334, 1.57536", \
                        "0.377456, 0.411336, 0.584715, 0.888349, 1.66869", \
                        "0.525569, 0.560283, 0.733958, 1.03786, 1.8189", \
                        "0.772891, 0.812135, 0.991997, 1.29767, 2.07888");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0652893, 0.0966346, 0.3104, 0.73158, 1.83343", \
                        "0.0657636, 0.0967768, 0.310274, 0.731402, 1.83324", \
                        "0.0656467, 0.0969441, 0.310263, 0.731268, 1.83303", \
                        "0.069946, 0.100225, 0.31072, 0.731253, 1.83299", \
                        "0.0868685, 0.114739, 0.317404, 0.734367, 1.83321");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0104158, 0.0106734, 0.0117367, 0.0118561, 0.0120257", \
                        "0.0103244, 0.010582, 0.0114664, 0.0118001, 0.0119527", \
                        "0.00979248, 0.0100562, 0.0108325, 0.0112541, 0.0114717", \
                        "0.00932626, 0.00953156, 0.0101984, 0.0106779, 0.0110327", \
                        "0.00912933, 0.00926612, 0.00980467, 0.0102722, 0.0107238");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A";
                sdf_cond : "!A";
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.381753, 0.415131, 0.555258, 0.759661, 1.25973", \
                        "0.395121, 0.428516, 0.569472, 0.773881, 1.27387", \
                        "0.48043, 0.513605, 0.654188, 0.858741, 1.35878", \
                        "0.631175, 0.664198, 0.804771, 1.00971, 1.51006", \
                        "0.918242, 0.955492, 1.10563, 1.31616, 1.8175");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0717637, 0.0943348, 0.22222, 0.461208, 1.10664", \
                        "0.0719755, 0.0945968, 0.222123, 0.461148, 1.10654", \
                        "0.0721515, 0.0946237, 0.222251, 0.461096, 1.10649", \
                        "0.0726355, 0.0952393, 0.222563, 0.461217, 1.1065", \
                        "0.0911344, 0.111972, 0.235561, 0.46956, 1.10802");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                fall_power ("energy_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0188502, 0.0191563, 0.0197515, 0.0200206, 0.0202907", \
                        "0.0187216, 0.0189454, 0.0197289, 0.0200146, 0.0200988", \
                        "0.0182746, 0.0185133, 0.0192431, 0.0195328, 0.0196633", \
                        "0.018035, 0.0182273, 0.018868, 0.0192339, 0.0194374", \
                        "0.0179709, 0.0180987, 0.0186342, 0.0190511, 0.0193672");
                }
            }
        }
    }
}
