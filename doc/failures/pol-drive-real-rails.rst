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

The charge alone would be gone in a few nanoseconds. What holds the rails is the quads
themselves: with vql up and vqh down, both bases of every quad stand between 1.6 V and
1.8 V and the off devices are half on. Their base current then reverses, and the low
bases push current back into vql (6.3 uA from each main quad's low base and 1.4 uA
from each auxiliary one, 2 ns after the edge), while the high bases draw 8 uA each from
vqh. The drivers hand vql 21.5 uA in all, about what its sink takes, so vql comes down
at only 40 mV/ns (scratch copy of the bench at tt with a 0 V source in every base line,
the committed circuit, schematic blocks around the extracted core). The reversed base
current is most likely the model's avalanche current at the quads' collector voltage.
That was not checked.

The drivers add to the charge. Before the falling base of a main quad starts down, its
predriver's edge lifts it to 2.5 V, about 0.5 V above vqh, and the rising base is pulled
to 1.0 V, below vql (same scratch run), so both rails also take back the charge coupled
through the gates of the 32 um and 10 um rail inverters.

**Tried and not kept.** We made three attempts in the bias cell and measured each with
the polarity-driver bench at tt (``signoff sim`` of pol_drive_blk at tt with the attempt
in place, schematic blocks around the extracted core). The base settle time of the
committed circuit in the same set-up was 5374 ps. None of the attempts met the row at
tt, so none was run at the other corners or in the enable, state-change or bias block
benches.

1. A 10 pF reservoir (82 um square MIM) from vql to a 20 um PMOS switch on vqh. The
   switch was gated by enable_b and had its well on the reservoir, so the reservoir
   floated through power-down and kept its charge. The peak disturbance fell (vql rise
   150 mV, vqh dip 171 mV, slowest delay to mid-swing 734 ps instead of 4347 ps). The
   bases of the first edge settled in 1.29 to 1.48 ns and the rising bases of the
   second in 1.15 to 1.17 ns, but the falling main base of the second edge took
   5.36 ns. Each polarity change took 0.15 to 0.17 pC off the reservoir (0.713 V before
   the first edge, 0.696 V after it and 0.681 V after the second), and the followers
   give that back only at their small-signal rate, about 1 mV/ns on the reservoir. vql
   stayed 11 mV above its level through the 4 ns after the first edge and was 38 mV
   above it 2.5 ns after the second, so the figure was 5357 ps. The reservoir still
   held 0.697 V 12 ns into power-down. Keeping the residue under 10 mV would take a
   reservoir several times larger, and back-to-back state changes would still add up.

2. vql as a class-AB follower. A 200 um PMOS pull-down at 0.1 uA/um replaced the 20 uA
   sink, with its gate set by a replica pair at half the width (2 um NMOS and 100 um PMOS
   at 10 uA) and held by 1 pF. The figure was 5142 ps, with a vql rise of 217 mV and a
   vqh dip of 260 mV, and vql sat 35 mV higher at rest (1.245 V). The pull-down's gate
   followed vql up by 47 mV in spite of the 1 pF, and the hv PMOS gains only a factor
   of three to five per 100 mV in weak inversion (10 um device at tt and 1.2 V of
   drain voltage: 0.6 uA at 0.6 V, 3.3 uA at 0.7 V and 9.8 uA at 0.8 V of source-gate
   voltage, scratch DC sweep), so by the sweep the pull-down took about 130 uA at the
   peak.

3. An 80 um NMOS pull-down in weak inversion, biased at 20 uA by its own 80 um mirror
   through 50 kohm, with a 0.5 pF MIM from vql to its gate, so that it sinks far more
   than 20 uA while vql stands above its level. The gate was tied to the mirror during
   the start window so that wake-up would leave no charge on the coupling capacitor.
   vql came back from its 1.39 V peak to 1.25 V within 1 ns, when the committed
   circuit's vql was still at 1.59 V. vqh then set the time instead: it dipped 273 mV
   and came back at about 0.1 V/ns, so the figure was 5161 ps. vql also sat 16 mV lower at
   rest (1.194 V), and the pull-down's mirror added 20 uA.

A scratch run of the third attempt with the stack saved (tt, same set-up) shows why vqh
is slow. The dip pulls the follower's gate, stack_top, down by 133 mV through the
follower's gate capacitance, because stack_top is fed by a 40 uA source, and the
follower then drives about 0.6 pF of high bases and driver wells on vqh from 40 uA in
moderate inversion. Its time constant near the end is about 1 ns, and vqh was still
24 mV low 4 ns after the edge.

**Next.** Both rails have to return about 0.2 pC a polarity change within a nanosecond,
vql downward and vqh upward. The third attempt shows that a coupled pull-down can do it
for vql. vqh needs the same, either the coupled boost mirrored as a wide NMOS follower
above vqh or a follower in weak inversion whose gate is held still. The drivers' own
gate coupling is worth cutting as well. The row stands in signoff/pending. A phase
state change therefore settles in about 5 ns rather than 1 ns.

The same CI run shows a second effect that no row holds: 12 ns after en falls, the
highest quad base is still at 0.35 V (tt), 0.44 V (ss_cold) and 0.25 V (ff_hot), printed
as pol_powerdown_base_max_v, where the ideal rails had them at vss. In the scratch run of
the first attempt, whose reservoir does not touch the drivers' power-down path, bmi_n was
0.360 V at 20.9 ns and 0.348 V at 23.9 ns, so it is still falling but only at about
4 mV/ns. Its PMOS pull-up has its gate at vss, so once the base falls below a
threshold voltage the rest drains in weak inversion.
