Level shifter speed at the low logic supply
===========================================

**Failed.** The first level shifter took 0.7 to 1.3 ns at tt and about 2 ns at
ss_cold (level_shifter block bench, schematic).

**Cause.** The hv NMOS pull-downs get only 1.08 V of gate drive at ss_cold, against
pull-ups at full drive.

**Fix.** 16 um pull-downs against 1 um pull-ups, a 4/2 um lv input inverter and
output buffers with a low threshold. The delay is now 593 ps at tt and 810 ps at
ss_cold.
