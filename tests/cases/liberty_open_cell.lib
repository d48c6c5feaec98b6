/* ----------------------------------------------------------------------
 * liberty_open_cell.lib  Test case, a cell group left open at the end
 * ---------------------------------------------------------------------- */
library (open_cell) {
    time_unit : "1ns";
    cell (first) {
        area : 1;
    }
    cell (open) {
        area : 2;
