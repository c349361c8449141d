Wake-up kicks that overshoot
============================

**Failed.** Pulling the master PMOS gate with a 1 um NMOS at en rising, or pushing the
replica stack top with a 1 um PMOS, drove the stack top to vdd. The rails overshot
and took about 5 ns to come back (bias block bench, schematic).

**Cause.** Kicks far stronger than the diode-connected nodes that should pull the
rails back.

**Fix.** A weak pull (0.5/1 um) on the master PMOS gate and on the vg sense gate for
about 1 ns after en rises, and no kick on the stack. A second delay, about 1.5 ns,
came from a 0.5 um inverter driving 30 um of clamp and park gates; it is now four
times larger.
