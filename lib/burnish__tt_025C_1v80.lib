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
                    values("0.0157609, 0.0158411, 0.0160339, 0.0166284, 0.0173943, 0.0178393, 0.0180080", \
                        "0.0156743, 0.0156985, 0.0159257, 0.0165148, 0.0172869, 0.0177403, 0.0179107", \
                        "0.0155692, 0.0155919, 0.0157944, 0.0163119, 0.0170714, 0.0175908, 0.0177973", \
                        "0.0157065, 0.0156764, 0.0157313, 0.0160121, 0.0166621, 0.0172919, 0.0175992", \
                        "0.0165417, 0.0164340, 0.0163046, 0.0162819, 0.0166513, 0.0172827, 0.0176998", \
                        "0.0190875, 0.0188790, 0.0185052, 0.0180773, 0.0179692, 0.0183731, 0.0188460", \
                        "0.0262858, 0.0258213, 0.0250365, 0.0240411, 0.0231655, 0.0229620, 0.0232801");
                }
                fall_power ("energy_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0212077, 0.0211769, 0.0212851, 0.0218591, 0.0225008, 0.0228430, 0.0229699", \
                        "0.0211211, 0.0210123, 0.0211146, 0.0217098, 0.0223605, 0.0226998, 0.0228255", \
                        "0.0209515, 0.0208436, 0.0209369, 0.0215100, 0.0221679, 0.0225337, 0.0226705", \
                        "0.0209255, 0.0208011, 0.0208171, 0.0212806, 0.0219776, 0.0224515, 0.0226466", \
                        "0.0222398, 0.0219667, 0.0216093, 0.0216618, 0.0222333, 0.0228079, 0.0230935", \
                        "0.0261734, 0.0256306, 0.0245941, 0.0238243, 0.0239510, 0.0244575, 0.0248103", \
                        "0.0346434, 0.0338892, 0.0321871, 0.0300058, 0.0292218, 0.0293902, 0.0297267");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0605209, 0.0641039, 0.0734926, 0.0975639, 0.1658450, 0.3752570, 1.0267300", \
                        "0.0647477, 0.0683562, 0.0777279, 0.1017660, 0.1700800, 0.3794970, 1.0309700", \
                        "0.0746435, 0.0782498, 0.0875884, 0.1115520, 0.1798430, 0.3893300, 1.0408400", \
                        "0.0953486, 0.0990814, 0.1086400, 0.1325990, 0.2007120, 0.4102860, 1.0619000", \
                        "0.1202160, 0.1247990, 0.1360680, 0.1617290, 0.2301280, 0.4394930, 1.0911200", \
                        "0.1404200, 0.1458950, 0.1597800, 0.1895430, 0.2593760, 0.4684800, 1.1199100", \
                        "0.1368720, 0.1431300, 0.1598690, 0.1972550, 0.2737010, 0.4835290, 1.1348100");
                }
                cell_fall ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0813095, 0.0848865, 0.0940881, 0.1147920, 0.1605470, 0.2804760, 0.6452130", \
                        "0.0861857, 0.0897525, 0.0989571, 0.1196660, 0.1654300, 0.2853640, 0.6501010", \
                        "0.0979429, 0.1015470, 0.1107050, 0.1313820, 0.1771470, 0.2970950, 0.6618410", \
                        "0.1263390, 0.1299270, 0.1390350, 0.1596540, 0.2054690, 0.3254890, 0.6902700", \
                        "0.1823120, 0.1862880, 0.1964490, 0.2188650, 0.2662550, 0.3865820, 0.7513230", \
                        "0.2672160, 0.2720250, 0.2843150, 0.3115450, 0.3655480, 0.4893850, 0.8540000", \
                        "0.4052480, 0.4108840, 0.4254520, 0.4583310, 0.5234520, 0.6551840, 1.0204900");
                }
                rise_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0183651, 0.0214086, 0.0305129, 0.0598521, 0.1577320, 0.4688160, 1.4397300", \
                        "0.0185366, 0.0215283, 0.0305805, 0.0598804, 0.1577100, 0.4688140, 1.4397400", \
                        "0.0185538, 0.0215250, 0.0305915, 0.0599193, 0.1577200, 0.4688160, 1.4397400", \
                        "0.0200729, 0.0232871, 0.0319169, 0.0604828, 0.1577970, 0.4688200, 1.4397400", \
                        "0.0258225, 0.0294286, 0.0380713, 0.0644941, 0.1588900, 0.4688600, 1.4397400", \
                        "0.0336171, 0.0378705, 0.0483984, 0.0737412, 0.1622740, 0.4696940, 1.4398200", \
                        "0.0453625, 0.0504233, 0.0639587, 0.0926091, 0.1737350, 0.4728550, 1.4407800");
                }
                fall_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0182274, 0.0208106, 0.0273514, 0.0437053, 0.0894622, 0.2375620, 0.7168390", \
                        "0.0182702, 0.0208813, 0.0272573, 0.0437269, 0.0894917, 0.2375510, 0.7168410", \
                        "0.0182013, 0.0207203, 0.0273686, 0.0437835, 0.0895063, 0.2375660, 0.7168370", \
                        "0.0183621, 0.0207358, 0.0274882, 0.0439725, 0.0895874, 0.2375730, 0.7168340", \
                        "0.0238386, 0.0262426, 0.0328237, 0.0485973, 0.0920137, 0.2379580, 0.7168450", \
                        "0.0340889, 0.0368845, 0.0443514, 0.0617945, 0.1033370, 0.2426460, 0.7172270", \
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
                    values("0.0289222, 0.0290141, 0.0292808, 0.0302962, 0.0322210, 0.0335795, 0.0340832", \
                        "0.0287103, 0.0287436, 0.0290364, 0.0300103, 0.0319294, 0.0333131, 0.0338311", \
                        "0.0284141, 0.0284510, 0.0287119, 0.0295738, 0.0313461, 0.0328702, 0.0334891", \
                        "0.0286797, 0.0286429, 0.0286198, 0.0290777, 0.0304190, 0.0321141, 0.0330209", \
                        "0.0304458, 0.0303202, 0.0300962, 0.0299320, 0.0305680, 0.0321137, 0.0332906", \
                        "0.0361249, 0.0358274, 0.0352288, 0.0343900, 0.0340142, 0.0349119, 0.0361877", \
                        "0.0528202, 0.0521324, 0.0507370, 0.0488489, 0.0469687, 0.0464534, 0.0473279");
                }
                fall_power ("energy_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0017439, 0.0060822, 0.0212132, 0.0739864, 0.2580460, 0.9000000");
                    values("0.0425573, 0.0424761, 0.0428705, 0.0440088, 0.0453122, 0.0460083, 0.0462410", \
                        "0.0421930, 0.0422313, 0.0424142, 0.0436535, 0.0450357, 0.0457085, 0.0459375", \
                        "0.0419679, 0.0419519, 0.0420584, 0.0431807, 0.0446085, 0.0453755, 0.0456457", \
                        "0.0422062, 0.0421395, 0.0420423, 0.0427786, 0.0442537, 0.0453166, 0.0457326", \
                        "0.0456110, 0.0452499, 0.0444249, 0.0442145, 0.0452565, 0.0464705, 0.0470614", \
                        "0.0544384, 0.0537685, 0.0521168, 0.0500317, 0.0499040, 0.0508906, 0.0516119", \
                        "0.0739151, 0.0730467, 0.0705910, 0.0660800, 0.0634797, 0.0635901, 0.0642469");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0017439, 0.0060822, 0.0212132, 0.0739864, 0.2580460, 0.9000000");
                    values("0.0591310, 0.0614366, 0.0682495, 0.0875723, 0.1470730, 0.3490230, 1.0504600", \
                        "0.0633130, 0.0655586, 0.0724026, 0.0916931, 0.1512000, 0.3531730, 1.0546200", \
                        "0.0731082, 0.0753526, 0.0821748, 0.1014080, 0.1608200, 0.3628660, 1.0643800", \
                        "0.0935335, 0.0959770, 0.1030000, 0.1223020, 0.1814370, 0.3835260, 1.0851900", \
                        "0.1181790, 0.1211050, 0.1295450, 0.1507240, 0.2103410, 0.4121540, 1.1138600", \
                        "0.1396860, 0.1431420, 0.1534870, 0.1787400, 0.2405020, 0.4419830, 1.1434700", \
                        "0.1429680, 0.1468350, 0.1589760, 0.1908100, 0.2607130, 0.4640970, 1.1655500");
                }
                cell_fall ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0017439, 0.0060822, 0.0212132, 0.0739864, 0.2580460, 0.9000000");
                    values("0.0633808, 0.0653103, 0.0709536, 0.0851533, 0.1187860, 0.2136640, 0.5347540", \
                        "0.0683040, 0.0701906, 0.0758107, 0.0900255, 0.1236790, 0.2185610, 0.5396530", \
                        "0.0800276, 0.0819682, 0.0875491, 0.1017340, 0.1353810, 0.2302890, 0.5513920", \
                        "0.1077550, 0.1096980, 0.1152600, 0.1294650, 0.1632350, 0.2582380, 0.5793730", \
                        "0.1548020, 0.1571150, 0.1637580, 0.1804070, 0.2171760, 0.3132340, 0.6342120", \
                        "0.2246130, 0.2273140, 0.2354290, 0.2558850, 0.2996790, 0.4002200, 0.7214610", \
                        "0.3391520, 0.3423460, 0.3519190, 0.3765900, 0.4306120, 0.5413710, 0.8633460");
                }
                rise_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0017439, 0.0060822, 0.0212132, 0.0739864, 0.2580460, 0.9000000");
                    values("0.0173113, 0.0190633, 0.0254668, 0.0479792, 0.1320060, 0.4324890, 1.4816600", \
                        "0.0171877, 0.0191004, 0.0254897, 0.0480132, 0.1320010, 0.4324980, 1.4816700", \
                        "0.0171070, 0.0191745, 0.0255439, 0.0480359, 0.1319980, 0.4324990, 1.4816700", \
                        "0.0190518, 0.0208747, 0.0271147, 0.0486767, 0.1320960, 0.4324900, 1.4816700", \
                        "0.0246180, 0.0266881, 0.0330560, 0.0533305, 0.1334950, 0.4325780, 1.4816700", \
                        "0.0315058, 0.0342380, 0.0424166, 0.0627764, 0.1375000, 0.4335250, 1.4817300", \
                        "0.0430761, 0.0460937, 0.0562010, 0.0810677, 0.1506690, 0.4377600, 1.4827700");
                }
                fall_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0017439, 0.0060822, 0.0212132, 0.0739864, 0.2580460, 0.9000000");
                    values("0.0140695, 0.0156978, 0.0192196, 0.0301562, 0.0625485, 0.1788250, 0.6009310", \
                        "0.0143274, 0.0154701, 0.0194331, 0.0302214, 0.0625712, 0.1788280, 0.6009260", \
                        "0.0140579, 0.0157449, 0.0192251, 0.0301338, 0.0625462, 0.1788180, 0.6009330", \
                        "0.0148594, 0.0163130, 0.0198469, 0.0306262, 0.0627558, 0.1788430, 0.6009330", \
                        "0.0213204, 0.0225097, 0.0266623, 0.0372548, 0.0674264, 0.1798910, 0.6009380", \
                        "0.0308178, 0.0322938, 0.0369752, 0.0495368, 0.0794736, 0.1854840, 0.6017390", \
                        "0.0445093, 0.0460489, 0.0514169, 0.0661244, 0.1001730, 0.1976530, 0.6043850");
                }
            }
        }
    }
    cell ("burnish__clkdiff_4") {
        leakage_power () {
            value : 1.7393200;
            when : "A";
        }
        leakage_power () {
            value : 1.3758800;
            when : "!A";
        }
        area : 18.7680;
        cell_leakage_power : 1.7393200;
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
            capacitance : 0.0056751;
            direction : "input";
            fall_capacitance : 0.0056343;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0057158;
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
                    values("0.0214126, 0.0212757, 0.0211595, 0.0214688, 0.0222664, 0.0229549, 0.0232643", \
                        "0.0212568, 0.0211287, 0.0210098, 0.0212837, 0.0220981, 0.0227947, 0.0231031", \
                        "0.0210505, 0.0209273, 0.0208021, 0.0210720, 0.0218641, 0.0225723, 0.0228916", \
                        "0.0209082, 0.0208011, 0.0206523, 0.0208911, 0.0215949, 0.0223122, 0.0226899", \
                        "0.0215615, 0.0213986, 0.0211504, 0.0211930, 0.0216685, 0.0223039, 0.0227581", \
                        "0.0238654, 0.0235816, 0.0231374, 0.0228780, 0.0230126, 0.0234185, 0.0238673", \
                        "0.0299119, 0.0294285, 0.0286130, 0.0279204, 0.0275259, 0.0274809, 0.0277425");
                }
                fall_power ("energy_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0287334, 0.0285585, 0.0283542, 0.0285449, 0.0292893, 0.0299112, 0.0302115", \
                        "0.0284881, 0.0283441, 0.0281078, 0.0283097, 0.0290535, 0.0296771, 0.0299748", \
                        "0.0282733, 0.0281191, 0.0278937, 0.0280781, 0.0288311, 0.0294602, 0.0297561", \
                        "0.0281806, 0.0280309, 0.0277819, 0.0279167, 0.0286447, 0.0293197, 0.0296408", \
                        "0.0289341, 0.0286942, 0.0283507, 0.0282423, 0.0288317, 0.0295580, 0.0299511", \
                        "0.0322255, 0.0318822, 0.0311244, 0.0303169, 0.0303801, 0.0309777, 0.0314131", \
                        "0.0397351, 0.0392744, 0.0381322, 0.0362871, 0.0352300, 0.0353794, 0.0357428");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0936147, 0.0978918, 0.1088790, 0.1348510, 0.1996410, 0.3874490, 0.9687060", \
                        "0.0984629, 0.1027350, 0.1137160, 0.1396850, 0.2044780, 0.3922950, 0.9735500", \
                        "0.1095590, 0.1138340, 0.1248170, 0.1507760, 0.2155350, 0.4033740, 0.9846450", \
                        "0.1356300, 0.1398920, 0.1508220, 0.1766770, 0.2412540, 0.4290940, 1.0104800", \
                        "0.1852020, 0.1898620, 0.2017760, 0.2289020, 0.2939670, 0.4815740, 1.0630400", \
                        "0.2496890, 0.2549550, 0.2688450, 0.2998550, 0.3682980, 0.5569120, 1.1379900", \
                        "0.3219590, 0.3277300, 0.3436420, 0.3810640, 0.4569820, 0.6465950, 1.2281800");
                }
                cell_fall ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.1123410, 0.1158850, 0.1249590, 0.1455910, 0.1884530, 0.2861440, 0.5615540", \
                        "0.1171570, 0.1206550, 0.1297330, 0.1503610, 0.1932290, 0.2908820, 0.5662350", \
                        "0.1285260, 0.1320570, 0.1411150, 0.1617150, 0.2045620, 0.3022020, 0.5775080", \
                        "0.1563060, 0.1598340, 0.1688680, 0.1894020, 0.2322290, 0.3298950, 0.6051930", \
                        "0.2203940, 0.2240550, 0.2334230, 0.2542970, 0.2974850, 0.3953860, 0.6707200", \
                        "0.3235860, 0.3279180, 0.3391440, 0.3643640, 0.4145710, 0.5178660, 0.7937780", \
                        "0.4764780, 0.4815540, 0.4949470, 0.5256890, 0.5877680, 0.7047580, 0.9850540");
                }
                rise_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0238388, 0.0275528, 0.0371987, 0.0638109, 0.1476150, 0.4228220, 1.2914200", \
                        "0.0239413, 0.0274866, 0.0371832, 0.0638301, 0.1476150, 0.4228170, 1.2914200", \
                        "0.0238439, 0.0275547, 0.0371954, 0.0638032, 0.1476100, 0.4228180, 1.2914200", \
                        "0.0240325, 0.0275225, 0.0370824, 0.0638176, 0.1476110, 0.4227990, 1.2914200", \
                        "0.0282014, 0.0319272, 0.0415589, 0.0674054, 0.1489690, 0.4228700, 1.2914200", \
                        "0.0363625, 0.0406793, 0.0519637, 0.0780496, 0.1557890, 0.4250350, 1.2914500", \
                        "0.0497103, 0.0541094, 0.0672774, 0.0970668, 0.1702030, 0.4294540, 1.2936300");
                }
                fall_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0228701, 0.0251731, 0.0311740, 0.0458946, 0.0821564, 0.1891230, 0.5425790", \
                        "0.0228944, 0.0249957, 0.0311609, 0.0458269, 0.0821080, 0.1890610, 0.5425020", \
                        "0.0228072, 0.0251609, 0.0311379, 0.0458761, 0.0820943, 0.1890100, 0.5424380", \
                        "0.0227916, 0.0251503, 0.0311471, 0.0459146, 0.0821201, 0.1889950, 0.5423910", \
                        "0.0256358, 0.0278293, 0.0337436, 0.0478911, 0.0831124, 0.1892800, 0.5423970", \
                        "0.0383900, 0.0406191, 0.0470024, 0.0623480, 0.0968909, 0.1967080, 0.5433560", \
                        "0.0580857, 0.0604884, 0.0675668, 0.0854467, 0.1240530, 0.2172900, 0.5502270");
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
                    values("0.0287334, 0.0285585, 0.0283542, 0.0285449, 0.0292893, 0.0299112, 0.0302115", \
                        "0.0284881, 0.0283441, 0.0281078, 0.0283097, 0.0290535, 0.0296771, 0.0299748", \
                        "0.0282733, 0.0281191, 0.0278937, 0.0280781, 0.0288311, 0.0294602, 0.0297561", \
                        "0.0281806, 0.0280309, 0.0277819, 0.0279167, 0.0286447, 0.0293197, 0.0296408", \
                        "0.0289341, 0.0286942, 0.0283507, 0.0282423, 0.0288317, 0.0295580, 0.0299511", \
                        "0.0322255, 0.0318822, 0.0311244, 0.0303169, 0.0303801, 0.0309777, 0.0314131", \
                        "0.0397351, 0.0392744, 0.0381322, 0.0362871, 0.0352300, 0.0353794, 0.0357428");
                }
                fall_power ("energy_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0214126, 0.0212757, 0.0211595, 0.0214688, 0.0222664, 0.0229549, 0.0232643", \
                        "0.0212568, 0.0211287, 0.0210098, 0.0212837, 0.0220981, 0.0227947, 0.0231031", \
                        "0.0210505, 0.0209273, 0.0208021, 0.0210720, 0.0218641, 0.0225723, 0.0228916", \
                        "0.0209082, 0.0208011, 0.0206523, 0.0208911, 0.0215949, 0.0223122, 0.0226899", \
                        "0.0215615, 0.0213986, 0.0211504, 0.0211930, 0.0216685, 0.0223039, 0.0227581", \
                        "0.0238654, 0.0235816, 0.0231374, 0.0228780, 0.0230126, 0.0234185, 0.0238673", \
                        "0.0299119, 0.0294285, 0.0286130, 0.0279204, 0.0275259, 0.0274809, 0.0277425");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.1121170, 0.1154800, 0.1240910, 0.1451050, 0.2016930, 0.3728860, 0.9044130", \
                        "0.1165680, 0.1199120, 0.1285480, 0.1495630, 0.2061380, 0.3773290, 0.9088590", \
                        "0.1285990, 0.1319810, 0.1405790, 0.1615860, 0.2181820, 0.3893680, 0.9208930", \
                        "0.1552180, 0.1585650, 0.1671960, 0.1882040, 0.2447640, 0.4159640, 0.9474980", \
                        "0.1992740, 0.2027290, 0.2114430, 0.2325340, 0.2891080, 0.4603090, 0.9918580", \
                        "0.2715740, 0.2751240, 0.2840170, 0.3052620, 0.3618070, 0.5330030, 1.0645900", \
                        "0.4054690, 0.4092460, 0.4186520, 0.4403980, 0.4970060, 0.6681370, 1.1997500");
                }
                cell_fall ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.1089870, 0.1121920, 0.1204300, 0.1390100, 0.1782740, 0.2721740, 0.5463690", \
                        "0.1129800, 0.1161830, 0.1243690, 0.1429870, 0.1822560, 0.2761560, 0.5503540", \
                        "0.1209860, 0.1241620, 0.1323900, 0.1509890, 0.1902640, 0.2841760, 0.5583750", \
                        "0.1307000, 0.1338850, 0.1420580, 0.1606890, 0.1999930, 0.2939200, 0.5681250", \
                        "0.1378420, 0.1409870, 0.1491930, 0.1678280, 0.2071710, 0.3011610, 0.5753770", \
                        "0.1346210, 0.1377740, 0.1460230, 0.1646810, 0.2041040, 0.2982200, 0.5724230", \
                        "0.0966857, 0.0999332, 0.1083270, 0.1272900, 0.1671720, 0.2616130, 0.5360680");
                }
                rise_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0189732, 0.0215470, 0.0292617, 0.0526187, 0.1308760, 0.3843980, 1.1778100", \
                        "0.0188576, 0.0216809, 0.0293342, 0.0526271, 0.1308500, 0.3844050, 1.1778100", \
                        "0.0190981, 0.0215986, 0.0291773, 0.0526151, 0.1308810, 0.3844010, 1.1778100", \
                        "0.0188113, 0.0215767, 0.0293697, 0.0526388, 0.1308720, 0.3844010, 1.1778100", \
                        "0.0196970, 0.0222424, 0.0296530, 0.0529624, 0.1310030, 0.3844190, 1.1778200", \
                        "0.0204133, 0.0231236, 0.0305405, 0.0534550, 0.1311570, 0.3844630, 1.1778200", \
                        "0.0222020, 0.0249877, 0.0325127, 0.0548972, 0.1315410, 0.3845300, 1.1778200");
                }
                fall_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0015593, 0.0048629, 0.0151658, 0.0472965, 0.1475004, 0.4600000");
                    values("0.0188367, 0.0207639, 0.0264833, 0.0403039, 0.0752908, 0.1834550, 0.5398610", \
                        "0.0185387, 0.0208042, 0.0264005, 0.0401476, 0.0753480, 0.1834470, 0.5398690", \
                        "0.0187227, 0.0209172, 0.0265374, 0.0403063, 0.0752872, 0.1834490, 0.5398660", \
                        "0.0186240, 0.0208972, 0.0264771, 0.0402043, 0.0753961, 0.1834660, 0.5398700", \
                        "0.0186592, 0.0209921, 0.0265783, 0.0403484, 0.0754838, 0.1835370, 0.5398790", \
                        "0.0190186, 0.0212350, 0.0268564, 0.0406623, 0.0756495, 0.1836990, 0.5398400", \
                        "0.0200399, 0.0221475, 0.0278132, 0.0416749, 0.0765292, 0.1841250, 0.5400690");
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
            capacitance : 0.0040131;
            direction : "input";
            fall_capacitance : 0.0040034;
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
                    values("0.0099296, 0.0101581, 0.0105691, 0.0109743, 0.0112056, 0.0113023, 0.0113381", \
                        "0.0097546, 0.0098450, 0.0101391, 0.0105939, 0.0109775, 0.0111691, 0.0112445", \
                        "0.0100077, 0.0099953, 0.0100305, 0.0103043, 0.0107360, 0.0110592, 0.0112103", \
                        "0.0109515, 0.0108389, 0.0106639, 0.0104988, 0.0106117, 0.0109296, 0.0111616", \
                        "0.0136534, 0.0133692, 0.0128508, 0.0120980, 0.0113599, 0.0110807, 0.0111615", \
                        "0.0205914, 0.0200319, 0.0189336, 0.0172441, 0.0150399, 0.0129578, 0.0118308", \
                        "0.0374587, 0.0365877, 0.0346366, 0.0312731, 0.0266432, 0.0209924, 0.0159631");
                }
                fall_power ("energy_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014601, 0.0042635, 0.0124499, 0.0363550, 0.1061605, 0.3100000");
                    values("-0.0029269, -0.0027687, -0.0024383, -0.0022115, -0.0021014, -0.0020604, -0.0020463", \
                        "-0.0032557, -0.0031428, -0.0028097, -0.0024109, -0.0021841, -0.0020902, -0.0020566", \
                        "-0.0035079, -0.0034430, -0.0031555, -0.0027162, -0.0023406, -0.0021570, -0.0020863", \
                        "-0.0029841, -0.0030931, -0.0031518, -0.0029358, -0.0025330, -0.0022487, -0.0021215", \
                        "-0.0005397, -0.0009671, -0.0017182, -0.0023775, -0.0024659, -0.0022743, -0.0021362", \
                        "0.0062693, 0.0054825, 0.0038207, 0.0012685, -0.0008126, -0.0016308, -0.0018811", \
                        "0.0230626, 0.0219158, 0.0192354, 0.0141287, 0.0072024, 0.0022031, -0.0001410");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014601, 0.0042635, 0.0124499, 0.0363550, 0.1061605, 0.3100000");
                    values("0.0139265, 0.0172808, 0.0266249, 0.0529192, 0.1280600, 0.3464460, 0.9837090", \
                        "0.0190652, 0.0222178, 0.0313707, 0.0577166, 0.1331000, 0.3516440, 0.9889770", \
                        "0.0266922, 0.0319682, 0.0434742, 0.0693907, 0.1447500, 0.3634880, 1.0009400", \
                        "0.0383975, 0.0461888, 0.0636409, 0.0974953, 0.1723270, 0.3909170, 1.0284600", \
                        "0.0594674, 0.0698690, 0.0945315, 0.1456150, 0.2380760, 0.4551430, 1.0922000", \
                        "0.1011520, 0.1149490, 0.1476990, 0.2192970, 0.3591460, 0.6066230, 1.2406500", \
                        "0.1873510, 0.2055810, 0.2493810, 0.3449530, 0.5430640, 0.9144240, 1.5888100");
                }
                cell_fall ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014601, 0.0042635, 0.0124499, 0.0363550, 0.1061605, 0.3100000");
                    values("0.0100060, 0.0118755, 0.0171468, 0.0316711, 0.0736028, 0.1957400, 0.5522900", \
                        "0.0125920, 0.0153223, 0.0211897, 0.0358798, 0.0779104, 0.2000970, 0.5566620", \
                        "0.0144784, 0.0186785, 0.0278900, 0.0457013, 0.0878215, 0.2100780, 0.5666730", \
                        "0.0138498, 0.0200325, 0.0338592, 0.0613009, 0.1108390, 0.2330680, 0.5896750", \
                        "0.0061481, 0.0150925, 0.0353162, 0.0761034, 0.1513830, 0.2864290, 0.6428000", \
                        "-0.0203700, -0.0075112, 0.0217877, 0.0812564, 0.1932660, 0.3929040, 0.7659390", \
                        "-0.0926873, -0.0748644, -0.0332620, 0.0526895, 0.2162570, 0.5145900, 1.0368700");
                }
                rise_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014601, 0.0042635, 0.0124499, 0.0363550, 0.1061605, 0.3100000");
                    values("0.0098935, 0.0141255, 0.0273407, 0.0653585, 0.1767470, 0.5020800, 1.4520400", \
                        "0.0119335, 0.0154722, 0.0272821, 0.0653688, 0.1767610, 0.5020770, 1.4520500", \
                        "0.0193838, 0.0231204, 0.0319014, 0.0656727, 0.1767610, 0.5020810, 1.4520400", \
                        "0.0287975, 0.0350529, 0.0484235, 0.0763344, 0.1770030, 0.5020810, 1.4520400", \
                        "0.0441488, 0.0530264, 0.0738625, 0.1138420, 0.1975560, 0.5020790, 1.4520400", \
                        "0.0745605, 0.0857292, 0.1135080, 0.1745070, 0.2835470, 0.5356100, 1.4520500", \
                        "0.1401450, 0.1532390, 0.1875490, 0.2686920, 0.4363040, 0.7229400, 1.4962700");
                }
                fall_transition ("delay_template") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0014601, 0.0042635, 0.0124499, 0.0363550, 0.1061605, 0.3100000");
                    values("0.0055061, 0.0070690, 0.0137302, 0.0324482, 0.0874869, 0.2486440, 0.7192390", \
                        "0.0083221, 0.0096118, 0.0147936, 0.0324644, 0.0875289, 0.2486430, 0.7192360", \
                        "0.0126008, 0.0154576, 0.0213625, 0.0356812, 0.0875325, 0.2486430, 0.7192350", \
                        "0.0203973, 0.0243159, 0.0335558, 0.0519513, 0.0942564, 0.2486440, 0.7192360", \
                        "0.0352527, 0.0411879, 0.0545104, 0.0814344, 0.1319460, 0.2592020, 0.7192360", \
                        "0.0656869, 0.0739888, 0.0929977, 0.1313640, 0.2053070, 0.3398320, 0.7312420", \
                        "0.1299510, 0.1407840, 0.1673530, 0.2224570, 0.3276000, 0.5251300, 0.8884380");
                }
            }
        }
    }
}
