Outputs frozen under d_cosim
============================

**Failed.** The first d_cosim trial, a three-bit test module run in Icarus for 4 ns of
transient, kept every output low whatever its inputs did.

**Cause.** The ivlng shim counts Icarus ticks in the top module's time unit, which is
1 s when no timescale directive is given, so a transient of a few nanoseconds never advanced
the Verilog by one tick and no output event came back.

**Fix.** The wrapper of the state-step bench sets a timescale of 1 ps ahead of the
decoder's source. Two XSPICE defaults were set at the same time: the d_cosim output
delay (1 ns by default, now 10 ps) and the input bridge's undefined band, which made a
rising load strobe pass through X and clock the registers early. The bridge now has
in_low equal to in_high at half the logic supply.
