/* written by python -m sarail.characterise */
library ("sarail__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_voltage : 1.8;
    nom_temperature : 25;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        voltage : 1.8;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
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
            value : 0.00518723;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.00530518;
            when : "!A&B&!Z";
        }
        leakage_power () {
            value : 0.00531662;
            when : "!A&B&Z";
        }
        leakage_power () {
            value : 0.00531685;
            when : "A&!B&!Z";
        }
        leakage_power () {
            value : 0.0028787;
            when : "A&!B&Z";
        }
        leakage_power () {
            value : 0.00530104;
            when : "A&B";
        }
        cell_leakage_power : 0.00488427;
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
            capacitance : 0.00292766;
            rise_capacitance : 0.00294104;
            fall_capacitance : 0.00291427;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00353673;
            rise_capacitance : 0.00353613;
            fall_capacitance : 0.00353732;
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
                    values ("0.119782, 0.140557, 0.26014, 0.477504, 1.03745", \
                        "0.132515, 0.153339, 0.272962, 0.490369, 1.05031", \
                        "0.190227, 0.211303, 0.330561, 0.54827, 1.10884", \
                        "0.243362, 0.265823, 0.385974, 0.603681, 1.16447", \
                        "0.292457, 0.318833, 0.442233, 0.659389, 1.22034");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0381639, 0.0604821, 0.218719, 0.525098, 1.32172", \
                        "0.0389437, 0.0609482, 0.218766, 0.525074, 1.32165", \
                        "0.040776, 0.0623484, 0.218984, 0.525078, 1.32165", \
                        "0.0466278, 0.0667737, 0.22017, 0.525489, 1.32166", \
                        "0.059023, 0.0777404, 0.223126, 0.5262, 1.32228");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0117367, 0.0120704, 0.0135052, 0.0138496, 0.0142367", \
                        "0.0115285, 0.0118129, 0.0129566, 0.0135576, 0.0139343", \
                        "0.011038, 0.0112995, 0.0122253, 0.0129224, 0.0134854", \
                        "0.0109807, 0.0111402, 0.0118591, 0.0125274, 0.0132039", \
                        "0.0114016, 0.0115036, 0.0120053, 0.0125789, 0.0132836");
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
                    values ("0.227356, 0.246799, 0.325339, 0.43316, 0.684704", \
                        "0.244112, 0.26361, 0.343252, 0.451124, 0.702721", \
                        "0.328677, 0.348093, 0.427563, 0.535516, 0.787209", \
                        "0.453226, 0.473727, 0.555853, 0.664741, 0.916697", \
                        "0.675928, 0.6996, 0.791625, 0.906669, 1.16145");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0452217, 0.0569627, 0.120365, 0.234421, 0.544152", \
                        "0.0454022, 0.0572891, 0.120462, 0.234401, 0.544137", \
                        "0.0455106, 0.0574759, 0.120625, 0.234446, 0.544149", \
                        "0.0505246, 0.0620528, 0.123876, 0.235921, 0.544433", \
                        "0.0634926, 0.0760018, 0.138063, 0.246873, 0.549103");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                fall_power ("energy_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0238087, 0.02415, 0.0248849, 0.0253103, 0.0257579", \
                        "0.0236567, 0.0238676, 0.0248342, 0.0253044, 0.0255233", \
                        "0.0234936, 0.0236942, 0.0245916, 0.0250557, 0.0253476", \
                        "0.0234443, 0.02359, 0.0243454, 0.0248745, 0.0252353", \
                        "0.0239056, 0.0239363, 0.0244664, 0.024989, 0.0254293");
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
                    values ("0.125221, 0.146039, 0.265693, 0.482799, 1.0424", \
                        "0.139433, 0.160274, 0.279938, 0.497194, 1.05673", \
                        "0.207495, 0.228522, 0.347695, 0.565336, 1.12583", \
                        "0.264397, 0.2868, 0.406661, 0.624794, 1.18552", \
                        "0.313497, 0.340612, 0.463376, 0.680441, 1.24213");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0381605, 0.0604717, 0.21883, 0.525179, 1.3218", \
                        "0.0386775, 0.0609761, 0.21878, 0.525095, 1.32167", \
                        "0.0410646, 0.0625669, 0.218934, 0.525047, 1.32164", \
                        "0.0483613, 0.0675524, 0.220599, 0.526143, 1.32165", \
                        "0.062841, 0.0809748, 0.223448, 0.526738, 1.32326");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0128041, 0.0131235, 0.0145871, 0.0148747, 0.0151628", \
                        "0.0125841, 0.0129217, 0.0141057, 0.0146817, 0.014966", \
                        "0.0117894, 0.0119595, 0.0128531, 0.0135597, 0.0141261", \
                        "0.0114738, 0.0116374, 0.0122972, 0.0129533, 0.0136439", \
                        "0.0120005, 0.0120698, 0.0124959, 0.013042, 0.0137448");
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
                    values ("0.237884, 0.257529, 0.335804, 0.443318, 0.694556", \
                        "0.247685, 0.267159, 0.346598, 0.454123, 0.705322", \
                        "0.336955, 0.356274, 0.435324, 0.542907, 0.794159", \
                        "0.484712, 0.505336, 0.587096, 0.695523, 0.947058", \
                        "0.731219, 0.756819, 0.851544, 0.96599, 1.22131");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0452473, 0.0569942, 0.120415, 0.234514, 0.544263", \
                        "0.0455373, 0.057401, 0.120563, 0.234467, 0.544161", \
                        "0.0454765, 0.0575126, 0.120647, 0.234482, 0.544148", \
                        "0.0523535, 0.063559, 0.124023, 0.235856, 0.544424", \
                        "0.0721905, 0.0848469, 0.141945, 0.248044, 0.550811");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                fall_power ("energy_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.024467, 0.0248169, 0.0254875, 0.0258558, 0.0262296", \
                        "0.0238903, 0.0241223, 0.025084, 0.0254672, 0.0255906", \
                        "0.0233255, 0.0235484, 0.0243498, 0.0247596, 0.0249797", \
                        "0.0233836, 0.023443, 0.0241439, 0.0246455, 0.0249732", \
                        "0.0242453, 0.0242064, 0.0245956, 0.0250855, 0.0255135");
                }
            }
        }
    }
}
