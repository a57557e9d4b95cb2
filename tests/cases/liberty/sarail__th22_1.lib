library ("sarail__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25;
    }

    /* TEMPLATES */
    lu_table_template ("delay_5x5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
        index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
    }
    power_lut_template ("energy_5x5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
        index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
    }

    cell ("sarail__th22_1") {
        area : 10.0096;
        statetable ("A B", "IQ") {
            table : "H H : - : H, L L : - : L, H L : - : N, L H : - : N";
        }

        /* LEAKAGE FOR EACH INPUT AND HELD STATE */
        leakage_power () {
            value : 0.0012;
            when : "!A&!B&!Z";
        }
        leakage_power () {
            value : 0.0019;
            when : "A&B&Z";
        }
        leakage_power () {
            value : 0.0015;
            when : "A&!B&!Z";
        }
        leakage_power () {
            value : 0.0021;
            when : "A&!B&Z";
        }
        leakage_power () {
            value : 0.0014;
            when : "!A&B&!Z";
        }
        leakage_power () {
            value : 0.0023;
            when : "!A&B&Z";
        }

        pin ("IQ") {
            direction : "internal";
            internal_node : "IQ";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0017;
            rise_capacitance : 0.0018;
            fall_capacitance : 0.0016;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0018;
            rise_capacitance : 0.0019;
            fall_capacitance : 0.0017;
        }
        pin ("Z") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1556;

            /* ARCS FROM A */
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                when : "B";
                sdf_cond : "B";
                cell_rise ("delay_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0583, 0.0739, 0.1521, 0.3044, 0.6962", \
                            "0.0651, 0.0817, 0.1604, 0.3121, 0.7040", \
                            "0.0934, 0.1132, 0.1958, 0.3470, 0.7385", \
                            "0.1268, 0.1517, 0.2423, 0.3981, 0.7893", \
                            "0.1902, 0.2231, 0.3326, 0.5012, 0.9007");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0391, 0.0642, 0.2178, 0.5132, 1.2817", \
                            "0.0415, 0.0660, 0.2185, 0.5136, 1.2820", \
                            "0.0589, 0.0798, 0.2251, 0.5170, 1.2843", \
                            "0.0836, 0.1033, 0.2402, 0.5262, 1.2899", \
                            "0.1370, 0.1582, 0.2871, 0.5589, 1.3108");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                when : "!B";
                sdf_cond : "!B";
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0517, 0.0628, 0.1149, 0.2098, 0.4509", \
                            "0.0583, 0.0694, 0.1218, 0.2169, 0.4581", \
                            "0.0841, 0.0972, 0.1531, 0.2493, 0.4907", \
                            "0.1149, 0.1315, 0.1958, 0.2951, 0.5368", \
                            "0.1712, 0.1941, 0.2779, 0.3914, 0.6398");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0263, 0.0402, 0.1240, 0.2866, 0.7048", \
                            "0.0290, 0.0421, 0.1247, 0.2869, 0.7050", \
                            "0.0462, 0.0561, 0.1323, 0.2911, 0.7075", \
                            "0.0687, 0.0789, 0.1498, 0.3019, 0.7141", \
                            "0.1121, 0.1247, 0.1988, 0.3390, 0.7377");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0061, 0.0063, 0.0068, 0.0071, 0.0073", \
                            "0.0060, 0.0062, 0.0067, 0.0070, 0.0072", \
                            "0.0062, 0.0063, 0.0066, 0.0069, 0.0072", \
                            "0.0068, 0.0069, 0.0070, 0.0072, 0.0074", \
                            "0.0085, 0.0085, 0.0084, 0.0084, 0.0085");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                fall_power ("energy_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0042, 0.0043, 0.0045, 0.0046, 0.0047", \
                            "0.0041, 0.0042, 0.0044, 0.0046, 0.0047", \
                            "0.0043, 0.0043, 0.0044, 0.0045, 0.0046", \
                            "0.0049, 0.0049, 0.0049, 0.0050, 0.0050", \
                            "0.0066, 0.0065, 0.0064, 0.0064, 0.0064");
                }
            }

            /* ARCS FROM B */
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                when : "A";
                sdf_cond : "A";
                cell_rise ("delay_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0618, 0.0774, 0.1557, 0.3080, 0.6998", \
                            "0.0686, 0.0852, 0.1640, 0.3158, 0.7077", \
                            "0.0973, 0.1170, 0.1997, 0.3509, 0.7424", \
                            "0.1311, 0.1559, 0.2466, 0.4025, 0.7938", \
                            "0.1951, 0.2279, 0.3373, 0.5060, 0.9055");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0396, 0.0647, 0.2181, 0.5134, 1.2819", \
                            "0.0421, 0.0665, 0.2188, 0.5138, 1.2822", \
                            "0.0596, 0.0804, 0.2255, 0.5173, 1.2846", \
                            "0.0844, 0.1040, 0.2407, 0.5266, 1.2903", \
                            "0.1379, 0.1590, 0.2878, 0.5595, 1.3113");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                when : "!A";
                sdf_cond : "!A";
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0536, 0.0647, 0.1167, 0.2117, 0.4528", \
                            "0.0600, 0.0711, 0.1236, 0.2187, 0.4599", \
                            "0.0862, 0.0993, 0.1551, 0.2513, 0.4927", \
                            "0.1173, 0.1339, 0.1981, 0.2974, 0.5391", \
                            "0.1740, 0.1968, 0.2806, 0.3941, 0.6425");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0268, 0.0406, 0.1243, 0.2868, 0.7049", \
                            "0.0294, 0.0425, 0.1250, 0.2871, 0.7052", \
                            "0.0467, 0.0565, 0.1326, 0.2913, 0.7077", \
                            "0.0693, 0.0794, 0.1502, 0.3022, 0.7143", \
                            "0.1128, 0.1253, 0.1993, 0.3394, 0.7381");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0064, 0.0066, 0.0071, 0.0074, 0.0076", \
                            "0.0063, 0.0065, 0.0070, 0.0073, 0.0075", \
                            "0.0065, 0.0066, 0.0069, 0.0072, 0.0075", \
                            "0.0071, 0.0072, 0.0073, 0.0075, 0.0077", \
                            "0.0088, 0.0088, 0.0087, 0.0087, 0.0088");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                fall_power ("energy_5x5") {
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ("0.0045, 0.0046, 0.0048, 0.0049, 0.0050", \
                            "0.0044, 0.0045, 0.0047, 0.0049, 0.0050", \
                            "0.0046, 0.0046, 0.0047, 0.0048, 0.0049", \
                            "0.0052, 0.0052, 0.0052, 0.0053, 0.0053", \
                            "0.0069, 0.0068, 0.0067, 0.0067, 0.0067");
                }
            }
        }
    }
}
