/* written by python -m sarail.characterise */
library ("sarail__ff_n40C_1v95") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_voltage : 1.95;
    nom_temperature : -40;
    default_operating_conditions : "ff_n40C_1v95";
    operating_conditions ("ff_n40C_1v95") {
        process : 1.0;
        voltage : 1.95;
        temperature : -40;
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", 1.95);
    voltage_map ("VPB", 1.95);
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
            value : 0.0145653;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0146276;
            when : "!A&B&!Z";
        }
        leakage_power () {
            value : 0.0146307;
            when : "!A&B&Z";
        }
        leakage_power () {
            value : 0.0146307;
            when : "A&!B&!Z";
        }
        leakage_power () {
            value : 0.0075908;
            when : "A&!B&Z";
        }
        leakage_power () {
            value : 0.0146306;
            when : "A&B";
        }
        cell_leakage_power : 0.013446;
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
            capacitance : 0.0030391;
            rise_capacitance : 0.00305978;
            fall_capacitance : 0.00301842;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00365177;
            rise_capacitance : 0.00364978;
            fall_capacitance : 0.00365375;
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
                    values ("0.0755444, 0.0903668, 0.180942, 0.347355, 0.775907", \
                        "0.0856599, 0.100419, 0.190674, 0.35719, 0.785918", \
                        "0.111292, 0.126582, 0.216206, 0.382623, 0.811913", \
                        "0.103852, 0.120972, 0.211128, 0.377117, 0.806412", \
                        "0.0313479, 0.0522192, 0.146697, 0.312235, 0.741449");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0270629, 0.0444086, 0.16851, 0.406482, 1.02475", \
                        "0.0281006, 0.0449442, 0.168493, 0.406433, 1.02471", \
                        "0.0321744, 0.0477119, 0.168806, 0.406539, 1.02473", \
                        "0.0379498, 0.0531017, 0.169735, 0.406791, 1.02488", \
                        "0.0469807, 0.0630756, 0.17294, 0.407349, 1.02523");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0135875, 0.0139248, 0.0156816, 0.0162027, 0.0167516", \
                        "0.0132243, 0.0136608, 0.0150288, 0.0159034, 0.0165095", \
                        "0.0130786, 0.0132417, 0.0140586, 0.0149294, 0.0158055", \
                        "0.014162, 0.0141477, 0.0146037, 0.0152989, 0.0162096", \
                        "0.0173479, 0.0172362, 0.0173684, 0.0179189, 0.018839");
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
                    values ("0.152737, 0.166211, 0.22217, 0.296823, 0.465948", \
                        "0.167457, 0.180879, 0.237603, 0.312282, 0.481442", \
                        "0.245156, 0.258541, 0.315329, 0.390096, 0.559282", \
                        "0.353408, 0.367741, 0.428349, 0.505408, 0.675453", \
                        "0.564501, 0.580469, 0.648443, 0.731059, 0.904097");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0349956, 0.0435825, 0.0865047, 0.161127, 0.364585", \
                        "0.0350363, 0.0440535, 0.0865055, 0.161118, 0.364583", \
                        "0.0369259, 0.0446115, 0.0870161, 0.161265, 0.364623", \
                        "0.0428608, 0.0515581, 0.0936593, 0.165737, 0.366111", \
                        "0.0539403, 0.0632488, 0.107241, 0.176612, 0.371321");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                fall_power ("energy_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0293371, 0.0294508, 0.0299722, 0.0304325, 0.0309504", \
                        "0.0290842, 0.0290352, 0.0298225, 0.0303253, 0.0305842", \
                        "0.0292132, 0.0289683, 0.0296178, 0.0301151, 0.0304741", \
                        "0.0302755, 0.0300342, 0.0302433, 0.0307095, 0.0311121", \
                        "0.0342907, 0.0338386, 0.0333571, 0.0336561, 0.0340506");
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
                    values ("0.0782936, 0.0931315, 0.183858, 0.350153, 0.77845", \
                        "0.089118, 0.103947, 0.194126, 0.360547, 0.789043", \
                        "0.118242, 0.133541, 0.223101, 0.389569, 0.818828", \
                        "0.111008, 0.128244, 0.217984, 0.383996, 0.81353", \
                        "0.038893, 0.0599677, 0.154102, 0.319416, 0.748738");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0270806, 0.0443961, 0.168531, 0.406492, 1.02478", \
                        "0.0275134, 0.0447254, 0.168436, 0.406456, 1.02473", \
                        "0.0327895, 0.0476329, 0.169049, 0.406642, 1.02472", \
                        "0.0393713, 0.0536363, 0.169741, 0.407075, 1.02516", \
                        "0.0485664, 0.0641668, 0.173089, 0.407481, 1.02553");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0149521, 0.0153166, 0.0171075, 0.0175636, 0.0180048", \
                        "0.014606, 0.0150841, 0.0163944, 0.0172474, 0.0177605", \
                        "0.0141365, 0.014188, 0.0149755, 0.0158095, 0.016696", \
                        "0.0150154, 0.0150736, 0.0154636, 0.0161271, 0.0170316", \
                        "0.0187418, 0.0185023, 0.0185592, 0.0190436, 0.0199247");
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
                    values ("0.159867, 0.173499, 0.229335, 0.303875, 0.472855", \
                        "0.168559, 0.181948, 0.238568, 0.31305, 0.481983", \
                        "0.259333, 0.272614, 0.32896, 0.403505, 0.572485", \
                        "0.385899, 0.400939, 0.463046, 0.540444, 0.710507", \
                        "0.611178, 0.62832, 0.700928, 0.784884, 0.957794");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.03504, 0.0436164, 0.0865437, 0.161177, 0.364699", \
                        "0.0350613, 0.0439894, 0.0865278, 0.161168, 0.3646", \
                        "0.0358426, 0.0445883, 0.0869161, 0.161314, 0.364631", \
                        "0.0474813, 0.0562101, 0.0965339, 0.167222, 0.36656", \
                        "0.0620348, 0.0720677, 0.115759, 0.180773, 0.372961");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                fall_power ("energy_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0300505, 0.0301784, 0.0306223, 0.0310045, 0.0314556", \
                        "0.0290878, 0.029028, 0.0297858, 0.0301951, 0.0303519", \
                        "0.0289694, 0.0290016, 0.0294476, 0.0299006, 0.0302058", \
                        "0.0310096, 0.030547, 0.0305259, 0.0309092, 0.0312522", \
                        "0.0357833, 0.0351285, 0.0341784, 0.0343002, 0.0345994");
                }
            }
        }
    }
}
