Residual current of off output devices
======================================

**Failed.** With equal-unit segments the steps were still about 1.045 dB, 0.32 dB of
error at gain state 7 (gain_stage block bench, tt, schematic).

**Cause.** An off output device still passes about 3% of a unit's current through
its capacitances, nearly out of phase with the on devices.

**Fix.** Segment 1 has 8 units instead of 9 and the fixed segment 42 instead of 41.
The block bench then gives 0.06 to 0.14 dB of step error over the corners.
