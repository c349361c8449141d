IDAC currents high from a start-up helper
=========================================

**Failed.** Every IDAC current was 19% high at steady state (bias block bench,
schematic).

**Cause.** The gate-line precharge helper, which has no reference, stayed on after
wake-up.

**Fix.** The helper and a cascode start current run only in a 2 ns window after en
rises.
