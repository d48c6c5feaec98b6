/* ----------------------------------------------------------------------
 * sumac_lf__case_ss.lib  Test case, latch Liberty at ss
 * ----------------------------------------------------------------------
 *
 * The ss case is the tt case with 1 added to each table value, or taken
 * from a negative one, so that point 4 4 of a delay table reads 1.R440.
 * Capacitances are 0.1 fF larger, and the greater of two leakage states
 * is the first.
 *
 * run: case run 7
 */
library ("sumac_lf__ss_100C_1v60") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6000000;
        process : 1.0000000;
        temperature : 100.00000;
    }
    voltage_map("VGND", 0.0000000);
    voltage_map("VNB", 0.0000000);
    voltage_map("VPB", 1.6000000);
    voltage_map("VPWR", 1.6000000);
    cell ("sumac_lf__latch_1") {
        leakage_power () {
            value : 0.0391;
            when : "D&GATE&!GATE_N";
        }
        leakage_power () {
            value : 0.0287;
            when : "!D&GATE&!GATE_N";
        }
        area : 8.7584000;
        cell_leakage_power : 0.0339;
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "GATE&!GATE_N";
        }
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
        pin ("D") {
            capacitance : 0.0012;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0011;
            rise_capacitance : 0.0013;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    values("1.0081, 1.0082, 1.0083");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    values("1.0071, 1.0072, 1.0073");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000, 0.5000000, 1.5000000");
                    index_2("0.0100000, 0.5000000, 1.5000000");
                    values("1.0711, 1.0712, 1.0713", \
                           "1.0721, 1.0722, 1.0723", \
                           "1.0731, 1.0732, 1.0733");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000, 0.5000000, 1.5000000");
                    index_2("0.0100000, 0.5000000, 1.5000000");
                    values("1.0811, 1.0812, 1.0813", \
                           "1.0821, 1.0822, 1.0823", \
                           "1.0831, 1.0832, 1.0833");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000, 0.5000000, 1.5000000");
                    index_2("0.0100000, 0.5000000, 1.5000000");
                    values("-1.0311, -1.0312, -1.0313", \
                           "-1.0321, -1.0322, -1.0323", \
                           "-1.0331, -1.0332, -1.0333");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000, 0.5000000, 1.5000000");
                    index_2("0.0100000, 0.5000000, 1.5000000");
                    values("-1.0211, -1.0212, -1.0213", \
                           "-1.0221, -1.0222, -1.0223", \
                           "-1.0231, -1.0232, -1.0233");
                }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000, 0.5000000, 1.5000000");
                    index_2("0.0100000, 0.5000000, 1.5000000");
                    values("1.0911, 1.0912, 1.0913", \
                           "1.0921, 1.0922, 1.0923", \
                           "1.0931, 1.0932, 1.0933");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000, 0.5000000, 1.5000000");
                    index_2("0.0100000, 0.5000000, 1.5000000");
                    values("1.0611, 1.0612, 1.0613", \
                           "1.0621, 1.0622, 1.0623", \
                           "1.0631, 1.0632, 1.0633");
                }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000, 0.5000000, 1.5000000");
                    index_2("0.0100000, 0.5000000, 1.5000000");
                    values("1.0111, 1.0112, 1.0113", \
                           "1.0121, 1.0122, 1.0123", \
                           "1.0131, 1.0132, 1.0133");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000, 0.5000000, 1.5000000");
                    index_2("0.0100000, 0.5000000, 1.5000000");
                    values("1.0011, 1.0012, 1.0013", \
                           "1.0021, 1.0022, 1.0023", \
                           "1.0031, 1.0032, 1.0033");
                }
            }
        }
        pin ("GATE") {
            capacitance : 0.0022;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0021;
            rise_capacitance : 0.0023;
            internal_power () {
                when : "D";
                fall_power ("power_inputs_1") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    values("1.0101, 1.0102, 1.0103");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    values("1.0091, 1.0092, 1.0093");
                }
            }
            internal_power () {
                when : "!D";
                fall_power ("power_inputs_1") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    values("1.0141, 1.0142, 1.0143");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    values("1.0151, 1.0152, 1.0153");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000, 0.5000000, 1.5000000");
                    values("1.0501, 1.0502, 1.0503");
                }
            }
        }
        pin ("GATE_N") {
            capacitance : 0.0032;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0031;
            rise_capacitance : 0.0033;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    values("1.0061, 1.0062, 1.0063");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    values("1.0051, 1.0052, 1.0053");
                }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : "min_pulse_width";
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000, 0.5000000, 1.5000000");
                    values("1.0601, 1.0602, 1.0603");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    index_2("0.0005000, 0.0089506, 0.1602270");
                    values("1.0211, 1.0212, 1.0213", \
                           "1.0221, 1.0222, 1.0223", \
                           "1.0231, 1.0232, 1.0233");
                }
                related_pin : "D";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    index_2("0.0005000, 0.0089506, 0.1602270");
                    values("1.0111, 1.0112, 1.0113", \
                           "1.0121, 1.0122, 1.0123", \
                           "1.0131, 1.0132, 1.0133");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    index_2("0.0005000, 0.0089506, 0.1602270");
                    values("1.0411, 1.0412, 1.0413", \
                           "1.0421, 1.0422, 1.0423", \
                           "1.0431, 1.0432, 1.0433");
                }
                related_pin : "GATE";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    index_2("0.0005000, 0.0089506, 0.1602270");
                    values("1.0311, 1.0312, 1.0313", \
                           "1.0321, 1.0322, 1.0323", \
                           "1.0331, 1.0332, 1.0333");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    index_2("0.0005000, 0.0089506, 0.1602270");
                    values("1.0611, 1.0612, 1.0613", \
                           "1.0621, 1.0622, 1.0623", \
                           "1.0631, 1.0632, 1.0633");
                }
                related_pin : "GATE_N";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    index_2("0.0005000, 0.0089506, 0.1602270");
                    values("1.0511, 1.0512, 1.0513", \
                           "1.0521, 1.0522, 1.0523", \
                           "1.0531, 1.0532, 1.0533");
                }
            }
            max_capacitance : 0.1602270;
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013080, 0.0034216, 0.0089506, 0.0234143, 0.0612504, 0.1602270");
                    values("1.2110, 1.2120, 1.2130, 1.2140, 1.2150, 1.2160, 1.2170", \
                           "1.2210, 1.2220, 1.2230, 1.2240, 1.2250, 1.2260, 1.2270", \
                           "1.2310, 1.2320, 1.2330, 1.2340, 1.2350, 1.2360, 1.2370", \
                           "1.2410, 1.2420, 1.2430, 1.2440, 1.2450, 1.2460, 1.2470", \
                           "1.2510, 1.2520, 1.2530, 1.2540, 1.2550, 1.2560, 1.2570", \
                           "1.2610, 1.2620, 1.2630, 1.2640, 1.2650, 1.2660, 1.2670", \
                           "1.2710, 1.2720, 1.2730, 1.2740, 1.2750, 1.2760, 1.2770");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013080, 0.0034216, 0.0089506, 0.0234143, 0.0612504, 0.1602270");
                    values("1.1110, 1.1120, 1.1130, 1.1140, 1.1150, 1.1160, 1.1170", \
                           "1.1210, 1.1220, 1.1230, 1.1240, 1.1250, 1.1260, 1.1270", \
                           "1.1310, 1.1320, 1.1330, 1.1340, 1.1350, 1.1360, 1.1370", \
                           "1.1410, 1.1420, 1.1430, 1.1440, 1.1450, 1.1460, 1.1470", \
                           "1.1510, 1.1520, 1.1530, 1.1540, 1.1550, 1.1560, 1.1570", \
                           "1.1610, 1.1620, 1.1630, 1.1640, 1.1650, 1.1660, 1.1670", \
                           "1.1710, 1.1720, 1.1730, 1.1740, 1.1750, 1.1760, 1.1770");
                }
                related_pin : "D";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013080, 0.0034216, 0.0089506, 0.0234143, 0.0612504, 0.1602270");
                    values("1.4110, 1.4120, 1.4130, 1.4140, 1.4150, 1.4160, 1.4170", \
                           "1.4210, 1.4220, 1.4230, 1.4240, 1.4250, 1.4260, 1.4270", \
                           "1.4310, 1.4320, 1.4330, 1.4340, 1.4350, 1.4360, 1.4370", \
                           "1.4410, 1.4420, 1.4430, 1.4440, 1.4450, 1.4460, 1.4470", \
                           "1.4510, 1.4520, 1.4530, 1.4540, 1.4550, 1.4560, 1.4570", \
                           "1.4610, 1.4620, 1.4630, 1.4640, 1.4650, 1.4660, 1.4670", \
                           "1.4710, 1.4720, 1.4730, 1.4740, 1.4750, 1.4760, 1.4770");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013080, 0.0034216, 0.0089506, 0.0234143, 0.0612504, 0.1602270");
                    values("1.3110, 1.3120, 1.3130, 1.3140, 1.3150, 1.3160, 1.3170", \
                           "1.3210, 1.3220, 1.3230, 1.3240, 1.3250, 1.3260, 1.3270", \
                           "1.3310, 1.3320, 1.3330, 1.3340, 1.3350, 1.3360, 1.3370", \
                           "1.3410, 1.3420, 1.3430, 1.3440, 1.3450, 1.3460, 1.3470", \
                           "1.3510, 1.3520, 1.3530, 1.3540, 1.3550, 1.3560, 1.3570", \
                           "1.3610, 1.3620, 1.3630, 1.3640, 1.3650, 1.3660, 1.3670", \
                           "1.3710, 1.3720, 1.3730, 1.3740, 1.3750, 1.3760, 1.3770");
                }
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013080, 0.0034216, 0.0089506, 0.0234143, 0.0612504, 0.1602270");
                    values("1.6110, 1.6120, 1.6130, 1.6140, 1.6150, 1.6160, 1.6170", \
                           "1.6210, 1.6220, 1.6230, 1.6240, 1.6250, 1.6260, 1.6270", \
                           "1.6310, 1.6320, 1.6330, 1.6340, 1.6350, 1.6360, 1.6370", \
                           "1.6410, 1.6420, 1.6430, 1.6440, 1.6450, 1.6460, 1.6470", \
                           "1.6510, 1.6520, 1.6530, 1.6540, 1.6550, 1.6560, 1.6570", \
                           "1.6610, 1.6620, 1.6630, 1.6640, 1.6650, 1.6660, 1.6670", \
                           "1.6710, 1.6720, 1.6730, 1.6740, 1.6750, 1.6760, 1.6770");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013080, 0.0034216, 0.0089506, 0.0234143, 0.0612504, 0.1602270");
                    values("1.5110, 1.5120, 1.5130, 1.5140, 1.5150, 1.5160, 1.5170", \
                           "1.5210, 1.5220, 1.5230, 1.5240, 1.5250, 1.5260, 1.5270", \
                           "1.5310, 1.5320, 1.5330, 1.5340, 1.5350, 1.5360, 1.5370", \
                           "1.5410, 1.5420, 1.5430, 1.5440, 1.5450, 1.5460, 1.5470", \
                           "1.5510, 1.5520, 1.5530, 1.5540, 1.5550, 1.5560, 1.5570", \
                           "1.5610, 1.5620, 1.5630, 1.5640, 1.5650, 1.5660, 1.5670", \
                           "1.5710, 1.5720, 1.5730, 1.5740, 1.5750, 1.5760, 1.5770");
                }
                related_pin : "GATE_N";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
        }
    }
}
