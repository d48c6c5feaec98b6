/* ----------------------------------------------------------------------
 * sumac_lf__rf16x16__case_tt.lib  Test case, register file Liberty
 * ----------------------------------------------------------------------
 *
 * A made-up Liberty of the register file in the shape of the macro's:
 * bus pins by type, an RA to RD arc into bus RD, a CLK to RD arc of
 * the write-through, setup and hold of WA, WE and WD to CLK, CLK's
 * high and low pulse widths in one min_pulse_width group and no
 * latch or ff group. Its numbers are codes, not measurements. The RA
 * to RD cell_rise reads 1.1ij at row i and column j, so that its
 * middle grid point 4 4 reads 1.144, and each other table has its own
 * first digits. The setup and hold of WE and of each bus have unequal
 * rise and fall constraints, the greater of the two in either order.
 */
library ("sumac_lf__rf16x16__case_tt") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000, "pf");
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("pulse_3") {
        variable_1 : "related_pin_transition";
        index_1 ("1, 2, 3");
    }
    type ("address_4") {
        base_type : "array";
        data_type : "bit";
        bit_width : 4;
        bit_from : 3;
        bit_to : 0;
        downto : "true";
    }
    type ("data_16") {
        base_type : "array";
        data_type : "bit";
        bit_width : 16;
        bit_from : 15;
        bit_to : 0;
        downto : "true";
    }
    cell ("sumac_lf__rf16x16") {
        area : 4572.1600;
        dont_touch : "true";
        dont_use : "true";
        cell_leakage_power : 2.5000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0120;
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1 ("0.0100, 0.1225, 1.5000");
                    values ("1.1000, 1.2000, 1.4000");
                }
                fall_constraint ("pulse_3") {
                    index_1 ("0.0100, 0.1225, 1.5000");
                    values ("1.2000, 1.3000, 1.5000");
                }
            }
        }
        pin ("WE") {
            direction : "input";
            capacitance : 0.0030;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.0100, 0.5000, 1.5000");
                    index_2 ("0.0100, 0.5000, 1.5000");
                    values ("0.611, 0.612, 0.613", \
                            "0.621, 0.622, 0.623", \
                            "0.631, 0.632, 0.633");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.0100, 0.5000, 1.5000");
                    index_2 ("0.0100, 0.5000, 1.5000");
                    values ("0.711, 0.712, 0.713", \
                            "0.721, 0.722, 0.723", \
                            "0.731, 0.732, 0.733");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("scalar") {
                    values ("0.382");
                }
                fall_constraint ("scalar") {
                    values ("0.381");
                }
            }
        }
        bus ("WA") {
            bus_type : "address_4";
            direction : "input";
            capacitance : 0.0040;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("scalar") {
                    values ("0.311");
                }
                fall_constraint ("scalar") {
                    values ("0.312");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("scalar") {
                    values ("0.352");
                }
                fall_constraint ("scalar") {
                    values ("0.351");
                }
            }
        }
        bus ("WD") {
            bus_type : "data_16";
            direction : "input";
            capacitance : 0.0038;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("scalar") {
                    values ("0.422");
                }
                fall_constraint ("scalar") {
                    values ("0.421");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("scalar") {
                    values ("0.391");
                }
                fall_constraint ("scalar") {
                    values ("0.392");
                }
            }
        }
        bus ("RA") {
            bus_type : "address_4";
            direction : "input";
            capacitance : 0.0052;
        }
        bus ("RD") {
            bus_type : "data_16";
            direction : "output";
            max_capacitance : 0.1000;
            timing () {
                related_pin : "RA";
                timing_sense : "non_unate";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100, 0.0231, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2 ("0.0010, 0.0022, 0.0046, 0.0100, 0.0215, 0.0464, 0.1000");
                    values ("1.111, 1.112, 1.113, 1.114, 1.115, 1.116, 1.117", \
                            "1.121, 1.122, 1.123, 1.124, 1.125, 1.126, 1.127", \
                            "1.131, 1.132, 1.133, 1.134, 1.135, 1.136, 1.137", \
                            "1.141, 1.142, 1.143, 1.144, 1.145, 1.146, 1.147", \
                            "1.151, 1.152, 1.153, 1.154, 1.155, 1.156, 1.157", \
                            "1.161, 1.162, 1.163, 1.164, 1.165, 1.166, 1.167", \
                            "1.171, 1.172, 1.173, 1.174, 1.175, 1.176, 1.177");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100, 0.0231, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2 ("0.0010, 0.0022, 0.0046, 0.0100, 0.0215, 0.0464, 0.1000");
                    values ("1.211, 1.212, 1.213, 1.214, 1.215, 1.216, 1.217", \
                            "1.221, 1.222, 1.223, 1.224, 1.225, 1.226, 1.227", \
                            "1.231, 1.232, 1.233, 1.234, 1.235, 1.236, 1.237", \
                            "1.241, 1.242, 1.243, 1.244, 1.245, 1.246, 1.247", \
                            "1.251, 1.252, 1.253, 1.254, 1.255, 1.256, 1.257", \
                            "1.261, 1.262, 1.263, 1.264, 1.265, 1.266, 1.267", \
                            "1.271, 1.272, 1.273, 1.274, 1.275, 1.276, 1.277");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100, 0.0231, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2 ("0.0010, 0.0022, 0.0046, 0.0100, 0.0215, 0.0464, 0.1000");
                    values ("0.311, 0.312, 0.313, 0.314, 0.315, 0.316, 0.317", \
                            "0.321, 0.322, 0.323, 0.324, 0.325, 0.326, 0.327", \
                            "0.331, 0.332, 0.333, 0.334, 0.335, 0.336, 0.337", \
                            "0.341, 0.342, 0.343, 0.344, 0.345, 0.346, 0.347", \
                            "0.351, 0.352, 0.353, 0.354, 0.355, 0.356, 0.357", \
                            "0.361, 0.362, 0.363, 0.364, 0.365, 0.366, 0.367", \
                            "0.371, 0.372, 0.373, 0.374, 0.375, 0.376, 0.377");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100, 0.0231, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2 ("0.0010, 0.0022, 0.0046, 0.0100, 0.0215, 0.0464, 0.1000");
                    values ("0.411, 0.412, 0.413, 0.414, 0.415, 0.416, 0.417", \
                            "0.421, 0.422, 0.423, 0.424, 0.425, 0.426, 0.427", \
                            "0.431, 0.432, 0.433, 0.434, 0.435, 0.436, 0.437", \
                            "0.441, 0.442, 0.443, 0.444, 0.445, 0.446, 0.447", \
                            "0.451, 0.452, 0.453, 0.454, 0.455, 0.456, 0.457", \
                            "0.461, 0.462, 0.463, 0.464, 0.465, 0.466, 0.467", \
                            "0.471, 0.472, 0.473, 0.474, 0.475, 0.476, 0.477");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100, 0.0231, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2 ("0.0010, 0.0022, 0.0046, 0.0100, 0.0215, 0.0464, 0.1000");
                    values ("2.511, 2.512, 2.513, 2.514, 2.515, 2.516, 2.517", \
                            "2.521, 2.522, 2.523, 2.524, 2.525, 2.526, 2.527", \
                            "2.531, 2.532, 2.533, 2.534, 2.535, 2.536, 2.537", \
                            "2.541, 2.542, 2.543, 2.544, 2.545, 2.546, 2.547", \
                            "2.551, 2.552, 2.553, 2.554, 2.555, 2.556, 2.557", \
                            "2.561, 2.562, 2.563, 2.564, 2.565, 2.566, 2.567", \
                            "2.571, 2.572, 2.573, 2.574, 2.575, 2.576, 2.577");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100, 0.0231, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2 ("0.0010, 0.0022, 0.0046, 0.0100, 0.0215, 0.0464, 0.1000");
                    values ("2.611, 2.612, 2.613, 2.614, 2.615, 2.616, 2.617", \
                            "2.621, 2.622, 2.623, 2.624, 2.625, 2.626, 2.627", \
                            "2.631, 2.632, 2.633, 2.634, 2.635, 2.636, 2.637", \
                            "2.641, 2.642, 2.643, 2.644, 2.645, 2.646, 2.647", \
                            "2.651, 2.652, 2.653, 2.654, 2.655, 2.656, 2.657", \
                            "2.661, 2.662, 2.663, 2.664, 2.665, 2.666, 2.667", \
                            "2.671, 2.672, 2.673, 2.674, 2.675, 2.676, 2.677");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100, 0.0231, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2 ("0.0010, 0.0022, 0.0046, 0.0100, 0.0215, 0.0464, 0.1000");
                    values ("0.711, 0.712, 0.713, 0.714, 0.715, 0.716, 0.717", \
                            "0.721, 0.722, 0.723, 0.724, 0.725, 0.726, 0.727", \
                            "0.731, 0.732, 0.733, 0.734, 0.735, 0.736, 0.737", \
                            "0.741, 0.742, 0.743, 0.744, 0.745, 0.746, 0.747", \
                            "0.751, 0.752, 0.753, 0.754, 0.755, 0.756, 0.757", \
                            "0.761, 0.762, 0.763, 0.764, 0.765, 0.766, 0.767", \
                            "0.771, 0.772, 0.773, 0.774, 0.775, 0.776, 0.777");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100, 0.0231, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2 ("0.0010, 0.0022, 0.0046, 0.0100, 0.0215, 0.0464, 0.1000");
                    values ("0.811, 0.812, 0.813, 0.814, 0.815, 0.816, 0.817", \
                            "0.821, 0.822, 0.823, 0.824, 0.825, 0.826, 0.827", \
                            "0.831, 0.832, 0.833, 0.834, 0.835, 0.836, 0.837", \
                            "0.841, 0.842, 0.843, 0.844, 0.845, 0.846, 0.847", \
                            "0.851, 0.852, 0.853, 0.854, 0.855, 0.856, 0.857", \
                            "0.861, 0.862, 0.863, 0.864, 0.865, 0.866, 0.867", \
                            "0.871, 0.872, 0.873, 0.874, 0.875, 0.876, 0.877");
                }
            }
        }
    }
}
