* ----------------------------------------------------------------------
* schematic_macro_op.sp  Operating point of the slice schematic
* ----------------------------------------------------------------------
*
* The slice's schematic with every input at 0 V and VPWR at 1.8 V, for
* the operating point alone. The test fills in MODELS, KIT, CELLS and
* SLICE with the model library, the kit's SPICE, the project's cells
* folder and the slice's netlist.

.lib "MODELS" tt
.include "KIT"
.include "CELLS/sumac_lf__latch_1.spice"
.include "CELLS/sumac_lf__wordgate_4.spice"
.include "CELLS/sumac_lf__readsel_1.spice"
.include "CELLS/sumac_lf__writedrv_2.spice"
.include "SLICE"
.temp 25

VPWR  VPWR   0 1.8
VLOW  LOW    0 0
X1     LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW RD VPWR 0 sumac_lf__rf16x1

.control
op
print v(rd)
quit
.endc
.end
