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
                    values("0.0157607, 0.0158412, 0.0160339, 0.0166282, 0.0173934, 0.0178375, 0.0180080", \
                        "0.0156744, 0.0156985, 0.0159259, 0.0165146, 0.0172867, 0.0177403, 0.0179107", \
                        "0.0155688, 0.0155915, 0.0157942, 0.0163117, 0.0170712, 0.0175908, 0.0177973", \
                        "0.0157066, 0.0156764, 0.0157313, 0.0160119, 0.0166620, 0.0172919, 0.0175992", \
                        "0.0165417, 0.0164340, 0.0163046, 0.0162819, 0.0166513, 0.0172827, 0.0176998", \
                        "0.0190875, 0.0188790, 0.0185052, 0.0180775, 0.0179690, 0.0183731, 0.0188460", \
                        "0.0262852, 0.0258206, 0.0250360, 0.0240404, 0.0231648, 0.0229638, 0.0232801");
                }
                fall_power ("energy_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0212077, 0.0211769, 0.0212852, 0.0218593, 0.0225008, 0.0228430, 0.0229700", \
                        "0.0211211, 0.0210123, 0.0211146, 0.0217100, 0.0223607, 0.0226998, 0.0228257", \
                        "0.0209515, 0.0208436, 0.0209371, 0.0215100, 0.0221679, 0.0225337, 0.0226705", \
                        "0.0209251, 0.0208004, 0.0208171, 0.0212806, 0.0219776, 0.0224515, 0.0226466", \
                        "0.0222398, 0.0219667, 0.0216093, 0.0216618, 0.0222333, 0.0228079, 0.0230935", \
                        "0.0261733, 0.0256306, 0.0245939, 0.0238241, 0.0239508, 0.0244575, 0.0248103", \
                        "0.0346432, 0.0338892, 0.0321871, 0.0300058, 0.0292218, 0.0293897, 0.0297267");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0605206, 0.0641037, 0.0734925, 0.0975638, 0.1658450, 0.3752570, 1.0267300", \
                        "0.0647478, 0.0683564, 0.0777283, 0.1017670, 0.1700810, 0.3794970, 1.0309700", \
                        "0.0746427, 0.0782491, 0.0875885, 0.1115520, 0.1798430, 0.3893290, 1.0408400", \
                        "0.0953486, 0.0990813, 0.1086400, 0.1325990, 0.2007120, 0.4102860, 1.0619000", \
                        "0.1202160, 0.1247990, 0.1360680, 0.1617290, 0.2301280, 0.4394930, 1.0911200", \
                        "0.1404200, 0.1458950, 0.1597800, 0.1895430, 0.2593760, 0.4684800, 1.1199100", \
                        "0.1368740, 0.1431320, 0.1598700, 0.1972570, 0.2737030, 0.4835270, 1.1348100");
                }
                cell_fall ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0813095, 0.0848865, 0.0940892, 0.1147930, 0.1605480, 0.2804760, 0.6452140", \
                        "0.0861857, 0.0897525, 0.0989571, 0.1196670, 0.1654300, 0.2853640, 0.6501010", \
                        "0.0979429, 0.1015470, 0.1107050, 0.1313820, 0.1771470, 0.2970950, 0.6618410", \
                        "0.1263390, 0.1299270, 0.1390350, 0.1596540, 0.2054690, 0.3254890, 0.6902700", \
                        "0.1823120, 0.1862880, 0.1964490, 0.2188650, 0.2662550, 0.3865820, 0.7513230", \
                        "0.2672160, 0.2720250, 0.2843160, 0.3115450, 0.3655480, 0.4893860, 0.8540000", \
                        "0.4052480, 0.4108840, 0.4254520, 0.4583310, 0.5234520, 0.6551840, 1.0204900");
                }
                rise_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0183651, 0.0214086, 0.0305129, 0.0598521, 0.1577320, 0.4688160, 1.4397300", \
                        "0.0185365, 0.0215283, 0.0305805, 0.0598804, 0.1577100, 0.4688140, 1.4397400", \
                        "0.0185536, 0.0215249, 0.0305915, 0.0599193, 0.1577200, 0.4688160, 1.4397400", \
                        "0.0200729, 0.0232871, 0.0319169, 0.0604828, 0.1577970, 0.4688200, 1.4397400", \
                        "0.0258225, 0.0294286, 0.0380713, 0.0644941, 0.1588900, 0.4688600, 1.4397400", \
                        "0.0336170, 0.0378705, 0.0483984, 0.0737412, 0.1622740, 0.4696940, 1.4398200", \
                        "0.0453625, 0.0504230, 0.0639585, 0.0926087, 0.1737350, 0.4728530, 1.4407800");
                }
                fall_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0182274, 0.0208106, 0.0273514, 0.0437052, 0.0894622, 0.2375620, 0.7168390", \
                        "0.0182702, 0.0208813, 0.0272573, 0.0437269, 0.0894917, 0.2375510, 0.7168410", \
                        "0.0182013, 0.0207203, 0.0273686, 0.0437835, 0.0895063, 0.2375660, 0.7168370", \
                        "0.0183597, 0.0207334, 0.0274882, 0.0439725, 0.0895874, 0.2375730, 0.7168340", \
                        "0.0238386, 0.0262426, 0.0328237, 0.0485973, 0.0920137, 0.2379580, 0.7168450", \
                        "0.0340876, 0.0368845, 0.0443513, 0.0617945, 0.1033370, 0.2426460, 0.7172270", \
                        "0.0482440, 0.0513752, 0.0599990, 0.0805594, 0.1240810, 0.2532840, 0.7199350");
                }
            }
        }
    }
    cell ("burnish__clkbuf_8") {
        leakage_power () {
            value : 0.8454460;
            when : "A";
        }
        leakage_power () {
            value : 1.8064800;
            when : "!A";
        }
        area : 13.7632;
        cell_leakage_power : 1.8064800;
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
            capacitance : 0.0037749;
            direction : "input";
            fall_capacitance : 0.0037685;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0037813;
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
                    values("0.0289240, 0.0290140, 0.0292808, 0.0302960, 0.0322210, 0.0335795, 0.0340832", \
                        "0.0287101, 0.0287436, 0.0290365, 0.0300103, 0.0319294, 0.0333131, 0.0338311", \
                        "0.0284132, 0.0284505, 0.0287119, 0.0295738, 0.0313461, 0.0328702, 0.0334891", \
                        "0.0286799, 0.0286431, 0.0286198, 0.0290775, 0.0304190, 0.0321141, 0.0330209", \
                        "0.0304457, 0.0303202, 0.0300962, 0.0299320, 0.0305680, 0.0321137, 0.0332906", \
                        "0.0361249, 0.0358274, 0.0352288, 0.0343900, 0.0340142, 0.0349119, 0.0361877", \
                        "0.0528191, 0.0521311, 0.0507355, 0.0488473, 0.0469687, 0.0464534, 0.0473279");
                }
                fall_power ("energy_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0017439, 0.0060822, 0.0212132, 0.0739864, 0.2580460, 0.9000000");
                    values("0.0425573, 0.0424761, 0.0428709, 0.0440090, 0.0453126, 0.0460083, 0.0462416", \
                        "0.0421930, 0.0422320, 0.0424144, 0.0436538, 0.0450359, 0.0457087, 0.0459377", \
                        "0.0419683, 0.0419521, 0.0420592, 0.0431807, 0.0446085, 0.0453755, 0.0456457", \
                        "0.0422062, 0.0421395, 0.0420421, 0.0427786, 0.0442537, 0.0453166, 0.0457326", \
                        "0.0456110, 0.0452499, 0.0444249, 0.0442145, 0.0452565, 0.0464705, 0.0470614", \
                        "0.0544386, 0.0537686, 0.0521166, 0.0500313, 0.0499039, 0.0508904, 0.0516117", \
                        "0.0739151, 0.0730467, 0.0705910, 0.0660802, 0.0634797, 0.0635901, 0.0642469");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0017439, 0.0060822, 0.0212132, 0.0739864, 0.2580460, 0.9000000");
                    values("0.0591307, 0.0614364, 0.0682495, 0.0875721, 0.1470720, 0.3490230, 1.0504600", \
                        "0.0633130, 0.0655589, 0.0724031, 0.0916935, 0.1512010, 0.3531730, 1.0546200", \
                        "0.0731073, 0.0753519, 0.0821748, 0.1014080, 0.1608200, 0.3628650, 1.0643800", \
                        "0.0935335, 0.0959770, 0.1030000, 0.1223020, 0.1814370, 0.3835260, 1.0851900", \
                        "0.1181790, 0.1211050, 0.1295450, 0.1507240, 0.2103410, 0.4121540, 1.1138600", \
                        "0.1396860, 0.1431420, 0.1534870, 0.1787400, 0.2405020, 0.4419830, 1.1434700", \
                        "0.1429710, 0.1468370, 0.1589770, 0.1908110, 0.2607150, 0.4640950, 1.1655500");
                }
                cell_fall ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0017439, 0.0060822, 0.0212132, 0.0739864, 0.2580460, 0.9000000");
                    values("0.0633808, 0.0653103, 0.0709549, 0.0851546, 0.1187870, 0.2136640, 0.5347550", \
                        "0.0683040, 0.0701906, 0.0758107, 0.0900259, 0.1236790, 0.2185620, 0.5396540", \
                        "0.0800276, 0.0819682, 0.0875491, 0.1017340, 0.1353810, 0.2302890, 0.5513920", \
                        "0.1077550, 0.1096980, 0.1152600, 0.1294650, 0.1632350, 0.2582380, 0.5793730", \
                        "0.1548020, 0.1571150, 0.1637580, 0.1804070, 0.2171760, 0.3132340, 0.6342120", \
                        "0.2246130, 0.2273140, 0.2354290, 0.2558850, 0.2996800, 0.4002200, 0.7214610", \
                        "0.3391520, 0.3423460, 0.3519190, 0.3765900, 0.4306120, 0.5413710, 0.8633460");
                }
                rise_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0017439, 0.0060822, 0.0212132, 0.0739864, 0.2580460, 0.9000000");
                    values("0.0173111, 0.0190632, 0.0254668, 0.0479792, 0.1320060, 0.4324890, 1.4816500", \
                        "0.0171860, 0.0191003, 0.0254896, 0.0480131, 0.1320010, 0.4324980, 1.4816700", \
                        "0.0171041, 0.0191747, 0.0255439, 0.0480359, 0.1319980, 0.4324990, 1.4816700", \
                        "0.0190518, 0.0208747, 0.0271147, 0.0486767, 0.1320960, 0.4324900, 1.4816700", \
                        "0.0246180, 0.0266881, 0.0330560, 0.0533305, 0.1334950, 0.4325780, 1.4816700", \
                        "0.0315055, 0.0342374, 0.0424165, 0.0627764, 0.1375000, 0.4335250, 1.4817300", \
                        "0.0430755, 0.0460936, 0.0562008, 0.0810675, 0.1506690, 0.4377580, 1.4827700");
                }
                fall_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0017439, 0.0060822, 0.0212132, 0.0739864, 0.2580460, 0.9000000");
                    values("0.0140695, 0.0156978, 0.0192196, 0.0301561, 0.0625484, 0.1788250, 0.6009310", \
                        "0.0143274, 0.0154701, 0.0194331, 0.0302214, 0.0625712, 0.1788280, 0.6009260", \
                        "0.0140579, 0.0157449, 0.0192251, 0.0301338, 0.0625462, 0.1788180, 0.6009330", \
                        "0.0148594, 0.0163130, 0.0198469, 0.0306262, 0.0627558, 0.1788430, 0.6009330", \
                        "0.0213204, 0.0225097, 0.0266623, 0.0372548, 0.0674264, 0.1798910, 0.6009380", \
                        "0.0308178, 0.0322938, 0.0369751, 0.0495368, 0.0794736, 0.1854840, 0.6017390", \
                        "0.0445093, 0.0460489, 0.0514169, 0.0661244, 0.1001730, 0.1976530, 0.6043850");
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
                    values("0.0099297, 0.0101581, 0.0105707, 0.0109746, 0.0112056, 0.0113023, 0.0113381", \
                        "0.0097546, 0.0098454, 0.0101391, 0.0105943, 0.0109775, 0.0111691, 0.0112445", \
                        "0.0100077, 0.0099953, 0.0100305, 0.0103043, 0.0107360, 0.0110592, 0.0112103", \
                        "0.0109515, 0.0108389, 0.0106639, 0.0104988, 0.0106117, 0.0109296, 0.0111616", \
                        "0.0136534, 0.0133692, 0.0128508, 0.0120980, 0.0113599, 0.0110807, 0.0111615", \
                        "0.0205916, 0.0200320, 0.0189335, 0.0172438, 0.0150397, 0.0129578, 0.0118308", \
                        "0.0374587, 0.0365877, 0.0346366, 0.0312731, 0.0266430, 0.0209924, 0.0159631");
                }
                fall_power ("energy_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014601, 0.0042635, 0.0124499, 0.0363550, 0.1061605, 0.3100000");
                    values("-0.0029269, -0.0027687, -0.0024383, -0.0022115, -0.0021014, -0.0020604, -0.0020463", \
                        "-0.0032544, -0.0031414, -0.0028092, -0.0024106, -0.0021840, -0.0020902, -0.0020566", \
                        "-0.0035079, -0.0034430, -0.0031555, -0.0027162, -0.0023406, -0.0021570, -0.0020863", \
                        "-0.0029832, -0.0030931, -0.0031518, -0.0029358, -0.0025330, -0.0022487, -0.0021215", \
                        "-0.0005397, -0.0009671, -0.0017182, -0.0023775, -0.0024659, -0.0022743, -0.0021362", \
                        "0.0062693, 0.0054826, 0.0038207, 0.0012686, -0.0008126, -0.0016308, -0.0018811", \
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
                    values("0.0139265, 0.0172808, 0.0266280, 0.0529203, 0.1280600, 0.3464460, 0.9837100", \
                        "0.0190652, 0.0222178, 0.0313707, 0.0577171, 0.1331000, 0.3516440, 0.9889770", \
                        "0.0266922, 0.0319682, 0.0434742, 0.0693907, 0.1447500, 0.3634880, 1.0009400", \
                        "0.0383975, 0.0461888, 0.0636409, 0.0974953, 0.1723270, 0.3909170, 1.0284600", \
                        "0.0594674, 0.0698690, 0.0945315, 0.1456150, 0.2380760, 0.4551430, 1.0922000", \
                        "0.1011520, 0.1149490, 0.1476990, 0.2192970, 0.3591460, 0.6066230, 1.2406500", \
                        "0.1873510, 0.2055810, 0.2493810, 0.3449530, 0.5430640, 0.9144220, 1.5888100");
                }
                cell_fall ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014601, 0.0042635, 0.0124499, 0.0363550, 0.1061605, 0.3100000");
                    values("0.0100060, 0.0118755, 0.0171468, 0.0316711, 0.0736028, 0.1957400, 0.5522900", \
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
                    values("0.0098935, 0.0141255, 0.0273408, 0.0653586, 0.1767470, 0.5020800, 1.4520400", \
                        "0.0119335, 0.0154722, 0.0272821, 0.0653688, 0.1767610, 0.5020770, 1.4520500", \
                        "0.0193838, 0.0231204, 0.0319014, 0.0656727, 0.1767610, 0.5020810, 1.4520400", \
                        "0.0287975, 0.0350529, 0.0484235, 0.0763344, 0.1770030, 0.5020810, 1.4520400", \
                        "0.0441488, 0.0530264, 0.0738625, 0.1138420, 0.1975560, 0.5020790, 1.4520400", \
                        "0.0745605, 0.0857292, 0.1135080, 0.1745070, 0.2835470, 0.5356100, 1.4520500", \
                        "0.1401450, 0.1532390, 0.1875490, 0.2686920, 0.4363040, 0.7229390, 1.4962700");
                }
                fall_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014601, 0.0042635, 0.0124499, 0.0363550, 0.1061605, 0.3100000");
                    values("0.0055061, 0.0070690, 0.0137302, 0.0324482, 0.0874869, 0.2486440, 0.7192390", \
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
