/* ----------------------------------------------------------------------
 * sumac_lf_counterparts__case_tt.lib  Test case, counterpart at tt
 * ----------------------------------------------------------------------
 *
 * The kit's latch on the project's decks, one grid point a table, at
 * the middle point of sumac_lf__case_tt.lib. Delays read 0.60R,
 * constraints 0.060R and energies 0.006R, where R numbers the table,
 * and the ss case adds 1 to each, or takes 1 from a negative one.
 *
 * run: case counterpart run 3
 */
library ("sumac_lf_counterparts__tt_025C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000, "pf");
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0144000;
        cell_leakage_power : 0.0066;
        pin ("D") {
            direction : "input";
            capacitance : 0.0016;
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_1x1") {
                    index_1 ("0.5000000");
                    index_2 ("0.5000000");
                    values ("0.0605");
                }
                fall_constraint ("constraint_1x1") {
                    index_1 ("0.5000000");
                    index_2 ("0.5000000");
                    values ("0.0606");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_1x1") {
                    index_1 ("0.5000000");
                    index_2 ("0.5000000");
                    values ("-0.0607");
                }
                fall_constraint ("constraint_1x1") {
                    index_1 ("0.5000000");
                    index_2 ("0.5000000");
                    values ("-0.0608");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            capacitance : 0.0017;
            internal_power () {
                when : "D";
                rise_power ("power_input_1") {
                    index_1 ("0.1224740");
                    values ("0.0061");
                }
                fall_power ("power_input_1") {
                    index_1 ("0.1224740");
                    values ("0.0062");
                }
            }
            internal_power () {
                when : "!D";
                rise_power ("power_input_1") {
                    index_1 ("0.1224740");
                    values ("0.0063");
                }
                fall_power ("power_input_1") {
                    index_1 ("0.1224740");
                    values ("0.0064");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_1") {
                    index_1 ("0.5000000");
                    values ("0.0609");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "D";
                timing_type : "combinational";
                cell_rise ("delay_1x1") {
                    index_1 ("0.1224740");
                    index_2 ("0.0089506");
                    values ("0.6010");
                }
                cell_fall ("delay_1x1") {
                    index_1 ("0.1224740");
                    index_2 ("0.0089506");
                    values ("0.6020");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "rising_edge";
                cell_rise ("delay_1x1") {
                    index_1 ("0.1224740");
                    index_2 ("0.0089506");
                    values ("0.6030");
                }
                cell_fall ("delay_1x1") {
                    index_1 ("0.1224740");
                    index_2 ("0.0089506");
                    values ("0.6040");
                }
            }
        }
    }
}
