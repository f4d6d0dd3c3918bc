/* burnish__ss_100C_1v60, written by char/characterise.tcl from ngspice runs on extracted netlists */
library ("burnish__ss_100C_1v60") {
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
    nom_temperature : 100.0000000;
    nom_voltage : 1.60;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        process : 1.0000000;
        temperature : 100.0000000;
        voltage : 1.60;
    }
    voltage_map ("VGND", 0.0000000);
    voltage_map ("VNB", 0.0000000);
    voltage_map ("VPB", 1.60);
    voltage_map ("VPWR", 1.60);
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
            value : 1.6778700;
            when : "A";
        }
        leakage_power () {
            value : 6.9455400;
            when : "!A";
        }
        area : 7.5072;
        cell_leakage_power : 6.9455400;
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
            capacitance : 0.0017044;
            direction : "input";
            fall_capacitance : 0.0017008;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0017080;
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
                    values("0.0128161, 0.0128722, 0.0130843, 0.0135631, 0.0140696, 0.0143295, 0.0143882", \
                        "0.0127411, 0.0128132, 0.0130186, 0.0134940, 0.0140103, 0.0142702, 0.0143257", \
                        "0.0126529, 0.0127173, 0.0129164, 0.0133711, 0.0138947, 0.0141724, 0.0142327", \
                        "0.0125465, 0.0125981, 0.0127434, 0.0131096, 0.0136331, 0.0139879, 0.0140898", \
                        "0.0126744, 0.0126730, 0.0127159, 0.0129181, 0.0133649, 0.0138028, 0.0139862", \
                        "0.0134164, 0.0133556, 0.0132632, 0.0132540, 0.0135052, 0.0139313, 0.0142044", \
                        "0.0157211, 0.0155544, 0.0152676, 0.0149543, 0.0148567, 0.0151028, 0.0154159");
                }
                fall_power ("energy_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0164494, 0.0165063, 0.0167502, 0.0173146, 0.0178985, 0.0181958, 0.0183049", \
                        "0.0163909, 0.0164355, 0.0166712, 0.0172553, 0.0178381, 0.0181304, 0.0182381", \
                        "0.0162842, 0.0163276, 0.0165674, 0.0171348, 0.0177226, 0.0180263, 0.0181383", \
                        "0.0161882, 0.0162233, 0.0164257, 0.0169301, 0.0175381, 0.0178980, 0.0180402", \
                        "0.0162701, 0.0162698, 0.0163368, 0.0167016, 0.0173196, 0.0178096, 0.0180364", \
                        "0.0173652, 0.0172174, 0.0170255, 0.0170737, 0.0175246, 0.0180761, 0.0184062", \
                        "0.0204103, 0.0200793, 0.0194618, 0.0189337, 0.0189770, 0.0194188, 0.0198068");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0931612, 0.0984164, 0.1119620, 0.1451780, 0.2348280, 0.5070500, 1.3540100", \
                        "0.0981230, 0.1033760, 0.1169110, 0.1501360, 0.2397980, 0.5120170, 1.3589700", \
                        "0.1095960, 0.1148500, 0.1283830, 0.1615560, 0.2512340, 0.5234930, 1.3704500", \
                        "0.1364890, 0.1417060, 0.1551430, 0.1881830, 0.2778540, 0.5502440, 1.3972800", \
                        "0.1881990, 0.1941570, 0.2088970, 0.2431310, 0.3329100, 0.6053370, 1.4524700", \
                        "0.2599320, 0.2675540, 0.2860420, 0.3252250, 0.4176260, 0.6900160, 1.5369400", \
                        "0.3545850, 0.3641890, 0.3881060, 0.4373190, 0.5371690, 0.8100640, 1.6567900");
                }
                cell_fall ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.1195520, 0.1246400, 0.1376860, 0.1675570, 0.2360040, 0.4216250, 0.9908280", \
                        "0.1247400, 0.1298150, 0.1428780, 0.1727540, 0.2412080, 0.4268280, 0.9960310", \
                        "0.1368180, 0.1418940, 0.1549060, 0.1847710, 0.2532460, 0.4388790, 1.0080900", \
                        "0.1654540, 0.1705190, 0.1834870, 0.2132750, 0.2817920, 0.4674970, 1.0367500", \
                        "0.2302690, 0.2355130, 0.2487200, 0.2787600, 0.3475750, 0.5334800, 1.1028300", \
                        "0.3317870, 0.3381760, 0.3542740, 0.3895120, 0.4640400, 0.6520190, 1.2210000", \
                        "0.4675450, 0.4755170, 0.4957190, 0.5397860, 0.6264520, 0.8215360, 1.3912800");
                }
                rise_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0275245, 0.0317010, 0.0437965, 0.0815297, 0.2062480, 0.6070540, 1.8600200", \
                        "0.0274101, 0.0317212, 0.0438508, 0.0815595, 0.2062460, 0.6070520, 1.8600300", \
                        "0.0275398, 0.0316600, 0.0437883, 0.0815276, 0.2062480, 0.6070530, 1.8600300", \
                        "0.0276178, 0.0318566, 0.0439926, 0.0816908, 0.2062690, 0.6070530, 1.8600300", \
                        "0.0338855, 0.0377140, 0.0491403, 0.0845879, 0.2067840, 0.6070560, 1.8600300", \
                        "0.0455006, 0.0503715, 0.0624596, 0.0954568, 0.2113430, 0.6077030, 1.8600300", \
                        "0.0624897, 0.0690376, 0.0845662, 0.1179610, 0.2233450, 0.6106060, 1.8608200");
                }
                fall_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0261912, 0.0299131, 0.0395149, 0.0648446, 0.1379170, 0.3756020, 1.1378800", \
                        "0.0261590, 0.0299325, 0.0394284, 0.0648638, 0.1379100, 0.3756050, 1.1378800", \
                        "0.0263127, 0.0297834, 0.0395996, 0.0647785, 0.1379110, 0.3755940, 1.1378800", \
                        "0.0263164, 0.0297214, 0.0396547, 0.0649038, 0.1379420, 0.3756030, 1.1378800", \
                        "0.0287997, 0.0323177, 0.0415731, 0.0662596, 0.1384540, 0.3756670, 1.1378800", \
                        "0.0408592, 0.0448404, 0.0548833, 0.0794920, 0.1479660, 0.3781590, 1.1379000", \
                        "0.0610595, 0.0655556, 0.0773183, 0.1045080, 0.1701960, 0.3887780, 1.1402200");
                }
            }
        }
    }
    cell ("burnish__inv_2") {
        leakage_power () {
            value : 4.6207000;
            when : "A";
        }
        leakage_power () {
            value : 0.0323275;
            when : "!A";
        }
        area : 5.0048;
        cell_leakage_power : 4.6207000;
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
            capacitance : 0.0039429;
            direction : "input";
            fall_capacitance : 0.0039255;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0039602;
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
                    values("0.0081750, 0.0083711, 0.0086260, 0.0088261, 0.0089230, 0.0089600, 0.0089484", \
                        "0.0079275, 0.0080608, 0.0083343, 0.0086333, 0.0088137, 0.0088895, 0.0088924", \
                        "0.0078877, 0.0079374, 0.0081035, 0.0084072, 0.0086918, 0.0088430, 0.0088811", \
                        "0.0081129, 0.0081061, 0.0081221, 0.0082535, 0.0085325, 0.0087691, 0.0088632", \
                        "0.0089371, 0.0088402, 0.0086759, 0.0085059, 0.0084997, 0.0086821, 0.0088226", \
                        "0.0112432, 0.0110073, 0.0105650, 0.0099230, 0.0092560, 0.0088999, 0.0088548", \
                        "0.0171567, 0.0167075, 0.0157985, 0.0143639, 0.0125155, 0.0107014, 0.0095731");
                }
                fall_power ("energy_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014601, 0.0042635, 0.0124499, 0.0363550, 0.1061605, 0.3100000");
                    values("-0.0021123, -0.0019164, -0.0016871, -0.0015295, -0.0014610, -0.0014373, -0.0014317", \
                        "-0.0024323, -0.0022682, -0.0019527, -0.0016674, -0.0015162, -0.0014580, -0.0014402", \
                        "-0.0026923, -0.0025738, -0.0022929, -0.0019041, -0.0016302, -0.0015050, -0.0014613", \
                        "-0.0027278, -0.0026884, -0.0025385, -0.0021921, -0.0018077, -0.0015814, -0.0014898", \
                        "-0.0021033, -0.0022046, -0.0023152, -0.0022754, -0.0019870, -0.0016868, -0.0015326", \
                        "0.0000711, -0.0002300, -0.0007813, -0.0014122, -0.0017258, -0.0016600, -0.0015324", \
                        "0.0059165, 0.0053654, 0.0041954, 0.0023318, 0.0004343, -0.0006935, -0.0011303");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014601, 0.0042635, 0.0124499, 0.0363550, 0.1061605, 0.3100000");
                    values("0.0180645, 0.0224257, 0.0345499, 0.0684521, 0.1659140, 0.4497440, 1.2782300", \
                        "0.0230321, 0.0273197, 0.0394666, 0.0735869, 0.1712750, 0.4552140, 1.2837400", \
                        "0.0329576, 0.0388879, 0.0515447, 0.0855667, 0.1834970, 0.4676280, 1.2962400", \
                        "0.0454349, 0.0550264, 0.0756403, 0.1142000, 0.2119170, 0.4962110, 1.3249600", \
                        "0.0610767, 0.0757378, 0.1084300, 0.1703290, 0.2786600, 0.5624790, 1.3912300", \
                        "0.0827563, 0.1033340, 0.1512340, 0.2480660, 0.4173900, 0.7169410, 1.5445900", \
                        "0.1154340, 0.1435050, 0.2097910, 0.3505650, 0.6161110, 1.0598400, 1.9007900");
                }
                cell_fall ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014601, 0.0042635, 0.0124499, 0.0363550, 0.1061605, 0.3100000");
                    values("0.0146461, 0.0176660, 0.0257004, 0.0484162, 0.1138380, 0.3044810, 0.8610240", \
                        "0.0191532, 0.0221276, 0.0304089, 0.0533372, 0.1189150, 0.3096230, 0.8661900", \
                        "0.0258776, 0.0307223, 0.0414007, 0.0647448, 0.1305360, 0.3213660, 0.8779820", \
                        "0.0345181, 0.0419403, 0.0585042, 0.0906891, 0.1574180, 0.3483830, 0.9050710", \
                        "0.0446769, 0.0559291, 0.0810964, 0.1306550, 0.2194130, 0.4108740, 0.9675540", \
                        "0.0542321, 0.0711849, 0.1091210, 0.1841930, 0.3206090, 0.5560260, 1.1119900", \
                        "0.0568557, 0.0819070, 0.1385280, 0.2513610, 0.4581050, 0.8195470, 1.4468100");
                }
                rise_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014601, 0.0042635, 0.0124499, 0.0363550, 0.1061605, 0.3100000");
                    values("0.0130701, 0.0190888, 0.0357405, 0.0850239, 0.2287700, 0.6485810, 1.8745100", \
                        "0.0138132, 0.0191123, 0.0358083, 0.0850170, 0.2287690, 0.6485830, 1.8745100", \
                        "0.0218695, 0.0250829, 0.0379893, 0.0850198, 0.2287590, 0.6485810, 1.8745100", \
                        "0.0350337, 0.0414369, 0.0552086, 0.0912575, 0.2287510, 0.6485830, 1.8745100", \
                        "0.0559272, 0.0667519, 0.0893842, 0.1304580, 0.2401680, 0.6485760, 1.8745100", \
                        "0.0901627, 0.1064120, 0.1431740, 0.2112310, 0.3235200, 0.6635040, 1.8745100", \
                        "0.1541590, 0.1761870, 0.2290650, 0.3380800, 0.5230570, 0.8298980, 1.8859400");
                }
                fall_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014601, 0.0042635, 0.0124499, 0.0363550, 0.1061605, 0.3100000");
                    values("0.0083303, 0.0116810, 0.0217712, 0.0515670, 0.1391600, 0.3950370, 1.1422900", \
                        "0.0091857, 0.0123036, 0.0216620, 0.0515363, 0.1391650, 0.3950380, 1.1422900", \
                        "0.0145130, 0.0180397, 0.0253844, 0.0519267, 0.1391470, 0.3950330, 1.1422900", \
                        "0.0236195, 0.0285986, 0.0396390, 0.0621624, 0.1397270, 0.3950370, 1.1422900", \
                        "0.0401075, 0.0475548, 0.0639249, 0.0962704, 0.1616910, 0.3951440, 1.1422900", \
                        "0.0719154, 0.0827914, 0.1066980, 0.1543300, 0.2432150, 0.4348740, 1.1422900", \
                        "0.1342510, 0.1502800, 0.1859440, 0.2558780, 0.3862510, 0.6229450, 1.2016100");
                }
            }
        }
    }
}
