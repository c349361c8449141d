vb slow with the polyphase filter on it
=======================================

**Failed.** In the whole circuit vb was still rising when en fell, and the tails with
it. The bias block bench did not show it, because it loaded vb with 1.1 pF and 400
kohm. With the real polyphase filter on vb (its inputs through 50 ohm to ground, 45 fF
on each pair base) vb took 24.6 ns to come within 1% of its final value at tt (bias
block bench, schematic, run build/signoff/oldls.sim.bias_blk).

**Cause.** vb charges the filter's two 1 pF input couplings through the 2.1 kohm base
bias resistors and the filter's own resistors. The follower approaches its final level
at its gm, and at 40 uA that gives a time constant of several ns.

**Fix.** The vb follower and its sink run at 200 uA (40 um and 20 um), at the same
density as the replica, so vb keeps its level. The bias block bench with the filter,
and with en now coming from 1.2 V logic through 1 kohm and the en level shifter, gives
(schematic):

=========  ======  ============  ================  =================  ==================================
Corner     vb, ns  vqh, vql, ns  vg (row max 20)   vg kick (max 5)    Run
=========  ======  ============  ================  =================  ==================================
tt         7.7     15.0, 15.5    13.3 ns           2.5 ns             build/signoff/newton.bias_tt
ss_cold    11.4    15.3, 16.2    12.3 ns           2.7 ns             build/signoff/newton.bias_ss_cold
ff_hot     12.4    14.3, 14.6    12.2 ns           3.2 ns             build/signoff/newton.bias_ff_hot
=========  ======  ============  ================  =================  ==================================

The times run from en rising at the logic pin, so they include the level shifter, to
the last moment outside 1% of the final value. With the 200 ohm en driver the bench
used before, vqh settled in 11.6 ns and vql in 6.3 ns at tt at 40 uA, and 14.4 ns and
14.9 ns at 200 uA, because the wider follower loads stack_mid. The bench's enabled
current rose from 0.39 to 0.53 mA at tt. The tail current settles in 18.1 ns at tt and
19.6 ns at ff_hot, so it is now the slowest figure of this bench.

In the whole circuit at tt (a shortened copy of the enable bench with only its wake
and sleep cycle, no tone, run build/signoff/newton.en_tt) vb is within 10 mV of its
final 1.238 V 9 ns after en rises, and the tails 12 ns after. The enable bench
was not rerun.

**Reverted.** In the CI run of commit 573cf7a the 200 uA follower put 1.53 V across a
quad HBT at ff_hot about 4 ns after en rose (hbt_vce row, 1.5 V): vg and with it the
interstage centre tap came up before the quad rails and collector nodes, which the
faster vb no longer held back. A tone-free wake and sleep run of the enable bench at
ff_hot gave 1.534 V with the 200 uA follower and 1.448 V with the 40 uA one (scratch
runs build/signoff/kA.sim.cyc and kC.sim.cyc, extracted vm_core). The follower is back
at 40 uA, and vb's slow settling is an open item until the wake-up order is reworked.

**Second attempt, not kept.** An 80 uA follower (sink and follower both doubled, the
follower at the replica's density) was run in the enable bench at tt (a scratch
configuration of the committed circuit with the collector-node clamps, extracted
vm_core, scratch run not kept). At the falling edge, 20.6 ns after en rises, vb was
12 to 13 mV below the final value of its reference run and the IDAC's vcasc 11 to 13 mV
above it, against 63 mV and 37 to 39 mV with the 40 uA follower in the CI run of commit
ad870b1. Neither is within the 10 mV that the printed bias settle time asks, so that
figure stays at the end of the window (20.7 ns) either way. The output's settle time
rose from 10.4 to 12.4 ns for phase state 8 at gain 7, and the highest HBT VCE at tt
was 1.25 V; ff_hot, where the 200 uA follower overstressed a quad, was not run. The
follower stays at 40 uA.
