Polarity driver delay and base dips
===================================

**Failed.** The first pol_drive took 0.9 ns and the quad bases dipped by 0.3 V from
gate coupling when the polarity changed (pol_drive block bench, schematic).

**Cause.** Weak predrivers for the rail inverters' gates.

**Fix.** A three-stage predriver (4, 12 and 12 um), rail devices of 32 um PMOS and
10 um NMOS, and the PMOS well on vqh. The bases now settle within 0.45 ns.
