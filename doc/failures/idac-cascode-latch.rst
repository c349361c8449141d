IDAC cascode rail latched low
=============================

**Failed.** In the operating point the cascode rail stayed low with the gate line
high, so no tail current flowed (idac block bench, schematic).

**Cause.** The cascode rail's pull-down was mirrored from the gate line, which gave
a second stable state.

**Fix.** The pull-down is a 140 kohm rppd.
