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
    lu_table_template ("cibra_constraint_5x5_6f0945") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.0100000, 0.0265915, 0.0707107, 0.1880302, 0.5000000");
        index_2 ("0.0100000, 0.0265915, 0.0707107, 0.1880302, 0.5000000");
    }
    lu_table_template ("cibra_constraint_5_6f0945") {
        variable_1 : "related_pin_transition";
        index_1 ("0.0100000, 0.0265915, 0.0707107, 0.1880302, 0.5000000");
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
                rise_constraint ("cibra_constraint_5_6f0945") {
                    index_1 ("0.0100000, 0.0265915, 0.0707107, 0.1880302, 0.5000000");
                    values ("0.0685221, 0.0717389, 0.0966420, 0.1458222, 0.2146423");
                }
                fall_constraint ("cibra_constraint_5_6f0945") {
                    index_1 ("0.0100000, 0.0265915, 0.0707107, 0.1880302, 0.5000000");
                    values ("0.0898438, 0.0909515, 0.1087355, 0.1604352, 0.2348572");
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
                rise_constraint ("cibra_constraint_5x5_6f0945") {
                    index_1 ("0.0100000, 0.0265915, 0.0707107, 0.1880302, 0.5000000");
                    index_2 ("0.0100000, 0.0265915, 0.0707107, 0.1880302, 0.5000000");
                    values ("0.0462240, 0.0521737, 0.0674691, 0.0984453, 0.1464172", \
                            "0.0393066, 0.0451640, 0.0605921, 0.0916866, 0.1395875", \
                            "0.0268391, 0.0328348, 0.0481295, 0.0778365, 0.1237133", \
                            "0.0106136, 0.0163783, 0.0314202, 0.0595068, 0.1026053", \
                            "-0.0096863, -0.0038814, 0.0108440, 0.0379693, 0.0787435");
                }
                fall_constraint ("cibra_constraint_5x5_6f0945") {
                    index_1 ("0.0100000, 0.0265915, 0.0707107, 0.1880302, 0.5000000");
                    index_2 ("0.0100000, 0.0265915, 0.0707107, 0.1880302, 0.5000000");
                    values ("0.0323893, 0.0387778, 0.0555877, 0.0929078, 0.1518921", \
                            "0.0260869, 0.0324498, 0.0494215, 0.0865483, 0.1453377", \
                            "0.0110327, 0.0173765, 0.0342661, 0.0708741, 0.1292117", \
                            "-0.0198429, -0.0134880, 0.0032134, 0.0390301, 0.0980137", \
                            "-0.0645752, -0.0582213, -0.0418487, -0.0074172, 0.0510152");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("cibra_constraint_5x5_6f0945") {
                    index_1 ("0.0100000, 0.0265915, 0.0707107, 0.1880302, 0.5000000");
                    index_2 ("0.0100000, 0.0265915, 0.0707107, 0.1880302, 0.5000000");
                    values ("-0.0216471, -0.0274970, -0.0428577, -0.0692194, -0.1065490", \
                            "-0.0169212, -0.0227718, -0.0380252, -0.0640682, -0.1013480", \
                            "-0.0068954, -0.0128631, -0.0277268, -0.0533787, -0.0902649", \
                            "0.0073834, 0.0014451, -0.0132108, -0.0385776, -0.0752321", \
                            "0.0247070, 0.0189758, 0.0047347, -0.0208389, -0.0577372");
                }
                fall_constraint ("cibra_constraint_5x5_6f0945") {
                    index_1 ("0.0100000, 0.0265915, 0.0707107, 0.1880302, 0.5000000");
                    index_2 ("0.0100000, 0.0265915, 0.0707107, 0.1880302, 0.5000000");
                    values ("0.0058594, -0.0001763, -0.0150638, -0.0410702, -0.0779114", \
                            "0.0116333, 0.0053134, -0.0095909, -0.0356470, -0.0733158", \
                            "0.0266269, 0.0200845, 0.0047083, -0.0219585, -0.0612457", \
                            "0.0544526, 0.0480110, 0.0324914, 0.0047515, -0.0377927", \
                            "0.0922302, 0.0859663, 0.0711733, 0.0437971, -0.0007202");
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
