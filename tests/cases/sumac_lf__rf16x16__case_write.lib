/* ----------------------------------------------------------------------
 * sumac_lf__rf16x16__case_write.lib  Test case, macro write constraints
 * ----------------------------------------------------------------------
 *
 * A made-up Liberty of the register file's write inputs in the shape of
 * the macro's one-point constraint tables. Its numbers are codes, not
 * measurements. Each constraint reads 0.3ab, where a counts the group
 * (WE setup, WE hold, WA setup, WA hold) and b is 1 for rise and 2 for
 * fall. CLK's slew index is 0.1224745 ns and each pin's 0.2823108 ns,
 * so that the two indices cannot stand in for each other.
 */
library ("sumac_lf__rf16x16__case_write") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000, "pf");
    lu_table_template ("constraint_1x1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1");
        index_2 ("1");
    }
    cell ("sumac_lf__rf16x16") {
        area : 4572.1600;
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0600;
        }
        pin ("WE") {
            direction : "input";
            capacitance : 0.0550;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_1x1") {
                    index_1 ("0.1224745");
                    index_2 ("0.2823108");
                    values ("0.3110000");
                }
                fall_constraint ("constraint_1x1") {
                    index_1 ("0.1224745");
                    index_2 ("0.2823108");
                    values ("0.3120000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_1x1") {
                    index_1 ("0.1224745");
                    index_2 ("0.2823108");
                    values ("0.3210000");
                }
                fall_constraint ("constraint_1x1") {
                    index_1 ("0.1224745");
                    index_2 ("0.2823108");
                    values ("0.3220000");
                }
            }
        }
        bus ("WA") {
            direction : "input";
            capacitance : 0.0250;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_1x1") {
                    index_1 ("0.1224745");
                    index_2 ("0.2823108");
                    values ("0.3310000");
                }
                fall_constraint ("constraint_1x1") {
                    index_1 ("0.1224745");
                    index_2 ("0.2823108");
                    values ("0.3320000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_1x1") {
                    index_1 ("0.1224745");
                    index_2 ("0.2823108");
                    values ("0.3410000");
                }
                fall_constraint ("constraint_1x1") {
                    index_1 ("0.1224745");
                    index_2 ("0.2823108");
                    values ("0.3420000");
                }
            }
        }
    }
}
