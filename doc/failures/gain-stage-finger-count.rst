Gain steps that depend on finger count
======================================

**Failed.** The first gain stage gave 1.38 dB steps and 44 deg of phase spread over
the gain states at 28 GHz (gain_stage block bench, tt, schematic).

**Cause.** In the kit's PSP model the RF transfer per um of a device depends on its
finger count (the bulk resistance scales with ng/w), so segments of different ng
steered differently.

**Fix.** Every common-gate device is m copies of one 2.17 um, two-finger unit, 92
units a side.
