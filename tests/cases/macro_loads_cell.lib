/* ------------------------------------------------------------------ */
/* macro_loads_cell.lib  A made-up Liberty of the read select's pins   */
/* ------------------------------------------------------------------ */
/* S is 0.6 fF, of which 0.25 fF is its own wire in the case netlist;
   S_N is 0.7 fF, 1 aF less than its own wire. */

library (macro_loads_cell) {
    capacitive_load_unit (1.0000000, "pf");
    cell ("sumac_lf__readsel_1") {
        pin ("S")   { direction : "input"; capacitance : 0.0006000; }
        pin ("S_N") { direction : "input"; capacitance : 0.0007000; }
    }
}
