# ----------------------------------------------------------------------
# macro_place.tcl  Places the register file at the core's lower left
# ----------------------------------------------------------------------
#
# Run by the flow as MACRO_PLACEMENT_TCL. The macro stands mirrored at
# the core's left edge, so its input pins face the standard cells and
# no row beside it is too short for a tap. The point puts its met2 pins
# on the platform's tracks at x 0.23 + 0.46 k and its met3 pins on
# those at y 0.34 + 0.68 k.

place_macro -macro_name storage -location {10.20 11.32} -orientation MY
