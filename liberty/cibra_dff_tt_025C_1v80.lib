/* Written by Cibra 0.1.0 from its own ngspice runs; header units and
   thresholds as in the shipped Liberty header of kit sky130A. Corner tt_025C_1v80. */
library ("cibra_dff_tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000, "pf");
    input_threshold_pct_rise : 50.0000000;
    input_threshold_pct_fall : 50.0000000;
    output_threshold_pct_rise : 50.0000000;
    output_threshold_pct_fall : 50.0000000;
    slew_lower_threshold_pct_rise : 20.0000000;
    slew_lower_threshold_pct_fall : 20.0000000;
    slew_upper_threshold_pct_rise : 80.0000000;
    slew_upper_threshold_pct_fall : 80.0000000;
    slew_derate_from_library : 1.0000000;
    nom_process : 1.0000000;
    nom_temperature : 25.0000000;
    nom_voltage : 1.8000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000;
        temperature : 25.0000000;
        voltage : 1.8000000;
        tree_type : "balanced_tree";
    }
    voltage_map ("VGND", 0.0000000);
    voltage_map ("VNB", 0.0000000);
    voltage_map ("VPB", 1.8000000);
    voltage_map ("VPWR", 1.8000000);
    default_max_transition : 0.5000000;
    default_cell_leakage_power : 0.0000000;
    lu_table_template ("cibra_7x7_c86d3b") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
        index_2 ("0.0004300, 0.0009264, 0.0019959, 0.0043000, 0.0092641, 0.0199588, 0.0430000");
    }
    power_lut_template ("cibra_power_7x7_c86d3b") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
        index_2 ("0.0004300, 0.0009264, 0.0019959, 0.0043000, 0.0092641, 0.0199588, 0.0430000");
    }
    power_lut_template ("cibra_power_7_c86d3b") {
        variable_1 : "input_transition_time";
        index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
    }
    lu_table_template ("cibra_constraint_7x7_fc0dfa") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.0100000, 0.0404752, 0.0914270, 0.1628553, 0.2547603, 0.3671419, 0.5000000");
        index_2 ("0.0100000, 0.0404752, 0.0914270, 0.1628553, 0.2547603, 0.3671419, 0.5000000");
    }
    lu_table_template ("cibra_constraint_7_fc0dfa") {
        variable_1 : "related_pin_transition";
        index_1 ("0.0100000, 0.0404752, 0.0914270, 0.1628553, 0.2547603, 0.3671419, 0.5000000");
    }
    cell ("cibra_dff_1") {
        area : 16.2656000;
        cell_leakage_power : 1.42255;
        leakage_power () { when : "!CLK&!D&!Q"; value : 1.31912; related_pg_pin : "VPWR"; }
        leakage_power () { when : "!CLK&!D&Q"; value : 1.52096; related_pg_pin : "VPWR"; }
        leakage_power () { when : "!CLK&D&!Q"; value : 1.70194; related_pg_pin : "VPWR"; }
        leakage_power () { when : "!CLK&D&Q"; value : 1.14804; related_pg_pin : "VPWR"; }
        leakage_power () { when : "CLK&!D&!Q"; value : 1.14824; related_pg_pin : "VPWR"; }
        leakage_power () { when : "CLK&!D&Q"; value : 1.31454; related_pg_pin : "VPWR"; }
        leakage_power () { when : "CLK&D&!Q"; value : 1.90844; related_pg_pin : "VPWR"; }
        leakage_power () { when : "CLK&D&Q"; value : 1.31912; related_pg_pin : "VPWR"; }
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; physical_connection : "device_layer"; }
        pg_pin ("VPB") { pg_type : "nwell"; voltage_name : "VPB"; physical_connection : "device_layer"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pin ("CLK") {
            direction : "input";
            capacitance : 0.0016082;
            rise_capacitance : 0.0016071;
            fall_capacitance : 0.0016092;
            max_transition : 0.5000000;
            clock : "true";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("cibra_constraint_7_fc0dfa") {
                    index_1 ("0.0100000, 0.0404752, 0.0914270, 0.1628553, 0.2547603, 0.3671419, 0.5000000");
                    values ("0.0685221, 0.0780254, 0.1076422, 0.1374034, 0.1652287, 0.1911094, 0.2146423");
                }
                fall_constraint ("cibra_constraint_7_fc0dfa") {
                    index_1 ("0.0100000, 0.0404752, 0.0914270, 0.1628553, 0.2547603, 0.3671419, 0.5000000");
                    values ("0.0898438, 0.0935930, 0.1204676, 0.1516175, 0.1806115, 0.2082254, 0.2348572");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0016072;
            rise_capacitance : 0.0016067;
            fall_capacitance : 0.0016076;
            max_transition : 0.5000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("cibra_constraint_7x7_fc0dfa") {
                    index_1 ("0.0100000, 0.0404752, 0.0914270, 0.1628553, 0.2547603, 0.3671419, 0.5000000");
                    index_2 ("0.0100000, 0.0404752, 0.0914270, 0.1628553, 0.2547603, 0.3671419, 0.5000000");
                    values ("0.0462240, 0.0572062, 0.0738608, 0.0928944, 0.1112987, 0.1292199, 0.1464172", \
                            "0.0348864, 0.0455516, 0.0624413, 0.0812643, 0.0993941, 0.1171600, 0.1341217", \
                            "0.0229026, 0.0337589, 0.0503472, 0.0680333, 0.0852143, 0.1021149, 0.1183382", \
                            "0.0132091, 0.0240205, 0.0402899, 0.0573081, 0.0739238, 0.0899919, 0.1058028", \
                            "0.0047053, 0.0154699, 0.0314736, 0.0482693, 0.0643900, 0.0801054, 0.0954691", \
                            "-0.0029471, 0.0077708, 0.0236449, 0.0403013, 0.0561227, 0.0716144, 0.0866014", \
                            "-0.0096863, 0.0010261, 0.0166364, 0.0330955, 0.0488756, 0.0640190, 0.0787435");
                }
                fall_constraint ("cibra_constraint_7x7_fc0dfa") {
                    index_1 ("0.0100000, 0.0404752, 0.0914270, 0.1628553, 0.2547603, 0.3671419, 0.5000000");
                    index_2 ("0.0100000, 0.0404752, 0.0914270, 0.1628553, 0.2547603, 0.3671419, 0.5000000");
                    values ("0.0323893, 0.0442644, 0.0630966, 0.0860027, 0.1087650, 0.1306935, 0.1518921", \
                            "0.0211944, 0.0329161, 0.0521614, 0.0747133, 0.0970737, 0.1189532, 0.1399849", \
                            "0.0043515, 0.0161180, 0.0348444, 0.0572540, 0.0795404, 0.1013354, 0.1224188", \
                            "-0.0143577, -0.0026516, 0.0157272, 0.0378624, 0.0601847, 0.0821916, 0.1034021", \
                            "-0.0323942, -0.0206910, -0.0023552, 0.0194536, 0.0416641, 0.0636275, 0.0851995", \
                            "-0.0491942, -0.0374195, -0.0193577, 0.0021667, 0.0241458, 0.0461308, 0.0675342", \
                            "-0.0645752, -0.0527692, -0.0349992, -0.0138898, 0.0077973, 0.0295063, 0.0510152");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("cibra_constraint_7x7_fc0dfa") {
                    index_1 ("0.0100000, 0.0404752, 0.0914270, 0.1628553, 0.2547603, 0.3671419, 0.5000000");
                    index_2 ("0.0100000, 0.0404752, 0.0914270, 0.1628553, 0.2547603, 0.3671419, 0.5000000");
                    values ("-0.0216471, -0.0324481, -0.0487825, -0.0646097, -0.0796283, -0.0936278, -0.1065490", \
                            "-0.0133168, -0.0242093, -0.0402315, -0.0558400, -0.0705814, -0.0844030, -0.0973298", \
                            "-0.0035499, -0.0143412, -0.0301197, -0.0454145, -0.0599497, -0.0736630, -0.0866349", \
                            "0.0050252, -0.0057712, -0.0213819, -0.0366278, -0.0510658, -0.0647133, -0.0776801", \
                            "0.0124872, 0.0017404, -0.0137028, -0.0290589, -0.0433475, -0.0569384, -0.0699853", \
                            "0.0190429, 0.0083686, -0.0068856, -0.0222452, -0.0365450, -0.0502231, -0.0634864", \
                            "0.0247070, 0.0142184, -0.0010986, -0.0164620, -0.0308088, -0.0445257, -0.0577372");
                }
                fall_constraint ("cibra_constraint_7x7_fc0dfa") {
                    index_1 ("0.0100000, 0.0404752, 0.0914270, 0.1628553, 0.2547603, 0.3671419, 0.5000000");
                    index_2 ("0.0100000, 0.0404752, 0.0914270, 0.1628553, 0.2547603, 0.3671419, 0.5000000");
                    values ("0.0058594, -0.0050641, -0.0208414, -0.0364686, -0.0513965, -0.0651767, -0.0779114", \
                            "0.0163178, 0.0048843, -0.0109145, -0.0266722, -0.0417687, -0.0560694, -0.0693328", \
                            "0.0328652, 0.0210676, 0.0047247, -0.0114861, -0.0270844, -0.0420932, -0.0563441", \
                            "0.0496777, 0.0379025, 0.0213819, 0.0048357, -0.0113074, -0.0270120, -0.0420124", \
                            "0.0651504, 0.0535646, 0.0371474, 0.0204263, 0.0039279, -0.0122361, -0.0277659", \
                            "0.0793456, 0.0677854, 0.0518369, 0.0351012, 0.0184357, 0.0022321, -0.0138477", \
                            "0.0922302, 0.0809127, 0.0652900, 0.0487001, 0.0323302, 0.0156586, -0.0007202");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.0430000;
            max_transition : 0.5000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("cibra_7x7_c86d3b") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0004300, 0.0009264, 0.0019959, 0.0043000, 0.0092641, 0.0199588, 0.0430000");
                    values ("0.1338494, 0.1388294, 0.1476223, 0.1638251, 0.1964402, 0.2655209, 0.4136755", \
                            "0.1370798, 0.1420600, 0.1508580, 0.1670562, 0.1996795, 0.2687563, 0.4169138", \
                            "0.1434584, 0.1484017, 0.1571665, 0.1733624, 0.2060113, 0.2750897, 0.4232324", \
                            "0.1555777, 0.1605503, 0.1693476, 0.1855441, 0.2181783, 0.2872558, 0.4354032", \
                            "0.1758851, 0.1808273, 0.1895958, 0.2057991, 0.2384523, 0.3075434, 0.4557042", \
                            "0.2026164, 0.2075849, 0.2163361, 0.2325744, 0.2652048, 0.3343192, 0.4825115", \
                            "0.2362699, 0.2412199, 0.2499924, 0.2662084, 0.2988656, 0.3679913, 0.5162015");
                }
                rise_transition ("cibra_7x7_c86d3b") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0004300, 0.0009264, 0.0019959, 0.0043000, 0.0092641, 0.0199588, 0.0430000");
                    values ("0.0139716, 0.0184013, 0.0273394, 0.0475665, 0.0938520, 0.1959174, 0.4165704", \
                            "0.0141959, 0.0183249, 0.0273233, 0.0476055, 0.0938718, 0.1959120, 0.4165689", \
                            "0.0143545, 0.0181976, 0.0273424, 0.0476297, 0.0938996, 0.1959139, 0.4165807", \
                            "0.0143294, 0.0183186, 0.0273574, 0.0476348, 0.0938882, 0.1959051, 0.4165728", \
                            "0.0143530, 0.0181964, 0.0273461, 0.0476327, 0.0939010, 0.1959151, 0.4165832", \
                            "0.0139604, 0.0182143, 0.0273797, 0.0475718, 0.0938639, 0.1959192, 0.4165706", \
                            "0.0143858, 0.0182320, 0.0273806, 0.0476565, 0.0939125, 0.1959292, 0.4165773");
                }
                cell_fall ("cibra_7x7_c86d3b") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0004300, 0.0009264, 0.0019959, 0.0043000, 0.0092641, 0.0199588, 0.0430000");
                    values ("0.1524271, 0.1573484, 0.1657422, 0.1802764, 0.2074171, 0.2628542, 0.3812540", \
                            "0.1556117, 0.1605329, 0.1689381, 0.1834741, 0.2106137, 0.2660513, 0.3844516", \
                            "0.1619776, 0.1668885, 0.1752815, 0.1898354, 0.2169716, 0.2724086, 0.3908119", \
                            "0.1743038, 0.1792071, 0.1876138, 0.2021588, 0.2292966, 0.2847342, 0.4031352", \
                            "0.1946377, 0.1995481, 0.2079336, 0.2224885, 0.2496258, 0.3050627, 0.4234692", \
                            "0.2213190, 0.2262180, 0.2346224, 0.2491604, 0.2763014, 0.3317410, 0.4501433", \
                            "0.2547601, 0.2596726, 0.2680642, 0.2826226, 0.3097612, 0.3652010, 0.4836084");
                }
                fall_transition ("cibra_7x7_c86d3b") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0004300, 0.0009264, 0.0019959, 0.0043000, 0.0092641, 0.0199588, 0.0430000");
                    values ("0.0119531, 0.0153675, 0.0222041, 0.0365714, 0.0681874, 0.1390472, 0.2944930", \
                            "0.0119784, 0.0152437, 0.0222267, 0.0365614, 0.0681784, 0.1390535, 0.2944914", \
                            "0.0117361, 0.0153309, 0.0222438, 0.0364546, 0.0681448, 0.1390509, 0.2944788", \
                            "0.0119114, 0.0150463, 0.0222015, 0.0365222, 0.0681658, 0.1390564, 0.2944869", \
                            "0.0116772, 0.0153826, 0.0222451, 0.0364783, 0.0681358, 0.1390478, 0.2944817", \
                            "0.0118312, 0.0152252, 0.0221994, 0.0365744, 0.0681888, 0.1390502, 0.2944916", \
                            "0.0117068, 0.0153636, 0.0222483, 0.0364727, 0.0681421, 0.1390253, 0.2944907");
                }
            }
        }
    }
}
