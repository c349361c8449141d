IDAC sums off by drain voltage
==============================

**Failed.** The tail and complement currents of one path summed to about 14% away
from 1.0 mA (idac block bench, schematic).

**Cause.** The hv sinks change current by about 20% per volt at L = 0.6 um, and the
tail sinks (0.45 V) and complement sinks (1.15 V) sat at different drain voltages.

**Fix.** The steering switches act as cascodes, with gates driven to a cascode rail
or to 0, and the complement halves get cascodes at the same density, so every sink
sits near 0.26 V. A second miss, currents 23% low, came from the plain reference
diode at another drain voltage and was fixed by cascoding the reference too.
