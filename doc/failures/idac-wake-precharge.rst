IDAC precharge that overshoots
==============================

**Failed.** A stronger gate-line precharge at a higher level (four times the current,
the level device at 16 or 32 um) drove the mirror gate line to 1.11 V against 0.81 V
final, and the tails jumped to about 2 mA, 270 to 340% over (bias block bench,
schematic). A stronger cascode rail (12 um follower) gave 12.2 ns at tt but 33%
overshoot at ss_cold and nearly doubled the IDAC's own current.

**Cause.** The precharge follower has no load and its level is not tied to iref, so
it overshoots the replica level, and iref moves by about 20% over the corners while
the precharge current does not follow it. The cascode rail, 0.7 pF on an 8 uA
follower whose level is mirrored from the gate line, is the slower node: the sinks sit
about 0.07 V from the edge of saturation, so the tail current moves about 2% per
10 mV of cascode rail.

**Fix.** The precharge current was doubled and its level raised to about a fifth of
the sink density only. The tail current now settles in 12 to 19 ns over the corners
(17.1 ns at tt, from 21.4 ns, on the bias block bench; ss_cold and ff_hot on a copy of
that bench with more signals saved, run while designing) with 2.7 to 9.3% overshoot. A cascode rail driven
independently of the gate line during wake-up, or a boosted iref for a few ns from
the bias cell, is the next step and is not built yet.
