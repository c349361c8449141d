HBT overstress at wake-up, cold and high supply
===============================================

**Failed.** The wake bench runs the whole phaser without a tone through supply start-up
with en high, power-down entry, a 3 ns en glitch and a wake-up from a settled
power-down, in phase states 16 and 0 at gain state 0, with tt, ss and ff devices at
every pairing of -40 and 85 C with 3.135 and 3.465 V. On the circuit of commit 41b051e
the largest HBT collector-emitter voltage was (signoff sim of the wake bench on commit
0fd6512, 10 ps steps, extracted core):

=============  =========  =========  =========  =========
Devices        -40 C      -40 C      85 C       85 C
               3.135 V    3.465 V    3.135 V    3.465 V
=============  =========  =========  =========  =========
tt             1.264      **1.513**  1.299      1.490
ss (ss_hot)    1.230      1.475      1.293      1.490
ff (ff_hot)    1.284      **1.528**  1.278      1.458
=============  =========  =========  =========  =========

against the specification's 1.5 V. The worst is the Q pair (col_qn to tail_q) 4.2 ns
after en rises in phase state 16. The enable bench runs only the sign-off corners,
which pair ff devices with 85 C, and the crossings had been run on block benches only.

**Cause.** At the peak (ff, -40 C, 3.465 V) vqh had overshot to 2.27 V against its
final 2.15 V, and col_qn followed one VBE below it at 1.54 V. vb was at 0.98 V against
its final 1.40 V, and the pair's base, fed from vb through the polyphase filter's 2.1
kohm bias resistors, at 0.77 V. The IDAC's reference was already released, so the tail
DAC pulled tail_q to 7 mV and the pair carried nearly the whole collector-node voltage.
vqh stood on the reference stack, which comes up in about 1.5 ns, while vb charges the
filter's two 1 pF input couplings through a 40 uA follower and was still 0.4 V low.
Cold raises VBE, and the high supply the rails' overshoot.

**Fix.** vqh and vg's replica stand on vb. A 20 uA rail branch (a PMOS mirror, 35.9
kohm and a diode at the vqh follower's density into vb) sets the gate of the vqh and
vg_base followers, so the quad rails and the gain-stage gates come up behind vb, and
vqh - vb stays at its 0.69 V. Because vg now waits for vb too, vb had to settle faster:
its follower and the reference stack's replica diode are four times wide at the same
40 uA (1.25 uA/um), which about doubles the follower's gm. The reference stack lost its
top resistor, and its bottom resistor went from 12.6 to 12.0 kohm, because with its
source no longer near the edge of saturation the stack's current rose and lifted every
rail by 26 mV. 75 fF on vg_base keep vg inside its 0.5% band after the gain lines'
0.52 pC kick at tt. vql's follower stays at 5 uA/um, so vql sits 0.15 V below vb
instead of 0.02 V. In power-down the PTAT cell's wide HBT has its collector and base
clamped to vss. At tt vb, vqh and vg sit within 7 mV of where they were, and the phaser
draws 16 uA more from vdd.

The figures of the fix are those of the runs that the datasheet and the README name.
In the scratch runs made while choosing it (signoff sim, extracted core), before the
last two changes (vql's follower and the clamps):

- wake bench, ff devices at -40 C and 3.465 V: 1.246 V against 1.528 V.
- the enable bench's three wake-ups (a copy without the operating-point loop and the
  cycle run): settle time 11.5, 11.7, 7.9 and 16.2 ns at tt, ss_cold, ff_hot and ss_hot,
  against 13.1, 15.4, 10.1 and 18.5 ns on commit 41b051e; the largest HBT VCE over them
  1.17 V at ff_hot against 1.45 V.
- bias block bench: vg_loop_startup 13.9, 17.4, 13.1 and 19.0 ns (tt, ss_cold, ff_hot,
  ss_hot) against 12.3, 15.2, 11.8 and 15.0 ns; vg_loop_stability 4.26, 6.22, 4.01 and
  5.22 ns against 4.22, 6.21, 3.90 and 5.20 ns. vg now starts with vb, so its start
  has about 1 ns of margin left at ss_hot.

**Attempts.**

- A 40 uA rail branch beside the unchanged 40 uA stack. 1.29 V at ff, -40 C and 3.465
  V and settle time 17.9 ns at ss_hot, but 33 uA more from vdd, where supply_power had
  about 0.13 mW left at tt. Not kept.
- The stack and the rail branch at 20 uA each, as much current as before. The rails
  came out 40 to 70 mV high; trimmed back with the resistors, 1.31 V at worst over the
  twelve crossings, but vg followed the slow vb: vg_loop_startup 20.7 to 24.2 ns
  against 20, and vg_loop_stability 7.4 ns at tt. An operating point of the enable
  bench failed at ss_cold. Not kept.
- A booster follower on vb with its bulk at vss, off once vb is within its body effect
  of the final level. vb came up sooner and settle time at ss_hot fell to 15.7 ns, but
  vg's start-up then ran ahead of vqh and a quad reached 1.33 V at ff_hot in the enable
  bench's wake-ups (1.19 V without it). Not kept.
- The rail branch at 40 uA, for a stiffer vg_base: vg_loop_startup 20.4 ns at ss_cold
  and vg outside its band for 6.5 ns after the kick at tt. Not kept.
- 150 fF on vg_base: the kick at tt settled in 4.3 ns, but vg_loop_startup reached
  20.4 ns at ss_hot. 75 fF kept.
- A 60 uA vb follower, six times wide: vb within 1% in 9 to 19 ns, but the enable
  bench's enabled operating point of phase state 0 failed at tt. Not kept.
- The vql follower four times wide, at the replica's density, so that vql stayed 0.02 V
  below vb: the whole sign-off gave state_step_gain -6.408 dB at ss_cold, against
  -6.416 dB on commit 41b051e, and the state-step bench with the clamps below -6.424 dB,
  against -6.461 dB with the narrow follower (signoff sim at ss_cold). Not kept.
- Without the PTAT clamps. With the narrow vql follower the enable bench's power-down
  operating points at ss_cold failed on the wide PTAT HBT without the clamps and
  converged with them (signoff sim). With the wide follower they failed either way
  (signoff run of commit 2dbfddb without the clamps, signoff sim with them). Whether an
  operating point converges changes with small changes anywhere in the circuit, so the
  clamps are no general cure; the whole sign-off of the final circuit is the check.
