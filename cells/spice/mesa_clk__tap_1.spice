* mesa_clk__tap_1: double-height well tap, no devices
* The n-well is tied to VPWR and both p-well bands to VGND inside the cell, so, as with the kit's
* tap cells, the wells have no ports of their own.

.subckt mesa_clk__tap_1 VGND VPWR
.ends
