Collector-node capacitance of unit HBT instances
================================================

**Failed.** With every quad and pair unit drawn as its own npn13G2 instance, the
pair collector nodes of vm_core carried over 100 fF and the quad common-base pole
fell well below the 35 GHz target.

**Cause.** The kit's npn13G2 model puts a collector-substrate network (about
23 fF less 1.5 fF per Nx, through 300 + 100 Nx ohm) on every instance, so sixteen
unit instances on one node add over 300 fF.

**Fix.** Each side is one Nx-scaled device (pair Nx = 8, main quad Nx = 7, auxiliary
Nx = 1). The vm_core block bench gives 63 to 74 fF and a pole of 39 to 49 GHz over
the corners (schematic). The 7:1 split now rests on the model's Nx scaling, which the
same bench checks (auxiliary ratio 0.749 against 0.75).
