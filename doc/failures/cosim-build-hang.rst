State-step bench hung without its compiled decoder
==================================================

**Failed.** With the decoder's compiled file missing, ngspice printed "Unable to open
input file", warned that the co-simulator had no inputs or outputs, and then hung in
the transient instead of stopping.

**Cause.** d_cosim keeps running when the Icarus side fails to load, and ngspice's
shell command returns no exit status, so the deck could not tell that iverilog had
failed.

**Fix.** benches/state_step/build_decoder.sh compiles the RTL in the run folder and only
then writes a one-point raw file. The deck loads it and quits with exit status 1 when
it is missing, before the transient starts.
