Floating gain-stage gate lines in power-down
============================================

**Failed.** Once vg fell in power-down, gate lines that had been high floated near
one PMOS threshold and let the common-gate devices leak from vdd.

**Cause.** The gate drivers run from vg, which is low in power-down, so nothing
held their outputs.

**Fix.** A 0.5 um NMOS driven by pd clears each of the 14 gate lines.
