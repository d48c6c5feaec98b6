/* ----------------------------------------------------------------------
 * sumac_lf__case_tt.lib  Test case, latch Liberty at tt
 * ----------------------------------------------------------------------
 *
 * Each table value encodes its place. In a 7 by 7 table the value
 * 0.Rij0 is table R at row i and column j, so point 4 4 reads 0.R440.
 * In a 3 by 3 table it is 0.0Rij, and in a one-dimensional table the
 * last digit is the point. The greater of two leakage states is the
 * second.
 *
 * run: case run 7
 */
library ("sumac_lf__tt_025C_1v80") {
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
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000;
        process : 1.0000000;
        temperature : 25.000000;
    }
    voltage_map("VGND", 0.0000000);
    voltage_map("VNB", 0.0000000);
    voltage_map("VPB", 1.8000000);
    voltage_map("VPWR", 1.8000000);
    cell ("sumac_lf__latch_1") {
        leakage_power () {
            value : 0.0071;
            when : "D&GATE&!GATE_N";
        }
        leakage_power () {
            value : 0.0093;
            when : "!D&GATE&!GATE_N";
        }
        area : 8.7584000;
        cell_leakage_power : 0.0082;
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
            capacitance : 0.0011;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0010;
            rise_capacitance : 0.0012;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    values("0.0081, 0.0082, 0.0083");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    values("0.0071, 0.0072, 0.0073");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000, 0.5000000, 1.5000000");
                    index_2("0.0100000, 0.5000000, 1.5000000");
                    values("0.0711, 0.0712, 0.0713", \
                           "0.0721, 0.0722, 0.0723", \
                           "0.0731, 0.0732, 0.0733");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000, 0.5000000, 1.5000000");
                    index_2("0.0100000, 0.5000000, 1.5000000");
                    values("0.0811, 0.0812, 0.0813", \
                           "0.0821, 0.0822, 0.0823", \
                           "0.0831, 0.0832, 0.0833");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000, 0.5000000, 1.5000000");
                    index_2("0.0100000, 0.5000000, 1.5000000");
                    values("-0.0311, -0.0312, -0.0313", \
                           "-0.0321, -0.0322, -0.0323", \
                           "-0.0331, -0.0332, -0.0333");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000, 0.5000000, 1.5000000");
                    index_2("0.0100000, 0.5000000, 1.5000000");
                    values("-0.0211, -0.0212, -0.0213", \
                           "-0.0221, -0.0222, -0.0223", \
                           "-0.0231, -0.0232, -0.0233");
                }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000, 0.5000000, 1.5000000");
                    index_2("0.0100000, 0.5000000, 1.5000000");
                    values("0.0911, 0.0912, 0.0913", \
                           "0.0921, 0.0922, 0.0923", \
                           "0.0931, 0.0932, 0.0933");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000, 0.5000000, 1.5000000");
                    index_2("0.0100000, 0.5000000, 1.5000000");
                    values("0.0611, 0.0612, 0.0613", \
                           "0.0621, 0.0622, 0.0623", \
                           "0.0631, 0.0632, 0.0633");
                }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000, 0.5000000, 1.5000000");
                    index_2("0.0100000, 0.5000000, 1.5000000");
                    values("0.0111, 0.0112, 0.0113", \
                           "0.0121, 0.0122, 0.0123", \
                           "0.0131, 0.0132, 0.0133");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000, 0.5000000, 1.5000000");
                    index_2("0.0100000, 0.5000000, 1.5000000");
                    values("0.0011, 0.0012, 0.0013", \
                           "0.0021, 0.0022, 0.0023", \
                           "0.0031, 0.0032, 0.0033");
                }
            }
        }
        pin ("GATE") {
            capacitance : 0.0021;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0020;
            rise_capacitance : 0.0022;
            internal_power () {
                when : "D";
                fall_power ("power_inputs_1") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    values("0.0101, 0.0102, 0.0103");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    values("0.0091, 0.0092, 0.0093");
                }
            }
            internal_power () {
                when : "!D";
                fall_power ("power_inputs_1") {
                    index_1("0.0140000, 0.1224740, 1.5000000");
                    values("0.0141, 0.0142, 0.0143");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0140000, 0.1224740, 1.5000000");
                    values("0.0151, 0.0152, 0.0153");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000, 0.5000000, 1.5000000");
                    values("0.0501, 0.0502, 0.0503");
                }
            }
        }
        pin ("GATE_N") {
            capacitance : 0.0031;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0030;
            rise_capacitance : 0.0032;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    values("0.0061, 0.0062, 0.0063");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    values("0.0051, 0.0052, 0.0053");
                }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : "min_pulse_width";
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000, 0.5000000, 1.5000000");
                    values("0.0601, 0.0602, 0.0603");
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
                    values("0.0211, 0.0212, 0.0213", \
                           "0.0221, 0.0222, 0.0223", \
                           "0.0231, 0.0232, 0.0233");
                }
                related_pin : "D";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    index_2("0.0005000, 0.0089506, 0.1602270");
                    values("0.0111, 0.0112, 0.0113", \
                           "0.0121, 0.0122, 0.0123", \
                           "0.0131, 0.0132, 0.0133");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    index_2("0.0005000, 0.0089506, 0.1602270");
                    values("0.0411, 0.0412, 0.0413", \
                           "0.0421, 0.0422, 0.0423", \
                           "0.0431, 0.0432, 0.0433");
                }
                related_pin : "GATE";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    index_2("0.0005000, 0.0089506, 0.1602270");
                    values("0.0311, 0.0312, 0.0313", \
                           "0.0321, 0.0322, 0.0323", \
                           "0.0331, 0.0332, 0.0333");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    index_2("0.0005000, 0.0089506, 0.1602270");
                    values("0.0611, 0.0612, 0.0613", \
                           "0.0621, 0.0622, 0.0623", \
                           "0.0631, 0.0632, 0.0633");
                }
                related_pin : "GATE_N";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    index_2("0.0005000, 0.0089506, 0.1602270");
                    values("0.0511, 0.0512, 0.0513", \
                           "0.0521, 0.0522, 0.0523", \
                           "0.0531, 0.0532, 0.0533");
                }
            }
            max_capacitance : 0.1602270;
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013080, 0.0034216, 0.0089506, 0.0234143, 0.0612504, 0.1602270");
                    values("0.2110, 0.2120, 0.2130, 0.2140, 0.2150, 0.2160, 0.2170", \
                           "0.2210, 0.2220, 0.2230, 0.2240, 0.2250, 0.2260, 0.2270", \
                           "0.2310, 0.2320, 0.2330, 0.2340, 0.2350, 0.2360, 0.2370", \
                           "0.2410, 0.2420, 0.2430, 0.2440, 0.2450, 0.2460, 0.2470", \
                           "0.2510, 0.2520, 0.2530, 0.2540, 0.2550, 0.2560, 0.2570", \
                           "0.2610, 0.2620, 0.2630, 0.2640, 0.2650, 0.2660, 0.2670", \
                           "0.2710, 0.2720, 0.2730, 0.2740, 0.2750, 0.2760, 0.2770");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013080, 0.0034216, 0.0089506, 0.0234143, 0.0612504, 0.1602270");
                    values("0.1110, 0.1120, 0.1130, 0.1140, 0.1150, 0.1160, 0.1170", \
                           "0.1210, 0.1220, 0.1230, 0.1240, 0.1250, 0.1260, 0.1270", \
                           "0.1310, 0.1320, 0.1330, 0.1340, 0.1350, 0.1360, 0.1370", \
                           "0.1410, 0.1420, 0.1430, 0.1440, 0.1450, 0.1460, 0.1470", \
                           "0.1510, 0.1520, 0.1530, 0.1540, 0.1550, 0.1560, 0.1570", \
                           "0.1610, 0.1620, 0.1630, 0.1640, 0.1650, 0.1660, 0.1670", \
                           "0.1710, 0.1720, 0.1730, 0.1740, 0.1750, 0.1760, 0.1770");
                }
                related_pin : "D";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013080, 0.0034216, 0.0089506, 0.0234143, 0.0612504, 0.1602270");
                    values("0.4110, 0.4120, 0.4130, 0.4140, 0.4150, 0.4160, 0.4170", \
                           "0.4210, 0.4220, 0.4230, 0.4240, 0.4250, 0.4260, 0.4270", \
                           "0.4310, 0.4320, 0.4330, 0.4340, 0.4350, 0.4360, 0.4370", \
                           "0.4410, 0.4420, 0.4430, 0.4440, 0.4450, 0.4460, 0.4470", \
                           "0.4510, 0.4520, 0.4530, 0.4540, 0.4550, 0.4560, 0.4570", \
                           "0.4610, 0.4620, 0.4630, 0.4640, 0.4650, 0.4660, 0.4670", \
                           "0.4710, 0.4720, 0.4730, 0.4740, 0.4750, 0.4760, 0.4770");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013080, 0.0034216, 0.0089506, 0.0234143, 0.0612504, 0.1602270");
                    values("0.3110, 0.3120, 0.3130, 0.3140, 0.3150, 0.3160, 0.3170", \
                           "0.3210, 0.3220, 0.3230, 0.3240, 0.3250, 0.3260, 0.3270", \
                           "0.3310, 0.3320, 0.3330, 0.3340, 0.3350, 0.3360, 0.3370", \
                           "0.3410, 0.3420, 0.3430, 0.3440, 0.3450, 0.3460, 0.3470", \
                           "0.3510, 0.3520, 0.3530, 0.3540, 0.3550, 0.3560, 0.3570", \
                           "0.3610, 0.3620, 0.3630, 0.3640, 0.3650, 0.3660, 0.3670", \
                           "0.3710, 0.3720, 0.3730, 0.3740, 0.3750, 0.3760, 0.3770");
                }
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013080, 0.0034216, 0.0089506, 0.0234143, 0.0612504, 0.1602270");
                    values("0.6110, 0.6120, 0.6130, 0.6140, 0.6150, 0.6160, 0.6170", \
                           "0.6210, 0.6220, 0.6230, 0.6240, 0.6250, 0.6260, 0.6270", \
                           "0.6310, 0.6320, 0.6330, 0.6340, 0.6350, 0.6360, 0.6370", \
                           "0.6410, 0.6420, 0.6430, 0.6440, 0.6450, 0.6460, 0.6470", \
                           "0.6510, 0.6520, 0.6530, 0.6540, 0.6550, 0.6560, 0.6570", \
                           "0.6610, 0.6620, 0.6630, 0.6640, 0.6650, 0.6660, 0.6670", \
                           "0.6710, 0.6720, 0.6730, 0.6740, 0.6750, 0.6760, 0.6770");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013080, 0.0034216, 0.0089506, 0.0234143, 0.0612504, 0.1602270");
                    values("0.5110, 0.5120, 0.5130, 0.5140, 0.5150, 0.5160, 0.5170", \
                           "0.5210, 0.5220, 0.5230, 0.5240, 0.5250, 0.5260, 0.5270", \
                           "0.5310, 0.5320, 0.5330, 0.5340, 0.5350, 0.5360, 0.5370", \
                           "0.5410, 0.5420, 0.5430, 0.5440, 0.5450, 0.5460, 0.5470", \
                           "0.5510, 0.5520, 0.5530, 0.5540, 0.5550, 0.5560, 0.5570", \
                           "0.5610, 0.5620, 0.5630, 0.5640, 0.5650, 0.5660, 0.5670", \
                           "0.5710, 0.5720, 0.5730, 0.5740, 0.5750, 0.5760, 0.5770");
                }
                related_pin : "GATE_N";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
        }
    }
}
