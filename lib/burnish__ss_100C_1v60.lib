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
                    values("0.0128161, 0.0128720, 0.0130843, 0.0135634, 0.0140702, 0.0143295, 0.0143882", \
                        "0.0127413, 0.0128132, 0.0130186, 0.0134943, 0.0140105, 0.0142702, 0.0143257", \
                        "0.0126528, 0.0127172, 0.0129164, 0.0133712, 0.0138949, 0.0141724, 0.0142327", \
                        "0.0125466, 0.0125981, 0.0127434, 0.0131098, 0.0136331, 0.0139879, 0.0140898", \
                        "0.0126744, 0.0126731, 0.0127159, 0.0129181, 0.0133649, 0.0138028, 0.0139862", \
                        "0.0134165, 0.0133556, 0.0132632, 0.0132540, 0.0135053, 0.0139313, 0.0142044", \
                        "0.0157213, 0.0155544, 0.0152676, 0.0149544, 0.0148568, 0.0151028, 0.0154159");
                }
                fall_power ("energy_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0164482, 0.0165062, 0.0167502, 0.0173145, 0.0178985, 0.0181958, 0.0183044", \
                        "0.0163902, 0.0164355, 0.0166712, 0.0172553, 0.0178381, 0.0181304, 0.0182374", \
                        "0.0162842, 0.0163274, 0.0165674, 0.0171348, 0.0177226, 0.0180265, 0.0181378", \
                        "0.0161881, 0.0162233, 0.0164257, 0.0169301, 0.0175383, 0.0178981, 0.0180399", \
                        "0.0162692, 0.0162695, 0.0163368, 0.0167016, 0.0173196, 0.0178096, 0.0180359", \
                        "0.0173651, 0.0172172, 0.0170255, 0.0170737, 0.0175243, 0.0180756, 0.0184047", \
                        "0.0204103, 0.0200793, 0.0194620, 0.0189340, 0.0189772, 0.0194188, 0.0198078");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0931607, 0.0984164, 0.1119620, 0.1451770, 0.2348270, 0.5070500, 1.3540000", \
                        "0.0981227, 0.1033750, 0.1169110, 0.1501350, 0.2397970, 0.5120160, 1.3589700", \
                        "0.1095960, 0.1148500, 0.1283830, 0.1615560, 0.2512350, 0.5234930, 1.3704500", \
                        "0.1364890, 0.1417060, 0.1551430, 0.1881830, 0.2778540, 0.5502440, 1.3972800", \
                        "0.1881990, 0.1941570, 0.2088970, 0.2431310, 0.3329100, 0.6053370, 1.4524700", \
                        "0.2599320, 0.2675540, 0.2860420, 0.3252250, 0.4176260, 0.6900160, 1.5369400", \
                        "0.3545840, 0.3641880, 0.3881050, 0.4373170, 0.5371660, 0.8100600, 1.6567900");
                }
                cell_fall ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.1195460, 0.1246400, 0.1376850, 0.1675560, 0.2360030, 0.4216240, 0.9908270", \
                        "0.1247360, 0.1298150, 0.1428780, 0.1727540, 0.2412080, 0.4268280, 0.9960320", \
                        "0.1368180, 0.1418930, 0.1549060, 0.1847710, 0.2532460, 0.4388800, 1.0080900", \
                        "0.1654530, 0.1705190, 0.1834870, 0.2132750, 0.2817920, 0.4674970, 1.0367500", \
                        "0.2302630, 0.2355120, 0.2487200, 0.2787600, 0.3475750, 0.5334800, 1.1028300", \
                        "0.3317870, 0.3381750, 0.3542730, 0.3895060, 0.4640280, 0.6520080, 1.2209900", \
                        "0.4675450, 0.4755170, 0.4957340, 0.5398020, 0.6264570, 0.8215330, 1.3913100");
                }
                rise_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0275267, 0.0317014, 0.0437965, 0.0815298, 0.2062480, 0.6070540, 1.8600200", \
                        "0.0274145, 0.0317221, 0.0438510, 0.0815595, 0.2062460, 0.6070520, 1.8600300", \
                        "0.0275413, 0.0316603, 0.0437884, 0.0815275, 0.2062470, 0.6070530, 1.8600300", \
                        "0.0276205, 0.0318572, 0.0439927, 0.0816908, 0.2062690, 0.6070530, 1.8600300", \
                        "0.0338855, 0.0377140, 0.0491403, 0.0845884, 0.2067840, 0.6070560, 1.8600300", \
                        "0.0455006, 0.0503715, 0.0624596, 0.0954568, 0.2113430, 0.6077030, 1.8600300", \
                        "0.0624898, 0.0690378, 0.0845664, 0.1179610, 0.2233450, 0.6106070, 1.8608200");
                }
                fall_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0261908, 0.0299131, 0.0395148, 0.0648447, 0.1379170, 0.3756020, 1.1378800", \
                        "0.0261611, 0.0299325, 0.0394284, 0.0648638, 0.1379100, 0.3756050, 1.1378800", \
                        "0.0263127, 0.0297836, 0.0395996, 0.0647785, 0.1379110, 0.3755940, 1.1378800", \
                        "0.0263165, 0.0297215, 0.0396547, 0.0649039, 0.1379420, 0.3756030, 1.1378800", \
                        "0.0288002, 0.0323178, 0.0415731, 0.0662596, 0.1384540, 0.3756670, 1.1378800", \
                        "0.0408592, 0.0448406, 0.0548834, 0.0794926, 0.1479670, 0.3781600, 1.1379000", \
                        "0.0610595, 0.0655556, 0.0773169, 0.1045050, 0.1701950, 0.3887800, 1.1402200");
                }
            }
        }
    }
    cell ("burnish__clkbuf_8") {
        leakage_power () {
            value : 4.7350600;
            when : "A";
        }
        leakage_power () {
            value : 11.8786000;
            when : "!A";
        }
        area : 13.7632;
        cell_leakage_power : 11.8786000;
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
            capacitance : 0.0037158;
            direction : "input";
            fall_capacitance : 0.0037091;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0037225;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            max_capacitance : 0.9000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0017439, 0.0060822, 0.0212132, 0.0739864, 0.2580460, 0.9000000");
                    values("0.0235761, 0.0236486, 0.0239367, 0.0248183, 0.0261818, 0.0269972, 0.0271501", \
                        "0.0233632, 0.0234609, 0.0237419, 0.0246238, 0.0260072, 0.0268290, 0.0269740", \
                        "0.0231059, 0.0232079, 0.0234802, 0.0243173, 0.0256708, 0.0265454, 0.0267175", \
                        "0.0228582, 0.0229320, 0.0231351, 0.0237857, 0.0250090, 0.0260548, 0.0263486", \
                        "0.0231566, 0.0231658, 0.0232111, 0.0235179, 0.0244548, 0.0256190, 0.0261384", \
                        "0.0248310, 0.0247508, 0.0245966, 0.0245187, 0.0249697, 0.0260091, 0.0267573", \
                        "0.0300498, 0.0298245, 0.0293480, 0.0287295, 0.0284443, 0.0290021, 0.0298335");
                }
                fall_power ("energy_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0017439, 0.0060822, 0.0212132, 0.0739864, 0.2580460, 0.9000000");
                    values("0.0329019, 0.0330035, 0.0334507, 0.0346212, 0.0358553, 0.0364216, 0.0366078", \
                        "0.0327430, 0.0328923, 0.0333651, 0.0344486, 0.0357025, 0.0362737, 0.0364601", \
                        "0.0325539, 0.0326752, 0.0330827, 0.0341718, 0.0354488, 0.0360528, 0.0362574", \
                        "0.0323080, 0.0323941, 0.0327061, 0.0336466, 0.0350021, 0.0357890, 0.0360862", \
                        "0.0327111, 0.0327015, 0.0327725, 0.0333645, 0.0346461, 0.0357197, 0.0362075", \
                        "0.0352924, 0.0350935, 0.0346996, 0.0345983, 0.0354324, 0.0366058, 0.0373036", \
                        "0.0422046, 0.0417904, 0.0407697, 0.0394748, 0.0393248, 0.0402108, 0.0410216");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0017439, 0.0060822, 0.0212132, 0.0739864, 0.2580460, 0.9000000");
                    values("0.0912054, 0.0945490, 0.1045750, 0.1320450, 0.2122710, 0.4810010, 1.4146100", \
                        "0.0960188, 0.0993762, 0.1094000, 0.1368550, 0.2170980, 0.4858420, 1.4194500", \
                        "0.1073290, 0.1106720, 0.1206910, 0.1481170, 0.2283260, 0.4971140, 1.4307400", \
                        "0.1340750, 0.1374060, 0.1473570, 0.1745990, 0.2546800, 0.5236360, 1.4573900", \
                        "0.1852580, 0.1891130, 0.2001950, 0.2287990, 0.3090900, 0.5779970, 1.5119200", \
                        "0.2570190, 0.2619410, 0.2759680, 0.3094050, 0.3928100, 0.6617040, 1.5953700", \
                        "0.3555120, 0.3616330, 0.3795790, 0.4222290, 0.5141560, 0.7839210, 1.7173700");
                }
                cell_fall ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0017439, 0.0060822, 0.0212132, 0.0739864, 0.2580460, 0.9000000");
                    values("0.0908150, 0.0934265, 0.1013160, 0.1215270, 0.1713530, 0.3179440, 0.8190130", \
                        "0.0960015, 0.0986386, 0.1065240, 0.1267430, 0.1765740, 0.3231670, 0.8242370", \
                        "0.1080990, 0.1107180, 0.1185710, 0.1387810, 0.1886400, 0.3352570, 0.8363390", \
                        "0.1366890, 0.1393280, 0.1470910, 0.1672360, 0.2171760, 0.3638910, 0.8650280", \
                        "0.1944530, 0.1973930, 0.2058950, 0.2274360, 0.2786830, 0.4257010, 0.9268770", \
                        "0.2747120, 0.2783460, 0.2890410, 0.3153680, 0.3733640, 0.5242340, 1.0250600", \
                        "0.3750890, 0.3796630, 0.3931570, 0.4266270, 0.4972440, 0.6566040, 1.1585100");
                }
                rise_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0017439, 0.0060822, 0.0212132, 0.0739864, 0.2580460, 0.9000000");
                    values("0.0259973, 0.0285722, 0.0374009, 0.0670924, 0.1764150, 0.5713930, 1.9527300", \
                        "0.0260315, 0.0286738, 0.0373674, 0.0670759, 0.1764140, 0.5713880, 1.9527400", \
                        "0.0259782, 0.0285629, 0.0374025, 0.0671073, 0.1764180, 0.5713940, 1.9527400", \
                        "0.0261401, 0.0287889, 0.0375109, 0.0672231, 0.1764460, 0.5713890, 1.9527400", \
                        "0.0321000, 0.0346686, 0.0428998, 0.0707012, 0.1771840, 0.5713970, 1.9527400", \
                        "0.0431902, 0.0464063, 0.0555611, 0.0818121, 0.1822380, 0.5721400, 1.9527400", \
                        "0.0590534, 0.0633299, 0.0754585, 0.1038720, 0.1952590, 0.5753500, 1.9534900");
                }
                fall_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0017439, 0.0060822, 0.0212132, 0.0739864, 0.2580460, 0.9000000");
                    values("0.0198186, 0.0218587, 0.0274332, 0.0439303, 0.0956042, 0.2825460, 0.9538470", \
                        "0.0199705, 0.0218497, 0.0274440, 0.0439239, 0.0956333, 0.2825530, 0.9538470", \
                        "0.0199701, 0.0217705, 0.0273533, 0.0438948, 0.0956530, 0.2825580, 0.9538510", \
                        "0.0201608, 0.0217781, 0.0275519, 0.0439923, 0.0957200, 0.2825630, 0.9538510", \
                        "0.0248790, 0.0267351, 0.0322454, 0.0480118, 0.0975740, 0.2827700, 0.9538520", \
                        "0.0368370, 0.0389097, 0.0450729, 0.0616183, 0.1091850, 0.2871200, 0.9539210", \
                        "0.0558894, 0.0582074, 0.0655291, 0.0849824, 0.1322550, 0.2984610, 0.9570160");
                }
            }
        }
    }
    cell ("burnish__clkdiff_4") {
        leakage_power () {
            value : 10.8545000;
            when : "A";
        }
        leakage_power () {
            value : 8.8347100;
            when : "!A";
        }
        area : 18.7680;
        cell_leakage_power : 10.8545000;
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
            capacitance : 0.0055815;
            direction : "input";
            fall_capacitance : 0.0055462;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0056168;
        }
        pin ("CLK") {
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
                    values("0.0166631, 0.0166517, 0.0167240, 0.0171088, 0.0177998, 0.0183202, 0.0185320", \
                        "0.0165694, 0.0165561, 0.0166259, 0.0170120, 0.0177099, 0.0182321, 0.0184407", \
                        "0.0164166, 0.0164031, 0.0164717, 0.0168584, 0.0175591, 0.0180879, 0.0182948", \
                        "0.0162351, 0.0162270, 0.0162952, 0.0166667, 0.0173442, 0.0178889, 0.0181118", \
                        "0.0162118, 0.0161906, 0.0162375, 0.0165357, 0.0171382, 0.0176900, 0.0179737", \
                        "0.0168326, 0.0167612, 0.0167090, 0.0168682, 0.0172998, 0.0177958, 0.0181371", \
                        "0.0188443, 0.0186880, 0.0184724, 0.0183810, 0.0185473, 0.0188816, 0.0192141");
                }
                fall_power ("energy_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0222849, 0.0222540, 0.0222974, 0.0226701, 0.0233298, 0.0238024, 0.0240093", \
                        "0.0221549, 0.0221287, 0.0221754, 0.0225396, 0.0232089, 0.0236791, 0.0238820", \
                        "0.0219925, 0.0219660, 0.0220110, 0.0223772, 0.0230519, 0.0235221, 0.0237226", \
                        "0.0218446, 0.0218154, 0.0218547, 0.0222025, 0.0228729, 0.0233607, 0.0235676", \
                        "0.0218162, 0.0217807, 0.0217819, 0.0220539, 0.0226812, 0.0232402, 0.0234975", \
                        "0.0226633, 0.0225516, 0.0223869, 0.0224159, 0.0228670, 0.0234476, 0.0237817", \
                        "0.0252925, 0.0250798, 0.0246373, 0.0241795, 0.0242280, 0.0246702, 0.0250459");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.1519780, 0.1586380, 0.1755250, 0.2139970, 0.3041850, 0.5547090, 1.3262000", \
                        "0.1575010, 0.1641570, 0.1810380, 0.2195120, 0.3097130, 0.5602490, 1.3317300", \
                        "0.1701280, 0.1768060, 0.1936620, 0.2321320, 0.3223280, 0.5728930, 1.3443700", \
                        "0.1996310, 0.2062700, 0.2231250, 0.2615560, 0.3516700, 0.6022720, 1.3738000", \
                        "0.2684180, 0.2750570, 0.2918730, 0.3301490, 0.4200360, 0.6706670, 1.4423800", \
                        "0.3937910, 0.4016900, 0.4213900, 0.4640040, 0.5573680, 0.8082280, 1.5799000", \
                        "0.5813290, 0.5908480, 0.6153750, 0.6677030, 0.7711200, 1.0260600, 1.7979100");
                }
                cell_fall ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.1669940, 0.1721170, 0.1852690, 0.2149330, 0.2777300, 0.4262270, 0.8550420", \
                        "0.1723570, 0.1774720, 0.1906120, 0.2202770, 0.2830600, 0.4314940, 0.8602230", \
                        "0.1843990, 0.1895130, 0.2026530, 0.2323050, 0.2950840, 0.4434870, 0.8721410", \
                        "0.2127250, 0.2178320, 0.2309450, 0.2605420, 0.3233120, 0.4717320, 0.9003490", \
                        "0.2801470, 0.2852360, 0.2982870, 0.3277340, 0.3904630, 0.5390040, 0.9676810", \
                        "0.4104130, 0.4162910, 0.4312230, 0.4640910, 0.5310670, 0.6817050, 1.1103500", \
                        "0.5914010, 0.5987350, 0.6174710, 0.6586290, 0.7391280, 0.9027040, 1.3346900");
                }
                rise_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0384625, 0.0435376, 0.0569464, 0.0925675, 0.2010240, 0.5590900, 1.6990600", \
                        "0.0384928, 0.0435444, 0.0569336, 0.0925580, 0.2010150, 0.5590880, 1.6990700", \
                        "0.0386341, 0.0435927, 0.0568571, 0.0925582, 0.2010340, 0.5590860, 1.6990700", \
                        "0.0385020, 0.0435556, 0.0568560, 0.0925047, 0.2010220, 0.5590780, 1.6990700", \
                        "0.0386518, 0.0437225, 0.0571350, 0.0928045, 0.2011410, 0.5590780, 1.6990700", \
                        "0.0506781, 0.0561500, 0.0698329, 0.1037640, 0.2069920, 0.5598250, 1.6990700", \
                        "0.0696157, 0.0764161, 0.0933313, 0.1292540, 0.2256860, 0.5672620, 1.7003700");
                }
                fall_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0326301, 0.0359807, 0.0447807, 0.0668726, 0.1234930, 0.2952550, 0.8601570", \
                        "0.0325798, 0.0359490, 0.0447053, 0.0668000, 0.1234260, 0.2951460, 0.8600510", \
                        "0.0325310, 0.0358402, 0.0448325, 0.0668112, 0.1233590, 0.2950820, 0.8599550", \
                        "0.0325306, 0.0357808, 0.0448424, 0.0668489, 0.1233570, 0.2950410, 0.8598750", \
                        "0.0324693, 0.0358554, 0.0448930, 0.0669902, 0.1234700, 0.2950360, 0.8598250", \
                        "0.0442228, 0.0475150, 0.0562797, 0.0777158, 0.1314680, 0.2976820, 0.8599470", \
                        "0.0686597, 0.0724023, 0.0824546, 0.1061900, 0.1600450, 0.3169590, 0.8646120");
                }
            }
        }
        pin ("CLK_N") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.4600000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0222849, 0.0222540, 0.0222974, 0.0226701, 0.0233298, 0.0238024, 0.0240093", \
                        "0.0221549, 0.0221287, 0.0221754, 0.0225396, 0.0232089, 0.0236791, 0.0238820", \
                        "0.0219925, 0.0219660, 0.0220110, 0.0223772, 0.0230519, 0.0235221, 0.0237226", \
                        "0.0218446, 0.0218154, 0.0218547, 0.0222025, 0.0228729, 0.0233607, 0.0235676", \
                        "0.0218162, 0.0217807, 0.0217819, 0.0220539, 0.0226812, 0.0232402, 0.0234975", \
                        "0.0226633, 0.0225516, 0.0223869, 0.0224159, 0.0228670, 0.0234476, 0.0237817", \
                        "0.0252925, 0.0250798, 0.0246373, 0.0241795, 0.0242280, 0.0246702, 0.0250459");
                }
                fall_power ("energy_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0166631, 0.0166517, 0.0167240, 0.0171088, 0.0177998, 0.0183202, 0.0185320", \
                        "0.0165694, 0.0165561, 0.0166259, 0.0170120, 0.0177099, 0.0182321, 0.0184407", \
                        "0.0164166, 0.0164031, 0.0164717, 0.0168584, 0.0175591, 0.0180879, 0.0182948", \
                        "0.0162351, 0.0162270, 0.0162952, 0.0166667, 0.0173442, 0.0178889, 0.0181118", \
                        "0.0162118, 0.0161906, 0.0162375, 0.0165357, 0.0171382, 0.0176900, 0.0179737", \
                        "0.0168326, 0.0167612, 0.0167090, 0.0168682, 0.0172998, 0.0177958, 0.0181371", \
                        "0.0188443, 0.0186880, 0.0184724, 0.0183810, 0.0185473, 0.0188816, 0.0192141");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.1679190, 0.1729290, 0.1856670, 0.2156630, 0.2918100, 0.5168700, 1.2151700", \
                        "0.1724260, 0.1774320, 0.1901530, 0.2201600, 0.2963000, 0.5213600, 1.2196600", \
                        "0.1841060, 0.1891150, 0.2018560, 0.2318480, 0.3079960, 0.5330520, 1.2313600", \
                        "0.2125680, 0.2175780, 0.2303190, 0.2603130, 0.3364580, 0.5615120, 1.2598100", \
                        "0.2647870, 0.2698470, 0.2826650, 0.3127090, 0.3888680, 0.6139530, 1.3122700", \
                        "0.3385810, 0.3437650, 0.3568170, 0.3871440, 0.4634190, 0.6885620, 1.3869000", \
                        "0.4453640, 0.4507990, 0.4643430, 0.4952510, 0.5717810, 0.7969520, 1.4953200");
                }
                cell_fall ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.1638900, 0.1684340, 0.1801280, 0.2066860, 0.2644200, 0.4081220, 0.8356710", \
                        "0.1685970, 0.1731470, 0.1848280, 0.2114080, 0.2691440, 0.4128480, 0.8404010", \
                        "0.1795260, 0.1840640, 0.1957520, 0.2223320, 0.2800820, 0.4237920, 0.8513470", \
                        "0.2007870, 0.2053200, 0.2169830, 0.2435640, 0.3013340, 0.4450570, 0.8726200", \
                        "0.2309750, 0.2355380, 0.2472130, 0.2738270, 0.3316670, 0.4754570, 0.9030280", \
                        "0.2711180, 0.2756620, 0.2873360, 0.3139300, 0.3718070, 0.5157190, 0.9433250", \
                        "0.3210360, 0.3256130, 0.3374110, 0.3641320, 0.4222620, 0.5663630, 0.9941350");
                }
                rise_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0286371, 0.0323475, 0.0427968, 0.0734589, 0.1738110, 0.5025710, 1.5355300", \
                        "0.0284728, 0.0323210, 0.0427180, 0.0734851, 0.1738160, 0.5025650, 1.5355300", \
                        "0.0286684, 0.0323557, 0.0427987, 0.0734543, 0.1738170, 0.5025720, 1.5355300", \
                        "0.0287078, 0.0323326, 0.0427820, 0.0734746, 0.1738290, 0.5025720, 1.5355300", \
                        "0.0291397, 0.0327910, 0.0432068, 0.0737022, 0.1738990, 0.5025830, 1.5355400", \
                        "0.0301543, 0.0336422, 0.0441103, 0.0745074, 0.1742310, 0.5026530, 1.5355400", \
                        "0.0321683, 0.0357613, 0.0461079, 0.0759912, 0.1747640, 0.5027510, 1.5355300");
                }
                fall_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0264120, 0.0296514, 0.0378922, 0.0585343, 0.1139220, 0.2879200, 0.8564320", \
                        "0.0264515, 0.0294940, 0.0378836, 0.0585742, 0.1138880, 0.2879110, 0.8564360", \
                        "0.0263821, 0.0296297, 0.0379050, 0.0585394, 0.1139200, 0.2879210, 0.8564340", \
                        "0.0265358, 0.0294765, 0.0378440, 0.0586124, 0.1139210, 0.2879220, 0.8564380", \
                        "0.0265130, 0.0298021, 0.0380102, 0.0587055, 0.1140900, 0.2880000, 0.8564380", \
                        "0.0267296, 0.0297108, 0.0380324, 0.0588623, 0.1141870, 0.2881260, 0.8564680", \
                        "0.0273479, 0.0305083, 0.0387476, 0.0593924, 0.1146980, 0.2884240, 0.8565130");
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
            capacitance : 0.0039428;
            direction : "input";
            fall_capacitance : 0.0039254;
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
                    values("0.0081750, 0.0083710, 0.0086252, 0.0088258, 0.0089230, 0.0089600, 0.0089484", \
                        "0.0079269, 0.0080608, 0.0083343, 0.0086333, 0.0088137, 0.0088895, 0.0088924", \
                        "0.0078877, 0.0079374, 0.0081033, 0.0084072, 0.0086918, 0.0088430, 0.0088811", \
                        "0.0081129, 0.0081061, 0.0081221, 0.0082535, 0.0085325, 0.0087691, 0.0088632", \
                        "0.0089371, 0.0088402, 0.0086759, 0.0085059, 0.0084997, 0.0086821, 0.0088226", \
                        "0.0112431, 0.0110072, 0.0105652, 0.0099227, 0.0092556, 0.0088999, 0.0088548", \
                        "0.0171567, 0.0167075, 0.0157979, 0.0143634, 0.0125153, 0.0107014, 0.0095731");
                }
                fall_power ("energy_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014601, 0.0042635, 0.0124499, 0.0363550, 0.1061605, 0.3100000");
                    values("-0.0021124, -0.0019164, -0.0016871, -0.0015295, -0.0014611, -0.0014373, -0.0014318", \
                        "-0.0024325, -0.0022684, -0.0019528, -0.0016673, -0.0015162, -0.0014580, -0.0014402", \
                        "-0.0026925, -0.0025739, -0.0022929, -0.0019041, -0.0016302, -0.0015050, -0.0014613", \
                        "-0.0027279, -0.0026885, -0.0025385, -0.0021921, -0.0018077, -0.0015814, -0.0014898", \
                        "-0.0021033, -0.0022046, -0.0023152, -0.0022754, -0.0019870, -0.0016868, -0.0015326", \
                        "0.0000711, -0.0002300, -0.0007813, -0.0014121, -0.0017258, -0.0016600, -0.0015324", \
                        "0.0059172, 0.0053658, 0.0041957, 0.0023321, 0.0004345, -0.0006934, -0.0011302");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014601, 0.0042635, 0.0124499, 0.0363550, 0.1061605, 0.3100000");
                    values("0.0180645, 0.0224257, 0.0345474, 0.0684509, 0.1659130, 0.4497440, 1.2782300", \
                        "0.0230321, 0.0273197, 0.0394666, 0.0735869, 0.1712750, 0.4552140, 1.2837400", \
                        "0.0329576, 0.0388879, 0.0515448, 0.0855667, 0.1834970, 0.4676280, 1.2962400", \
                        "0.0454349, 0.0550264, 0.0756403, 0.1142000, 0.2119170, 0.4962110, 1.3249600", \
                        "0.0610767, 0.0757378, 0.1084300, 0.1703290, 0.2786600, 0.5624790, 1.3912300", \
                        "0.0827563, 0.1033340, 0.1512330, 0.2480570, 0.4173820, 0.7169370, 1.5445800", \
                        "0.1154340, 0.1435050, 0.2098000, 0.3505620, 0.6161080, 1.0598400, 1.9007900");
                }
                cell_fall ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014601, 0.0042635, 0.0124499, 0.0363550, 0.1061605, 0.3100000");
                    values("0.0146461, 0.0176660, 0.0257004, 0.0484158, 0.1138380, 0.3044810, 0.8610230", \
                        "0.0191500, 0.0221228, 0.0304071, 0.0533359, 0.1189150, 0.3096230, 0.8661900", \
                        "0.0258756, 0.0307211, 0.0414004, 0.0647447, 0.1305360, 0.3213660, 0.8779820", \
                        "0.0345167, 0.0419383, 0.0585042, 0.0906891, 0.1574180, 0.3483830, 0.9050710", \
                        "0.0446769, 0.0559291, 0.0810964, 0.1306550, 0.2194130, 0.4108740, 0.9675540", \
                        "0.0542321, 0.0711849, 0.1091210, 0.1841930, 0.3206090, 0.5560260, 1.1119900", \
                        "0.0568544, 0.0819056, 0.1385270, 0.2513570, 0.4581020, 0.8195450, 1.4468100");
                }
                rise_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014601, 0.0042635, 0.0124499, 0.0363550, 0.1061605, 0.3100000");
                    values("0.0130701, 0.0190888, 0.0357411, 0.0850239, 0.2287700, 0.6485810, 1.8745100", \
                        "0.0138132, 0.0191123, 0.0358083, 0.0850170, 0.2287690, 0.6485830, 1.8745100", \
                        "0.0218695, 0.0250829, 0.0379895, 0.0850198, 0.2287590, 0.6485810, 1.8745100", \
                        "0.0350337, 0.0414369, 0.0552086, 0.0912575, 0.2287510, 0.6485830, 1.8745100", \
                        "0.0559272, 0.0667519, 0.0893842, 0.1304580, 0.2401680, 0.6485760, 1.8745100", \
                        "0.0901627, 0.1064120, 0.1431750, 0.2112410, 0.3235280, 0.6635060, 1.8745100", \
                        "0.1541590, 0.1761870, 0.2290730, 0.3380820, 0.5230600, 0.8298990, 1.8859400");
                }
                fall_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014601, 0.0042635, 0.0124499, 0.0363550, 0.1061605, 0.3100000");
                    values("0.0083303, 0.0116810, 0.0217712, 0.0515670, 0.1391600, 0.3950370, 1.1422900", \
                        "0.0091863, 0.0123052, 0.0216636, 0.0515364, 0.1391650, 0.3950380, 1.1422900", \
                        "0.0145143, 0.0180405, 0.0253845, 0.0519267, 0.1391470, 0.3950330, 1.1422900", \
                        "0.0236207, 0.0286003, 0.0396390, 0.0621624, 0.1397270, 0.3950370, 1.1422900", \
                        "0.0401075, 0.0475548, 0.0639249, 0.0962704, 0.1616910, 0.3951440, 1.1422900", \
                        "0.0719154, 0.0827914, 0.1066980, 0.1543300, 0.2432150, 0.4348740, 1.1422900", \
                        "0.1342550, 0.1502830, 0.1859460, 0.2558830, 0.3862540, 0.6229470, 1.2016200");
                }
            }
        }
    }
}
