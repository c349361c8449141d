Power-down current through the vg loop
======================================

**Failed.** The bias cell drew 1 mA in power-down (bias block bench, schematic).

**Cause.** The vg sense PMOS had its well on vg. With vg pulled low it conducted
backwards and opened the pass device.

**Fix.** The wells are on vdd and the sense gate is parked at vdd in power-down.
