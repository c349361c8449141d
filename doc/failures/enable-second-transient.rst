Second transient in the enable bench
====================================

**Failed.** The enable bench first crashed ngspice (a heap error) when the reference
run's plot was destroyed before the main run, and without that the power-down
operating point of the second transient ended in NaN and "timestep too small".

**Cause.** ngspice does not take a second transient operating point cleanly after a
transient in the same circuit; the power-down point on its own converges.

**Fix.** The bench resets the circuit between the two runs and sets the state again.
