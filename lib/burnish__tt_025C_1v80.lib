/* burnish__tt_025C_1v80, written by char/characterise.tcl from ngspice runs on extracted netlists */
library ("burnish__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000, "pf");
    default_max_transition : 1.5000000;
    nom_process : 1.0000000;
    nom_temperature : 25.0000000;
    nom_voltage : 1.80;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000;
        temperature : 25.0000000;
        voltage : 1.80;
    }
    voltage_map ("VGND", 0.0000000);
    voltage_map ("VNB", 0.0000000);
    voltage_map ("VPB", 1.80);
    voltage_map ("VPWR", 1.80);
    input_threshold_pct_fall : 50.0000000;
    input_threshold_pct_rise : 50.0000000;
    output_threshold_pct_fall : 50.0000000;
    output_threshold_pct_rise : 50.0000000;
    slew_derate_from_library : 1.0000000;
    slew_lower_threshold_pct_fall : 20.0000000;
    slew_lower_threshold_pct_rise : 20.0000000;
    slew_upper_threshold_pct_fall : 80.0000000;
    slew_upper_threshold_pct_rise : 80.0000000;
    lu_table_template ("delay_template") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("energy_template") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("burnish__buf_4") {
        leakage_power () {
            value : 0.2581400;
            when : "A";
        }
        leakage_power () {
            value : 1.2169700;
            when : "!A";
        }
        area : 7.5072;
        cell_leakage_power : 1.2169700;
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
        pin ("A") {
            capacitance : 0.0017337;
            direction : "input";
            fall_capacitance : 0.0017312;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0017362;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            max_capacitance : 0.4600000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0157607, 0.0158418, 0.0160340, 0.0166284, 0.0173936, 0.0178393, 0.0180080", \
                        "0.0156744, 0.0156987, 0.0159259, 0.0165146, 0.0172867, 0.0177403, 0.0179107", \
                        "0.0155689, 0.0155915, 0.0157942, 0.0163117, 0.0170712, 0.0175908, 0.0177973", \
                        "0.0157065, 0.0156769, 0.0157313, 0.0160119, 0.0166620, 0.0172919, 0.0175992", \
                        "0.0165417, 0.0164338, 0.0163046, 0.0162819, 0.0166513, 0.0172827, 0.0176998", \
                        "0.0190875, 0.0188790, 0.0185052, 0.0180775, 0.0179688, 0.0183731, 0.0188460", \
                        "0.0262852, 0.0258206, 0.0250360, 0.0240404, 0.0231648, 0.0229638, 0.0232801");
                }
                fall_power ("energy_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0212095, 0.0211771, 0.0212852, 0.0218593, 0.0225008, 0.0228430, 0.0229700", \
                        "0.0211216, 0.0210123, 0.0211148, 0.0217100, 0.0223607, 0.0226998, 0.0228258", \
                        "0.0209547, 0.0208438, 0.0209372, 0.0215100, 0.0221679, 0.0225337, 0.0226705", \
                        "0.0209294, 0.0208007, 0.0208173, 0.0212806, 0.0219776, 0.0224517, 0.0226466", \
                        "0.0222405, 0.0219667, 0.0216093, 0.0216618, 0.0222333, 0.0228079, 0.0230935", \
                        "0.0261734, 0.0256306, 0.0245939, 0.0238239, 0.0239508, 0.0244573, 0.0248101", \
                        "0.0346434, 0.0338892, 0.0321871, 0.0300058, 0.0292219, 0.0293899, 0.0297268");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0605206, 0.0641056, 0.0734930, 0.0975646, 0.1658460, 0.3752580, 1.0267300", \
                        "0.0647478, 0.0683567, 0.0777283, 0.1017670, 0.1700810, 0.3794970, 1.0309700", \
                        "0.0746430, 0.0782491, 0.0875884, 0.1115520, 0.1798430, 0.3893290, 1.0408400", \
                        "0.0953489, 0.0990828, 0.1086400, 0.1325990, 0.2007120, 0.4102860, 1.0619000", \
                        "0.1202160, 0.1247990, 0.1360680, 0.1617290, 0.2301280, 0.4394930, 1.0911200", \
                        "0.1404200, 0.1458950, 0.1597800, 0.1895430, 0.2593760, 0.4684800, 1.1199100", \
                        "0.1368740, 0.1431320, 0.1598700, 0.1972570, 0.2737030, 0.4835270, 1.1348100");
                }
                cell_fall ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0813140, 0.0848868, 0.0940893, 0.1147930, 0.1605480, 0.2804760, 0.6452130", \
                        "0.0861877, 0.0897525, 0.0989573, 0.1196670, 0.1654300, 0.2853640, 0.6501010", \
                        "0.0979509, 0.1015480, 0.1107050, 0.1313820, 0.1771470, 0.2970950, 0.6618410", \
                        "0.1263500, 0.1299290, 0.1390360, 0.1596540, 0.2054690, 0.3254890, 0.6902700", \
                        "0.1823150, 0.1862880, 0.1964490, 0.2188650, 0.2662550, 0.3865820, 0.7513230", \
                        "0.2672170, 0.2720250, 0.2843160, 0.3115460, 0.3655490, 0.4893860, 0.8540010", \
                        "0.4052510, 0.4108850, 0.4254530, 0.4583320, 0.5234550, 0.6551860, 1.0205000");
                }
                rise_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0183651, 0.0214079, 0.0305120, 0.0598521, 0.1577320, 0.4688160, 1.4397300", \
                        "0.0185365, 0.0215278, 0.0305804, 0.0598804, 0.1577100, 0.4688140, 1.4397400", \
                        "0.0185534, 0.0215245, 0.0305914, 0.0599193, 0.1577200, 0.4688160, 1.4397400", \
                        "0.0200713, 0.0232867, 0.0319166, 0.0604828, 0.1577970, 0.4688200, 1.4397400", \
                        "0.0258225, 0.0294281, 0.0380713, 0.0644941, 0.1588900, 0.4688600, 1.4397400", \
                        "0.0336170, 0.0378705, 0.0483984, 0.0737412, 0.1622740, 0.4696940, 1.4398200", \
                        "0.0453625, 0.0504230, 0.0639585, 0.0926087, 0.1737350, 0.4728530, 1.4407800");
                }
                fall_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0182276, 0.0208105, 0.0273514, 0.0437053, 0.0894622, 0.2375620, 0.7168350", \
                        "0.0182698, 0.0208813, 0.0272573, 0.0437269, 0.0894917, 0.2375510, 0.7168400", \
                        "0.0182017, 0.0207202, 0.0273686, 0.0437835, 0.0895063, 0.2375660, 0.7168370", \
                        "0.0183637, 0.0207330, 0.0274881, 0.0439725, 0.0895874, 0.2375730, 0.7168340", \
                        "0.0238388, 0.0262427, 0.0328237, 0.0485973, 0.0920137, 0.2379580, 0.7168450", \
                        "0.0340873, 0.0368845, 0.0443512, 0.0617944, 0.1033370, 0.2426460, 0.7172270", \
                        "0.0482437, 0.0513752, 0.0599989, 0.0805593, 0.1240810, 0.2532840, 0.7199290");
                }
            }
        }
    }
    cell ("burnish__inv_2") {
        leakage_power () {
            value : 0.8081590;
            when : "A";
        }
        leakage_power () {
            value : 0.0106535;
            when : "!A";
        }
        area : 5.0048;
        cell_leakage_power : 0.8081590;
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
        pin ("A") {
            capacitance : 0.0040130;
            direction : "input";
            fall_capacitance : 0.0040033;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0040227;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.3100000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014601, 0.0042635, 0.0124499, 0.0363550, 0.1061605, 0.3100000");
                    values("0.0099306, 0.0101582, 0.0105707, 0.0109746, 0.0112056, 0.0113023, 0.0113381", \
                        "0.0097546, 0.0098456, 0.0101391, 0.0105943, 0.0109775, 0.0111691, 0.0112445", \
                        "0.0100077, 0.0099956, 0.0100305, 0.0103043, 0.0107360, 0.0110592, 0.0112103", \
                        "0.0109515, 0.0108389, 0.0106637, 0.0104988, 0.0106117, 0.0109296, 0.0111616", \
                        "0.0136534, 0.0133692, 0.0128508, 0.0120980, 0.0113599, 0.0110807, 0.0111615", \
                        "0.0205916, 0.0200320, 0.0189331, 0.0172434, 0.0150395, 0.0129578, 0.0118308", \
                        "0.0374590, 0.0365879, 0.0346366, 0.0312731, 0.0266434, 0.0209924, 0.0159631");
                }
                fall_power ("energy_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014601, 0.0042635, 0.0124499, 0.0363550, 0.1061605, 0.3100000");
                    values("-0.0029269, -0.0027687, -0.0024383, -0.0022113, -0.0021013, -0.0020603, -0.0020463", \
                        "-0.0032544, -0.0031414, -0.0028092, -0.0024106, -0.0021840, -0.0020902, -0.0020566", \
                        "-0.0035079, -0.0034430, -0.0031555, -0.0027162, -0.0023406, -0.0021570, -0.0020863", \
                        "-0.0029832, -0.0030931, -0.0031518, -0.0029358, -0.0025330, -0.0022487, -0.0021215", \
                        "-0.0005397, -0.0009671, -0.0017182, -0.0023775, -0.0024659, -0.0022743, -0.0021362", \
                        "0.0062693, 0.0054826, 0.0038206, 0.0012686, -0.0008126, -0.0016308, -0.0018811", \
                        "0.0230602, 0.0219135, 0.0192336, 0.0141271, 0.0072015, 0.0022031, -0.0001412");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014601, 0.0042635, 0.0124499, 0.0363550, 0.1061605, 0.3100000");
                    values("0.0139266, 0.0172809, 0.0266280, 0.0529202, 0.1280600, 0.3464460, 0.9837100", \
                        "0.0190652, 0.0222178, 0.0313707, 0.0577171, 0.1331010, 0.3516440, 0.9889770", \
                        "0.0266922, 0.0319691, 0.0434742, 0.0693907, 0.1447500, 0.3634880, 1.0009400", \
                        "0.0383975, 0.0461888, 0.0636409, 0.0974953, 0.1723270, 0.3909170, 1.0284600", \
                        "0.0594674, 0.0698690, 0.0945315, 0.1456150, 0.2380760, 0.4551430, 1.0922000", \
                        "0.1011520, 0.1149490, 0.1476990, 0.2192970, 0.3591470, 0.6066230, 1.2406500", \
                        "0.1873510, 0.2055810, 0.2493820, 0.3449540, 0.5430670, 0.9144230, 1.5888100");
                }
                cell_fall ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014601, 0.0042635, 0.0124499, 0.0363550, 0.1061605, 0.3100000");
                    values("0.0100060, 0.0118755, 0.0171468, 0.0316713, 0.0736028, 0.1957400, 0.5522900", \
                        "0.0125967, 0.0153273, 0.0211907, 0.0358804, 0.0779106, 0.2000970, 0.5566620", \
                        "0.0144784, 0.0186785, 0.0278903, 0.0457013, 0.0878215, 0.2100780, 0.5666730", \
                        "0.0138591, 0.0200332, 0.0338594, 0.0613009, 0.1108390, 0.2330680, 0.5896750", \
                        "0.0061481, 0.0150925, 0.0353162, 0.0761034, 0.1513830, 0.2864290, 0.6428000", \
                        "-0.0203700, -0.0075112, 0.0217877, 0.0812564, 0.1932660, 0.3929040, 0.7659390", \
                        "-0.0926871, -0.0748640, -0.0332610, 0.0526922, 0.2162610, 0.5145900, 1.0368700");
                }
                rise_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014601, 0.0042635, 0.0124499, 0.0363550, 0.1061605, 0.3100000");
                    values("0.0098934, 0.0141256, 0.0273408, 0.0653586, 0.1767470, 0.5020800, 1.4520400", \
                        "0.0119335, 0.0154722, 0.0272821, 0.0653688, 0.1767610, 0.5020770, 1.4520500", \
                        "0.0193838, 0.0231196, 0.0319014, 0.0656727, 0.1767610, 0.5020810, 1.4520400", \
                        "0.0287975, 0.0350529, 0.0484235, 0.0763344, 0.1770030, 0.5020810, 1.4520400", \
                        "0.0441488, 0.0530264, 0.0738625, 0.1138420, 0.1975560, 0.5020790, 1.4520400", \
                        "0.0745605, 0.0857292, 0.1135080, 0.1745070, 0.2835460, 0.5356100, 1.4520500", \
                        "0.1401420, 0.1532370, 0.1875490, 0.2686910, 0.4363010, 0.7229380, 1.4962700");
                }
                fall_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014601, 0.0042635, 0.0124499, 0.0363550, 0.1061605, 0.3100000");
                    values("0.0055061, 0.0070690, 0.0137302, 0.0324478, 0.0874869, 0.2486440, 0.7192390", \
                        "0.0083200, 0.0096085, 0.0147934, 0.0324644, 0.0875289, 0.2486430, 0.7192360", \
                        "0.0126008, 0.0154576, 0.0213623, 0.0356812, 0.0875325, 0.2486430, 0.7192350", \
                        "0.0203904, 0.0243154, 0.0335555, 0.0519513, 0.0942564, 0.2486440, 0.7192360", \
                        "0.0352527, 0.0411879, 0.0545104, 0.0814344, 0.1319460, 0.2592020, 0.7192360", \
                        "0.0656869, 0.0739888, 0.0929977, 0.1313640, 0.2053070, 0.3398320, 0.7312420", \
                        "0.1299490, 0.1407820, 0.1673500, 0.2224520, 0.3275950, 0.5251300, 0.8884370");
                }
            }
        }
    }
}
