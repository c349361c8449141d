Pair feedthrough at code 0
==========================

**Failed.** With no tail current in the I pair (code 0), the I input still reached
the output at -15.6 dB against full-scale I (vm_core block bench, tt, schematic).

**Cause.** The pair's base-collector capacitance (about 15 fF for Nx = 8) couples
each base straight into its collector node, where the quads pass it on.

**Fix.** Cross-coupled cap_cmim neutralisation of 14.9 fF from each base to the
opposite collector node. The feedthrough fell to -45 dB, and the full-scale I
against Q amplitude error from -0.17 dB to 0.00 dB.
