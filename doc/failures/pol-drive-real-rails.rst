Quad bases settle slowly on the real bias rails
================================================

**Failed.** The polarity-driver bench used to feed the drivers from ideal vqh and vql
rails and load each base with a capacitor (150 fF on a main quad, 50 fF on an auxiliary
one), and it gave a base settle time of 0.37 to 0.42 ns (CI run of commit ad870b1,
schematic). With the drivers now between their level shifters and the extracted core's
quad bases, among the real bias, IDAC and gain stage, a base takes 5.3 to 5.4 ns from
10% of its swing to within 10 mV of its rail at every corner, against the 1 ns of the
pol_drive_settle row (CI run of commit b7edd36, extracted core, the other blocks from
their schematics).

**Cause.** The rails move. When mi and ai switch at tt, vql rises by 436 mV and vqh dips
by 235 mV (printed by the bench as pol_vql_rise_mv and pol_vqh_dip_mv; vql rises by
381 mV at ss_cold and 477 mV at ff_hot, same run), because the base
charge of a main quad lands on followers that sink 20 uA (vql) and source 40 uA (vqh).
A base can follow its rail only as fast as the rail comes back, so the low base is still
0.28 V above vql 4.8 ns after the edge.

**Not mended yet.** A reservoir capacitor on each rail would hold it, but the rails are
pulled to vss in power-down, so the capacitors would have to charge at every wake-up;
a rail driver that can sink and source the base charge for a few ns, or a reservoir kept
charged through power-down, are the candidates (the same choice as for vg, see the note
on vg collapsing when the gain lines switch). The row stands in signoff/pending. A phase
state change therefore settles in about 5 ns rather than 1 ns.

The same run shows a second effect that no row holds: 12 ns after en falls, the highest
quad base is still at 0.35 V (tt), 0.44 V (ss_cold) and 0.25 V (ff_hot), printed as
pol_powerdown_base_max_v, where the ideal rails had them at vss. The bench ends at
24 ns, so whether they go on falling was not seen.
