/* Written by Cibra 0.1.0 from its own ngspice runs; header units and
   thresholds as in the shipped Liberty header of kit sky130A. Corner tt_025C_1v80. */
library ("cibra_tt_025C_1v80") {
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
    lu_table_template ("cibra_7x7_544896") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
        index_2 ("0.0004400, 0.0009480, 0.0020423, 0.0044000, 0.0094795, 0.0204230, 0.0440000");
    }
    lu_table_template ("cibra_7x7_42a56b") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
        index_2 ("0.0005100, 0.0010988, 0.0023672, 0.0051000, 0.0109876, 0.0236721, 0.0510000");
    }
    lu_table_template ("cibra_7x7_0317fa") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
        index_2 ("0.0008600, 0.0018528, 0.0039918, 0.0086000, 0.0185281, 0.0399177, 0.0860000");
    }
    lu_table_template ("cibra_7x7_fca88f") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
        index_2 ("0.0027000, 0.0058170, 0.0125323, 0.0270000, 0.0581697, 0.1253229, 0.2700000");
    }
    cell ("cibra_inv_1") {
        cell_leakage_power : 0.190098;
        leakage_power () { when : "!A"; value : 7.23796e-05; related_pg_pin : "VPWR"; }
        leakage_power () { when : "A"; value : 0.380124; related_pg_pin : "VPWR"; }
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; physical_connection : "device_layer"; }
        pg_pin ("VPB") { pg_type : "nwell"; voltage_name : "VPB"; physical_connection : "device_layer"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pin ("A") {
            direction : "input";
            capacitance : 0.0016082;
            rise_capacitance : 0.0016083;
            fall_capacitance : 0.0016080;
            max_transition : 0.5000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.0440000;
            max_transition : 0.5000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("cibra_7x7_544896") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0004400, 0.0009480, 0.0020423, 0.0044000, 0.0094795, 0.0204230, 0.0440000");
                    values ("0.0126054, 0.0163146, 0.0239088, 0.0395300, 0.0724469, 0.1428616, 0.2942673", \
                            "0.0162722, 0.0197697, 0.0272283, 0.0428890, 0.0759214, 0.1464366, 0.2979254", \
                            "0.0208997, 0.0260532, 0.0341247, 0.0496289, 0.0826973, 0.1533172, 0.3049013", \
                            "0.0265596, 0.0339324, 0.0455908, 0.0631358, 0.0960036, 0.1666327, 0.3182989", \
                            "0.0332218, 0.0435556, 0.0602065, 0.0853141, 0.1222027, 0.1925313, 0.3441409", \
                            "0.0414703, 0.0552101, 0.0781897, 0.1139163, 0.1663352, 0.2430778, 0.3941773", \
                            "0.0522599, 0.0699894, 0.1002929, 0.1493562, 0.2238871, 0.3315456, 0.4913977");
                }
                rise_transition ("cibra_7x7_544896") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0004400, 0.0009480, 0.0020423, 0.0044000, 0.0094795, 0.0204230, 0.0440000");
                    values ("0.0083130, 0.0132003, 0.0236974, 0.0462999, 0.0949701, 0.1998145, 0.4256910", \
                            "0.0097475, 0.0136667, 0.0236987, 0.0462990, 0.0949698, 0.1998134, 0.4256920", \
                            "0.0146657, 0.0177849, 0.0256394, 0.0463275, 0.0949678, 0.1998139, 0.4256911", \
                            "0.0207756, 0.0259489, 0.0340213, 0.0506714, 0.0951700, 0.1998178, 0.4256932", \
                            "0.0301999, 0.0375923, 0.0491179, 0.0666026, 0.1031236, 0.2000360, 0.4256955", \
                            "0.0441420, 0.0545300, 0.0712451, 0.0959910, 0.1325033, 0.2135063, 0.4257429", \
                            "0.0666554, 0.0800411, 0.1031737, 0.1391735, 0.1906782, 0.2669518, 0.4470122");
                }
                cell_fall ("cibra_7x7_544896") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0004400, 0.0009480, 0.0020423, 0.0044000, 0.0094795, 0.0204230, 0.0440000");
                    values ("0.0117728, 0.0148131, 0.0209180, 0.0333890, 0.0596608, 0.1159011, 0.2368614", \
                            "0.0147685, 0.0179073, 0.0240325, 0.0366198, 0.0630089, 0.1193268, 0.2403497", \
                            "0.0185457, 0.0230561, 0.0303733, 0.0429905, 0.0694878, 0.1259070, 0.2470031", \
                            "0.0229139, 0.0292560, 0.0395733, 0.0554478, 0.0821054, 0.1385970, 0.2597690", \
                            "0.0276261, 0.0364139, 0.0508366, 0.0731768, 0.1065504, 0.1631769, 0.2843532", \
                            "0.0321996, 0.0441838, 0.0639983, 0.0950957, 0.1419434, 0.2109045, 0.3318465", \
                            "0.0353009, 0.0515179, 0.0784255, 0.1209890, 0.1861180, 0.2827230, 0.4240284");
                }
                fall_transition ("cibra_7x7_544896") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0004400, 0.0009480, 0.0020423, 0.0044000, 0.0094795, 0.0204230, 0.0440000");
                    values ("0.0055927, 0.0090272, 0.0164242, 0.0323757, 0.0667401, 0.1407770, 0.3002850", \
                            "0.0067574, 0.0095052, 0.0164282, 0.0323753, 0.0667401, 0.1407743, 0.3002838", \
                            "0.0100293, 0.0130727, 0.0185168, 0.0326743, 0.0667424, 0.1407785, 0.3002858", \
                            "0.0149340, 0.0191453, 0.0259371, 0.0375601, 0.0675846, 0.1407744, 0.3002873", \
                            "0.0225863, 0.0284395, 0.0378212, 0.0523466, 0.0772243, 0.1422136, 0.3002899", \
                            "0.0351228, 0.0429725, 0.0557893, 0.0757864, 0.1061151, 0.1597837, 0.3020643", \
                            "0.0565118, 0.0668446, 0.0838887, 0.1110075, 0.1526368, 0.2152329, 0.3324277");
                }
            }
        }
    }
    cell ("cibra_inv_1p2") {
        cell_leakage_power : 0.252955;
        leakage_power () { when : "!A"; value : 0.000126137; related_pg_pin : "VPWR"; }
        leakage_power () { when : "A"; value : 0.505783; related_pg_pin : "VPWR"; }
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; physical_connection : "device_layer"; }
        pg_pin ("VPB") { pg_type : "nwell"; voltage_name : "VPB"; physical_connection : "device_layer"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pin ("A") {
            direction : "input";
            capacitance : 0.0019310;
            rise_capacitance : 0.0019308;
            fall_capacitance : 0.0019311;
            max_transition : 0.5000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.0510000;
            max_transition : 0.5000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("cibra_7x7_42a56b") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0005100, 0.0010988, 0.0023672, 0.0051000, 0.0109876, 0.0236721, 0.0510000");
                    values ("0.0126073, 0.0162722, 0.0237729, 0.0391822, 0.0716189, 0.1409826, 0.2901101", \
                            "0.0162506, 0.0196955, 0.0270506, 0.0424936, 0.0750461, 0.1445116, 0.2937244", \
                            "0.0207881, 0.0258890, 0.0338877, 0.0491561, 0.0817405, 0.1513075, 0.3006167", \
                            "0.0263113, 0.0335874, 0.0451417, 0.0625580, 0.0949099, 0.1644741, 0.3138608", \
                            "0.0328005, 0.0429515, 0.0593944, 0.0842988, 0.1209036, 0.1901177, 0.3394261", \
                            "0.0408954, 0.0543154, 0.0768802, 0.1121754, 0.1642076, 0.2402677, 0.3889743", \
                            "0.0515624, 0.0688123, 0.0984241, 0.1466221, 0.2203123, 0.3272300, 0.4854092");
                }
                rise_transition ("cibra_7x7_42a56b") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0005100, 0.0010988, 0.0023672, 0.0051000, 0.0109876, 0.0236721, 0.0510000");
                    values ("0.0082156, 0.0130086, 0.0232957, 0.0454381, 0.0931226, 0.1958428, 0.4171461", \
                            "0.0096752, 0.0134967, 0.0232956, 0.0454357, 0.0931217, 0.1958442, 0.4171463", \
                            "0.0146420, 0.0177038, 0.0253147, 0.0454944, 0.0931220, 0.1958450, 0.4171478", \
                            "0.0208275, 0.0259227, 0.0339080, 0.0500275, 0.0933834, 0.1958468, 0.4171452", \
                            "0.0303586, 0.0376510, 0.0490400, 0.0663274, 0.1017115, 0.1961588, 0.4171431", \
                            "0.0445983, 0.0547678, 0.0712943, 0.0958020, 0.1318280, 0.2103595, 0.4172680", \
                            "0.0678563, 0.0808133, 0.1035100, 0.1391437, 0.1902405, 0.2651748, 0.4399570");
                }
                cell_fall ("cibra_7x7_42a56b") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0005100, 0.0010988, 0.0023672, 0.0051000, 0.0109876, 0.0236721, 0.0510000");
                    values ("0.0116666, 0.0146046, 0.0205079, 0.0325588, 0.0579209, 0.1121931, 0.2289110", \
                            "0.0146642, 0.0177170, 0.0236364, 0.0357996, 0.0612786, 0.1156302, 0.2324101", \
                            "0.0184091, 0.0228177, 0.0299808, 0.0421940, 0.0677785, 0.1222317, 0.2390859", \
                            "0.0226904, 0.0289194, 0.0390499, 0.0546267, 0.0804421, 0.1349660, 0.2518979", \
                            "0.0272184, 0.0358718, 0.0500800, 0.0720690, 0.1048513, 0.1596361, 0.2765691", \
                            "0.0314227, 0.0432517, 0.0627966, 0.0934850, 0.1396327, 0.2073922, 0.3242397", \
                            "0.0338805, 0.0498670, 0.0764162, 0.1184794, 0.1827869, 0.2779831, 0.4167707");
                }
                fall_transition ("cibra_7x7_42a56b") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0005100, 0.0010988, 0.0023672, 0.0051000, 0.0109876, 0.0236721, 0.0510000");
                    values ("0.0054934, 0.0088161, 0.0159767, 0.0314007, 0.0646392, 0.1362479, 0.2905187", \
                            "0.0066894, 0.0093383, 0.0159801, 0.0314016, 0.0646407, 0.1362487, 0.2905242", \
                            "0.0099566, 0.0129433, 0.0181699, 0.0317574, 0.0646385, 0.1362503, 0.2905198", \
                            "0.0148888, 0.0190010, 0.0256466, 0.0368446, 0.0656174, 0.1362522, 0.2905211", \
                            "0.0225883, 0.0283258, 0.0375228, 0.0517336, 0.0756615, 0.1379572, 0.2905216", \
                            "0.0352862, 0.0429363, 0.0555248, 0.0751408, 0.1048102, 0.1563124, 0.2927604", \
                            "0.0571184, 0.0671684, 0.0838487, 0.1104372, 0.1512846, 0.2124710, 0.3246926");
                }
            }
        }
    }
    cell ("cibra_inv_2") {
        cell_leakage_power : 0.30577;
        leakage_power () { when : "!A"; value : 0.000323716; related_pg_pin : "VPWR"; }
        leakage_power () { when : "A"; value : 0.611217; related_pg_pin : "VPWR"; }
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; physical_connection : "device_layer"; }
        pg_pin ("VPB") { pg_type : "nwell"; voltage_name : "VPB"; physical_connection : "device_layer"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pin ("A") {
            direction : "input";
            capacitance : 0.0031869;
            rise_capacitance : 0.0031871;
            fall_capacitance : 0.0031866;
            max_transition : 0.5000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.0860000;
            max_transition : 0.5000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("cibra_7x7_0317fa") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0008600, 0.0018528, 0.0039918, 0.0086000, 0.0185281, 0.0399177, 0.0860000");
                    values ("0.0125083, 0.0161598, 0.0236574, 0.0390963, 0.0716017, 0.1411012, 0.2905078", \
                            "0.0161994, 0.0196287, 0.0269716, 0.0424317, 0.0750507, 0.1446550, 0.2941503", \
                            "0.0208478, 0.0259289, 0.0338937, 0.0491609, 0.0817977, 0.1515022, 0.3010972", \
                            "0.0266438, 0.0338901, 0.0453874, 0.0627183, 0.0950924, 0.1647799, 0.3144489", \
                            "0.0337103, 0.0438197, 0.0601751, 0.0849390, 0.1213712, 0.1906622, 0.3402348", \
                            "0.0428935, 0.0562916, 0.0787679, 0.1138624, 0.1655806, 0.2413318, 0.3902389", \
                            "0.0556334, 0.0728752, 0.1024456, 0.1504514, 0.2236850, 0.3299528, 0.4876532");
                }
                rise_transition ("cibra_7x7_0317fa") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0008600, 0.0018528, 0.0039918, 0.0086000, 0.0185281, 0.0399177, 0.0860000");
                    values ("0.0080629, 0.0128267, 0.0230844, 0.0451611, 0.0927027, 0.1951204, 0.4157612", \
                            "0.0095363, 0.0133421, 0.0230869, 0.0451633, 0.0927043, 0.1951208, 0.4157611", \
                            "0.0144448, 0.0175225, 0.0251099, 0.0452156, 0.0927055, 0.1951217, 0.4157608", \
                            "0.0206795, 0.0257142, 0.0336213, 0.0496904, 0.0929538, 0.1951214, 0.4157619", \
                            "0.0302882, 0.0374811, 0.0487524, 0.0658253, 0.1011252, 0.1954014, 0.4157647", \
                            "0.0445712, 0.0546712, 0.0710748, 0.0952855, 0.1309068, 0.2092742, 0.4158457", \
                            "0.0678455, 0.0808235, 0.1034675, 0.1387704, 0.1892369, 0.2634403, 0.4379009");
                }
                cell_fall ("cibra_7x7_0317fa") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0008600, 0.0018528, 0.0039918, 0.0086000, 0.0185281, 0.0399177, 0.0860000");
                    values ("0.0111556, 0.0139334, 0.0195199, 0.0309336, 0.0549710, 0.1064193, 0.2170684", \
                            "0.0140852, 0.0170840, 0.0226823, 0.0342009, 0.0583461, 0.1098685, 0.2205774", \
                            "0.0176511, 0.0219823, 0.0289900, 0.0406364, 0.0648772, 0.1164926, 0.2272699", \
                            "0.0216504, 0.0277845, 0.0377242, 0.0529547, 0.0775938, 0.1292677, 0.2401139", \
                            "0.0256368, 0.0342079, 0.0482065, 0.0697689, 0.1017962, 0.1540132, 0.2648474", \
                            "0.0287534, 0.0405273, 0.0598973, 0.0901389, 0.1353776, 0.2015416, 0.3126335", \
                            "0.0290551, 0.0450276, 0.0714599, 0.1131546, 0.1765065, 0.2697759, 0.4051985");
                }
                fall_transition ("cibra_7x7_0317fa") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0008600, 0.0018528, 0.0039918, 0.0086000, 0.0185281, 0.0399177, 0.0860000");
                    values ("0.0051272, 0.0082359, 0.0149387, 0.0293984, 0.0605406, 0.1276417, 0.2722106", \
                            "0.0064973, 0.0088877, 0.0149792, 0.0293978, 0.0605420, 0.1276450, 0.2722105", \
                            "0.0096905, 0.0125529, 0.0174194, 0.0298937, 0.0605418, 0.1276446, 0.2722055", \
                            "0.0145843, 0.0185627, 0.0249195, 0.0353556, 0.0618048, 0.1276426, 0.2722135", \
                            "0.0221905, 0.0277767, 0.0366665, 0.0503068, 0.0725203, 0.1298508, 0.2722171", \
                            "0.0347261, 0.0422199, 0.0544759, 0.0734535, 0.1018864, 0.1494481, 0.2752264", \
                            "0.0562840, 0.0661234, 0.0824176, 0.1083473, 0.1478214, 0.2063791, 0.3095216");
                }
            }
        }
    }
    cell ("cibra_inv_6") {
        cell_leakage_power : 0.335576;
        leakage_power () { when : "!A"; value : 0.00232131; related_pg_pin : "VPWR"; }
        leakage_power () { when : "A"; value : 0.668831; related_pg_pin : "VPWR"; }
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; physical_connection : "device_layer"; }
        pg_pin ("VPB") { pg_type : "nwell"; voltage_name : "VPB"; physical_connection : "device_layer"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pin ("A") {
            direction : "input";
            capacitance : 0.0094929;
            rise_capacitance : 0.0094936;
            fall_capacitance : 0.0094921;
            max_transition : 0.5000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.2700000;
            max_transition : 0.5000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("cibra_7x7_fca88f") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0027000, 0.0058170, 0.0125323, 0.0270000, 0.0581697, 0.1253229, 0.2700000");
                    values ("0.0124629, 0.0161480, 0.0237322, 0.0393845, 0.0723645, 0.1428845, 0.2944874", \
                            "0.0162688, 0.0197372, 0.0271708, 0.0428420, 0.0759359, 0.1465641, 0.2982591", \
                            "0.0213383, 0.0263910, 0.0343266, 0.0498109, 0.0829192, 0.1536521, 0.3054501", \
                            "0.0279641, 0.0351785, 0.0465870, 0.0638080, 0.0966689, 0.1673875, 0.3192681", \
                            "0.0366684, 0.0467640, 0.0630134, 0.0875460, 0.1237974, 0.1941416, 0.3459394", \
                            "0.0489722, 0.0624077, 0.0848305, 0.1196497, 0.1708399, 0.2464448, 0.3976229", \
                            "0.0677252, 0.0850278, 0.1146145, 0.1624686, 0.2350681, 0.3402013, 0.4981778");
                }
                rise_transition ("cibra_7x7_fca88f") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0027000, 0.0058170, 0.0125323, 0.0270000, 0.0581697, 0.1253229, 0.2700000");
                    values ("0.0078835, 0.0126891, 0.0230228, 0.0452667, 0.0931806, 0.1963918, 0.4187550", \
                            "0.0092620, 0.0131419, 0.0230230, 0.0452699, 0.0931805, 0.1963922, 0.4187521", \
                            "0.0139637, 0.0170709, 0.0248341, 0.0452778, 0.0931814, 0.1963949, 0.4187562", \
                            "0.0200772, 0.0250386, 0.0328259, 0.0493128, 0.0933175, 0.1963937, 0.4187518", \
                            "0.0294358, 0.0365758, 0.0476608, 0.0644620, 0.1006135, 0.1965085, 0.4187513", \
                            "0.0431751, 0.0533016, 0.0695020, 0.0933227, 0.1285653, 0.2087215, 0.4187631", \
                            "0.0652170, 0.0784080, 0.1010198, 0.1359195, 0.1855442, 0.2593554, 0.4376712");
                }
                cell_fall ("cibra_7x7_fca88f") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0027000, 0.0058170, 0.0125323, 0.0270000, 0.0581697, 0.1253229, 0.2700000");
                    values ("0.0106634, 0.0133923, 0.0188911, 0.0301578, 0.0539263, 0.1048275, 0.2143130", \
                            "0.0133293, 0.0164306, 0.0219379, 0.0333001, 0.0571664, 0.1081346, 0.2176773", \
                            "0.0163443, 0.0207518, 0.0278827, 0.0394859, 0.0634352, 0.1144854, 0.2240906", \
                            "0.0193901, 0.0255869, 0.0356373, 0.0510703, 0.0756412, 0.1267351, 0.2363976", \
                            "0.0217151, 0.0302993, 0.0443544, 0.0660767, 0.0984793, 0.1504674, 0.2601007", \
                            "0.0218004, 0.0335277, 0.0528639, 0.0831434, 0.1286548, 0.1955490, 0.3059130", \
                            "0.0164059, 0.0323008, 0.0585942, 0.1001125, 0.1634811, 0.2572887, 0.3942444");
                }
                fall_transition ("cibra_7x7_fca88f") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0027000, 0.0058170, 0.0125323, 0.0270000, 0.0581697, 0.1253229, 0.2700000");
                    values ("0.0049684, 0.0080360, 0.0146537, 0.0289132, 0.0596451, 0.1258550, 0.2684969", \
                            "0.0066041, 0.0088825, 0.0147696, 0.0289172, 0.0596449, 0.1258521, 0.2684968", \
                            "0.0097461, 0.0126440, 0.0175060, 0.0296048, 0.0596463, 0.1258579, 0.2684953", \
                            "0.0145185, 0.0185818, 0.0250854, 0.0355350, 0.0612559, 0.1258563, 0.2684981", \
                            "0.0218376, 0.0275320, 0.0366226, 0.0505658, 0.0727511, 0.1286456, 0.2684980", \
                            "0.0337540, 0.0413711, 0.0538845, 0.0732621, 0.1023434, 0.1496546, 0.2724289", \
                            "0.0541817, 0.0640812, 0.0806753, 0.1070975, 0.1474652, 0.2073699, 0.3093409");
                }
            }
        }
    }
    cell ("cibra_nand2_1") {
        cell_leakage_power : 0.190193;
        leakage_power () { when : "!A&!B"; value : 6.05141e-05; related_pg_pin : "VPWR"; }
        leakage_power () { when : "!A&B"; value : 0.00024052; related_pg_pin : "VPWR"; }
        leakage_power () { when : "A&!B"; value : 0.000222759; related_pg_pin : "VPWR"; }
        leakage_power () { when : "A&B"; value : 0.760247; related_pg_pin : "VPWR"; }
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; physical_connection : "device_layer"; }
        pg_pin ("VPB") { pg_type : "nwell"; voltage_name : "VPB"; physical_connection : "device_layer"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pin ("A") {
            direction : "input";
            capacitance : 0.0020010;
            rise_capacitance : 0.0020011;
            fall_capacitance : 0.0020009;
            max_transition : 0.5000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0019543;
            rise_capacitance : 0.0019737;
            fall_capacitance : 0.0019350;
            max_transition : 0.5000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            max_capacitance : 0.0440000;
            max_transition : 0.5000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("cibra_7x7_544896") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0004400, 0.0009480, 0.0020423, 0.0044000, 0.0094795, 0.0204230, 0.0440000");
                    values ("0.0155466, 0.0194505, 0.0273907, 0.0434220, 0.0766467, 0.1472499, 0.2987568", \
                            "0.0189700, 0.0226426, 0.0304086, 0.0465062, 0.0799553, 0.1507483, 0.3023989", \
                            "0.0248952, 0.0294103, 0.0370077, 0.0528933, 0.0864365, 0.1574534, 0.3092863", \
                            "0.0321864, 0.0385347, 0.0492036, 0.0660937, 0.0993768, 0.1704807, 0.3225150", \
                            "0.0413375, 0.0502333, 0.0653332, 0.0891264, 0.1252951, 0.1960372, 0.3480954", \
                            "0.0534434, 0.0653053, 0.0860622, 0.1196282, 0.1703822, 0.2463798, 0.3978574", \
                            "0.0707882, 0.0861027, 0.1133414, 0.1590231, 0.2305073, 0.3359857, 0.4950377");
                }
                rise_transition ("cibra_7x7_544896") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0004400, 0.0009480, 0.0020423, 0.0044000, 0.0094795, 0.0204230, 0.0440000");
                    values ("0.0111230, 0.0159969, 0.0264913, 0.0490863, 0.0977577, 0.2026024, 0.4284777", \
                            "0.0115935, 0.0160054, 0.0264926, 0.0490889, 0.0977555, 0.2026023, 0.4284785", \
                            "0.0159934, 0.0191569, 0.0276372, 0.0490888, 0.0977553, 0.2025999, 0.4284792", \
                            "0.0232446, 0.0278120, 0.0350968, 0.0525299, 0.0977806, 0.2026017, 0.4284762", \
                            "0.0334844, 0.0399259, 0.0506317, 0.0674733, 0.1049119, 0.2026876, 0.4284793", \
                            "0.0483946, 0.0574587, 0.0728879, 0.0968211, 0.1331420, 0.2152702, 0.4284871", \
                            "0.0718718, 0.0835424, 0.1046935, 0.1391644, 0.1903058, 0.2671512, 0.4487587");
                }
                cell_fall ("cibra_7x7_544896") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0004400, 0.0009480, 0.0020423, 0.0044000, 0.0094795, 0.0204230, 0.0440000");
                    values ("0.0140492, 0.0170009, 0.0229918, 0.0352886, 0.0611977, 0.1166367, 0.2358569", \
                            "0.0168606, 0.0197836, 0.0258224, 0.0382437, 0.0642757, 0.1197980, 0.2390823", \
                            "0.0209347, 0.0249055, 0.0316910, 0.0441373, 0.0702864, 0.1259173, 0.2452789", \
                            "0.0254352, 0.0309583, 0.0404452, 0.0557431, 0.0820447, 0.1377537, 0.2571970", \
                            "0.0299084, 0.0374984, 0.0506453, 0.0719129, 0.1047579, 0.1607327, 0.2801753", \
                            "0.0333705, 0.0436719, 0.0615843, 0.0909121, 0.1364716, 0.2051957, 0.3246384", \
                            "0.0334935, 0.0473968, 0.0715995, 0.1114224, 0.1740968, 0.2692089, 0.4110403");
                }
                fall_transition ("cibra_7x7_544896") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0004400, 0.0009480, 0.0020423, 0.0044000, 0.0094795, 0.0204230, 0.0440000");
                    values ("0.0086397, 0.0120855, 0.0195012, 0.0354446, 0.0697604, 0.1436689, 0.3028887", \
                            "0.0092723, 0.0122987, 0.0194991, 0.0354460, 0.0697613, 0.1436677, 0.3028860", \
                            "0.0126251, 0.0155428, 0.0212485, 0.0356721, 0.0697601, 0.1436688, 0.3028878", \
                            "0.0173461, 0.0212823, 0.0283063, 0.0404291, 0.0706490, 0.1436670, 0.3028879", \
                            "0.0253959, 0.0305496, 0.0395026, 0.0544440, 0.0804716, 0.1454101, 0.3028930", \
                            "0.0386565, 0.0454764, 0.0572730, 0.0767274, 0.1080961, 0.1637337, 0.3053320", \
                            "0.0610195, 0.0700489, 0.0855843, 0.1112065, 0.1523256, 0.2174711, 0.3376753");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("cibra_7x7_544896") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0004400, 0.0009480, 0.0020423, 0.0044000, 0.0094795, 0.0204230, 0.0440000");
                    values ("0.0233353, 0.0269670, 0.0344757, 0.0501035, 0.0831081, 0.1536256, 0.3051089", \
                            "0.0265171, 0.0301529, 0.0377037, 0.0534247, 0.0865419, 0.1571546, 0.3087231", \
                            "0.0333611, 0.0369107, 0.0443869, 0.0600984, 0.0932919, 0.1640098, 0.3156724", \
                            "0.0448242, 0.0494319, 0.0579150, 0.0734872, 0.1065727, 0.1773184, 0.3290613", \
                            "0.0597871, 0.0662576, 0.0781872, 0.0986539, 0.1327591, 0.2032406, 0.3549223", \
                            "0.0790981, 0.0880327, 0.1047487, 0.1336709, 0.1802035, 0.2539059, 0.4050494", \
                            "0.1051611, 0.1169576, 0.1394333, 0.1793787, 0.2450331, 0.3457338, 0.5026030");
                }
                rise_transition ("cibra_7x7_544896") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0004400, 0.0009480, 0.0020423, 0.0044000, 0.0094795, 0.0204230, 0.0440000");
                    values ("0.0173763, 0.0222722, 0.0328012, 0.0554561, 0.1042231, 0.2091980, 0.4352195", \
                            "0.0173720, 0.0222747, 0.0327999, 0.0554560, 0.1042236, 0.2091985, 0.4352180", \
                            "0.0190355, 0.0233111, 0.0330414, 0.0554576, 0.1042249, 0.2091976, 0.4352161", \
                            "0.0264739, 0.0302926, 0.0382216, 0.0575384, 0.1042298, 0.2092005, 0.4352219", \
                            "0.0378555, 0.0434535, 0.0533884, 0.0701935, 0.1098961, 0.2092114, 0.4352202", \
                            "0.0545300, 0.0626227, 0.0767489, 0.0995564, 0.1359113, 0.2204690, 0.4352223", \
                            "0.0779617, 0.0894991, 0.1098439, 0.1429857, 0.1929613, 0.2701883, 0.4542878");
                }
                cell_fall ("cibra_7x7_544896") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0004400, 0.0009480, 0.0020423, 0.0044000, 0.0094795, 0.0204230, 0.0440000");
                    values ("0.0177161, 0.0205938, 0.0264663, 0.0386508, 0.0644911, 0.1198991, 0.2391006", \
                            "0.0204598, 0.0233729, 0.0293291, 0.0416310, 0.0675704, 0.1230475, 0.2423346", \
                            "0.0247691, 0.0281285, 0.0344560, 0.0468730, 0.0729425, 0.1285134, 0.2478538", \
                            "0.0303671, 0.0346906, 0.0425236, 0.0565593, 0.0829863, 0.1387281, 0.2581760", \
                            "0.0364300, 0.0425268, 0.0532764, 0.0712369, 0.1016047, 0.1581528, 0.2778407", \
                            "0.0412145, 0.0499665, 0.0652721, 0.0903290, 0.1297858, 0.1944038, 0.3153505", \
                            "0.0415266, 0.0541555, 0.0760078, 0.1114656, 0.1663887, 0.2500691, 0.3860443");
                }
                fall_transition ("cibra_7x7_544896") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0004400, 0.0009480, 0.0020423, 0.0044000, 0.0094795, 0.0204230, 0.0440000");
                    values ("0.0086639, 0.0120982, 0.0195022, 0.0354449, 0.0697599, 0.1436696, 0.3028884", \
                            "0.0088054, 0.0121517, 0.0195113, 0.0354444, 0.0697592, 0.1436699, 0.3028863", \
                            "0.0107788, 0.0136144, 0.0202844, 0.0355445, 0.0697596, 0.1436715, 0.3028829", \
                            "0.0147926, 0.0179544, 0.0244294, 0.0380663, 0.0703368, 0.1436736, 0.3028867", \
                            "0.0222012, 0.0259577, 0.0331534, 0.0470856, 0.0758921, 0.1449005, 0.3028936", \
                            "0.0350363, 0.0396639, 0.0484953, 0.0645130, 0.0942041, 0.1557401, 0.3048115", \
                            "0.0579248, 0.0634310, 0.0742387, 0.0939734, 0.1285120, 0.1914684, 0.3242901");
                }
            }
        }
    }
    cell ("cibra_nor2_1") {
        cell_leakage_power : 0.225233;
        leakage_power () { when : "!A&!B"; value : 0.000144772; related_pg_pin : "VPWR"; }
        leakage_power () { when : "!A&B"; value : 0.256898; related_pg_pin : "VPWR"; }
        leakage_power () { when : "A&!B"; value : 0.636805; related_pg_pin : "VPWR"; }
        leakage_power () { when : "A&B"; value : 0.00708539; related_pg_pin : "VPWR"; }
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; physical_connection : "device_layer"; }
        pg_pin ("VPB") { pg_type : "nwell"; voltage_name : "VPB"; physical_connection : "device_layer"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pin ("A") {
            direction : "input";
            capacitance : 0.0027204;
            rise_capacitance : 0.0027203;
            fall_capacitance : 0.0027204;
            max_transition : 0.5000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0026680;
            rise_capacitance : 0.0026680;
            fall_capacitance : 0.0026680;
            max_transition : 0.5000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B)";
            max_capacitance : 0.0440000;
            max_transition : 0.5000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("cibra_7x7_544896") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0004400, 0.0009480, 0.0020423, 0.0044000, 0.0094795, 0.0204230, 0.0440000");
                    values ("0.0156846, 0.0193614, 0.0268305, 0.0420439, 0.0738622, 0.1417258, 0.2875191", \
                            "0.0185238, 0.0219532, 0.0292948, 0.0445832, 0.0765581, 0.1445494, 0.2904362", \
                            "0.0232086, 0.0275880, 0.0349888, 0.0500660, 0.0820995, 0.1502240, 0.2962268", \
                            "0.0282787, 0.0343236, 0.0447536, 0.0616495, 0.0933455, 0.1614563, 0.3075458", \
                            "0.0337319, 0.0419593, 0.0563360, 0.0797353, 0.1161109, 0.1836654, 0.3295943", \
                            "0.0395343, 0.0502509, 0.0694200, 0.1014305, 0.1516000, 0.2278084, 0.3727281", \
                            "0.0453739, 0.0590684, 0.0838023, 0.1260975, 0.1945203, 0.2993333, 0.4577443");
                }
                rise_transition ("cibra_7x7_544896") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0004400, 0.0009480, 0.0020423, 0.0044000, 0.0094795, 0.0204230, 0.0440000");
                    values ("0.0153305, 0.0199385, 0.0297338, 0.0506142, 0.0953424, 0.1915188, 0.3986034", \
                            "0.0156650, 0.0197688, 0.0296024, 0.0505897, 0.0953420, 0.1915168, 0.3986004", \
                            "0.0202812, 0.0232561, 0.0310797, 0.0504560, 0.0953323, 0.1915196, 0.3986040", \
                            "0.0254851, 0.0312337, 0.0393098, 0.0549887, 0.0956402, 0.1915208, 0.3986032", \
                            "0.0341308, 0.0405137, 0.0520330, 0.0714152, 0.1047316, 0.1921891, 0.3986059", \
                            "0.0491612, 0.0573332, 0.0719043, 0.0962690, 0.1356536, 0.2086323, 0.3993026", \
                            "0.0741192, 0.0843160, 0.1031353, 0.1353742, 0.1863989, 0.2659581, 0.4271571");
                }
                cell_fall ("cibra_7x7_544896") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0004400, 0.0009480, 0.0020423, 0.0044000, 0.0094795, 0.0204230, 0.0440000");
                    values ("0.0169433, 0.0202646, 0.0269277, 0.0400836, 0.0668818, 0.1234395, 0.2445664", \
                            "0.0196653, 0.0228971, 0.0295585, 0.0429586, 0.0700994, 0.1269148, 0.2482150", \
                            "0.0248752, 0.0286341, 0.0352825, 0.0486802, 0.0761361, 0.1332935, 0.2548376", \
                            "0.0311273, 0.0363734, 0.0455680, 0.0605504, 0.0880025, 0.1454944, 0.2673605", \
                            "0.0383530, 0.0456374, 0.0584416, 0.0793896, 0.1118282, 0.1692956, 0.2914511", \
                            "0.0467034, 0.0565916, 0.0740917, 0.1030717, 0.1483001, 0.2162601, 0.3381959", \
                            "0.0562927, 0.0695438, 0.0930166, 0.1322301, 0.1945765, 0.2892709, 0.4295488");
                }
                fall_transition ("cibra_7x7_544896") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0004400, 0.0009480, 0.0020423, 0.0044000, 0.0094795, 0.0204230, 0.0440000");
                    values ("0.0081933, 0.0116218, 0.0190250, 0.0349698, 0.0693350, 0.1433696, 0.3028776", \
                            "0.0082167, 0.0116244, 0.0190231, 0.0349731, 0.0693351, 0.1433679, 0.3028779", \
                            "0.0110995, 0.0135683, 0.0197231, 0.0349731, 0.0693370, 0.1433697, 0.3028791", \
                            "0.0164534, 0.0200185, 0.0262097, 0.0381977, 0.0695391, 0.1433735, 0.3028739", \
                            "0.0247165, 0.0298098, 0.0384241, 0.0522526, 0.0775413, 0.1441003, 0.3028844", \
                            "0.0376842, 0.0446298, 0.0566471, 0.0759396, 0.1056240, 0.1599970, 0.3040351", \
                            "0.0598199, 0.0687917, 0.0845809, 0.1109108, 0.1521051, 0.2142870, 0.3326548");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("cibra_7x7_544896") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0004400, 0.0009480, 0.0020423, 0.0044000, 0.0094795, 0.0204230, 0.0440000");
                    values ("0.0240664, 0.0275909, 0.0348140, 0.0498269, 0.0815915, 0.1495058, 0.2954142", \
                            "0.0277152, 0.0312224, 0.0384459, 0.0535004, 0.0853290, 0.1533015, 0.2992606", \
                            "0.0338239, 0.0375190, 0.0447849, 0.0598299, 0.0917042, 0.1597531, 0.3057888", \
                            "0.0411878, 0.0459987, 0.0549586, 0.0710606, 0.1029525, 0.1710632, 0.3171695", \
                            "0.0500273, 0.0566992, 0.0684115, 0.0885689, 0.1237957, 0.1920558, 0.3382923", \
                            "0.0583850, 0.0680615, 0.0849402, 0.1124291, 0.1567120, 0.2317638, 0.3783841", \
                            "0.0660309, 0.0793248, 0.1028907, 0.1417792, 0.2022285, 0.2965108, 0.4546752");
                }
                rise_transition ("cibra_7x7_544896") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0004400, 0.0009480, 0.0020423, 0.0044000, 0.0094795, 0.0204230, 0.0440000");
                    values ("0.0159104, 0.0203062, 0.0298935, 0.0506435, 0.0953429, 0.1915177, 0.3985993", \
                            "0.0160181, 0.0203758, 0.0299212, 0.0506505, 0.0953441, 0.1915189, 0.3986011", \
                            "0.0176337, 0.0214899, 0.0303465, 0.0507210, 0.0953456, 0.1915199, 0.3986032", \
                            "0.0235729, 0.0270262, 0.0345179, 0.0528991, 0.0955179, 0.1915184, 0.3986016", \
                            "0.0336254, 0.0372217, 0.0452582, 0.0621886, 0.1005636, 0.1919928, 0.3986068", \
                            "0.0522118, 0.0560490, 0.0645969, 0.0825005, 0.1192955, 0.2014323, 0.3992203", \
                            "0.0825171, 0.0868818, 0.0969461, 0.1177403, 0.1579206, 0.2368206, 0.4155383");
                }
                cell_fall ("cibra_7x7_544896") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0004400, 0.0009480, 0.0020423, 0.0044000, 0.0094795, 0.0204230, 0.0440000");
                    values ("0.0301906, 0.0333189, 0.0397002, 0.0527188, 0.0796740, 0.1365308, 0.2579566", \
                            "0.0329406, 0.0361113, 0.0425670, 0.0556871, 0.0827404, 0.1396746, 0.2611638", \
                            "0.0388182, 0.0420121, 0.0485297, 0.0617632, 0.0889639, 0.1460306, 0.2676197", \
                            "0.0509168, 0.0543217, 0.0608439, 0.0739949, 0.1012909, 0.1585044, 0.2802249", \
                            "0.0676982, 0.0723498, 0.0812941, 0.0975019, 0.1256396, 0.1828323, 0.3046375", \
                            "0.0887867, 0.0951213, 0.1073843, 0.1297958, 0.1681496, 0.2303826, 0.3519319", \
                            "0.1143842, 0.1229726, 0.1396382, 0.1703992, 0.2235470, 0.3097612, 0.4439045");
                }
                fall_transition ("cibra_7x7_544896") {
                    index_1 ("0.0100000, 0.0191938, 0.0368403, 0.0707107, 0.1357209, 0.2605004, 0.5000000");
                    index_2 ("0.0004400, 0.0009480, 0.0020423, 0.0044000, 0.0094795, 0.0204230, 0.0440000");
                    values ("0.0183191, 0.0220302, 0.0297434, 0.0459386, 0.0804624, 0.1546563, 0.3143763", \
                            "0.0183162, 0.0220306, 0.0297449, 0.0459409, 0.0804636, 0.1546548, 0.3143734", \
                            "0.0182782, 0.0219240, 0.0296735, 0.0459313, 0.0804633, 0.1546570, 0.3143734", \
                            "0.0227763, 0.0257610, 0.0322881, 0.0469288, 0.0804610, 0.1546605, 0.3143776", \
                            "0.0329125, 0.0369732, 0.0443900, 0.0572935, 0.0856353, 0.1549174, 0.3143779", \
                            "0.0482175, 0.0539046, 0.0641904, 0.0817709, 0.1104147, 0.1680407, 0.3150840", \
                            "0.0708470, 0.0788319, 0.0933929, 0.1181110, 0.1576427, 0.2189436, 0.3410965");
                }
            }
        }
    }
}
