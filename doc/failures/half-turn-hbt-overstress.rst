HBT overstress on a half-turn phase change
==========================================

**Failed.** The half-turn bench runs the whole phaser without a tone through the phase
changes 16 to 48, 48 to 16, 32 to 0 and 0 to 32 at gain state 0, where every polarity
line switches on one 100 ps edge. On the circuit of commit 3e2b9fe the largest HBT
collector-emitter voltage was (signoff sim of the half-turn bench on commit 70dee02,
extracted core):

=============  =========  =========  =========  =========
Devices        -40 C      -40 C      85 C       85 C
               3.135 V    3.465 V    3.135 V    3.465 V
=============  =========  =========  =========  =========
tt             1.394      **1.534**  1.286      1.426
ss (ss_hot)    1.363      **1.504**  1.249      1.392
ff (ff_hot)    1.414      **1.550**  1.306      1.450
=============  =========  =========  =========  =========

against the specification's 1.5 V. The worst is the Q pair (col_qp to tail_q) about
0.6 ns after the edge of 16 to 48; 32 to 0 gave 1.540 V on the I pair. The state-change
benches compute the same voltage, but they run only the four sign-off corners, where a
half turn gives at most 1.45 V.

**Cause.** The predrivers' last two stages (12 um PMOS, 6 um NMOS) swung each rail
inverter's gate from vss to vdd in about 0.3 ns. In 16 to 48 at ff, -40 C and 3.465 V,
mq_buf rose first and mq_buf_b fell one stage later. The 32 um PMOS that held bmq_n on
vqh has 47 fF from gate to drain while it conducts and 5.8 fF once off (scratch AC run
at ff and -40 C). Its gate rose faster than that channel charge could flow back into
vqh, so bmq_n was lifted to 2.99 V, 0.8 V above vqh's 2.17 V, before its pull-down
took it down. The charge that came back through the PMOS and its well lifted vqh itself
to 2.77 V, because its follower sinks only 40 uA. col_qp followed bmq_n one VBE down to
2.10 V while the IDAC held tail_q at 0.55 V. The base that went the other way was
pulled below vql in the same way.

**Fix.** The second and third predriver stages now pull up through 2 um (1 um on the
auxiliary quads) against the unchanged 6 um (3 um) pull-downs. A rail inverter's gate
now rises in about 1 ns and falls in about 0.25 ns (ff, -40 C), so a PMOS turns off
slowly enough for its channel charge to go back into vqh. The third stage's threshold
falls with its weak pull-up, so the falling gate now leads and the new high base is on
vqh before the old one leaves it. No block but pol_drive changed, and the rail
inverters, whose size sets the quad bases' impedance at RF, are as they were; the phase
bench at tt gave 0.378 deg and 0.357 dB of rms phase and gain error (signoff sim), as in
the CI run of commit 6db2eaf. With the fix the
half-turn bench gave (signoff sim of a copy of the configuration with the new
pol_drive, extracted core):

=============  =========  =========  =========  =========
Devices        -40 C      -40 C      85 C       85 C
               3.135 V    3.465 V    3.135 V    3.465 V
=============  =========  =========  =========  =========
tt             1.112      1.242      1.145      1.332
ss (ss_hot)    1.210      1.303      1.133      1.289
ff (ff_hot)    1.176      1.233      1.175      1.357
=============  =========  =========  =========  =========

The worst left is 48 to 16 with ff devices at 85 C and 3.465 V, on an auxiliary quad
(vm_p to col_qp). The falling gate turns the 32 um PMOS of the new high base on in
about 0.25 ns, and its forming channel and the base draw charge from vqh, which dips
0.66 V. The follower's gate, rail_top, follows vqh down by 0.40 V through its gate
capacitance, so the follower gives little more than its 40 uA. Longer runs (8 ns)
and 2 ps steps gave the same figures within 1 mV.

The CI run of commit 653c3a0 gave the same half-turn figures. Against the CI run of
commit 6db2eaf, the other figures that moved (extracted core unless named):

- wake_hbt_vce 1.30, 1.30 and 1.31 V (tt, ff_hot and ss_hot devices), from 1.25, 1.24
  and 1.26 V, at power-down entry with ss devices at -40 C and 3.465 V. There the
  falling bases pulled a rail inverter's high gate, held by its weak pull-up, 0.9 V
  below vdd while vqh was clamped; whether that sets the figure was not examined.
- hbt_vce 1.18, 1.19, 1.30 and 1.10 V at tt, ss_cold, ff_hot and ss_hot, from 1.14,
  1.14, 1.30 and 1.09 V.
- A one-state change through the decoder settles in 2.14, 2.63, 1.63 and 2.55 ns, from
  1.88, 2.38, 1.25 and 1.96 ns; a half turn in 4.00, 4.29, 3.70 and 5.18 ns, from 4.73,
  5.18, 4.50 and 5.59 ns.
- The listed misses: pol_drive_settle 13.2, 14.0, 12.5 and 16.8 ns, from 14.3, 15.3,
  13.1 and 17.8 ns (schematic block bench); state_step_gain -6.452, -6.407 and -6.429 dB
  at tt, ss_cold and ss_hot, from -6.477, -6.461 and -6.472 dB, still met at ff_hot
  (-6.519 dB); hv_overstress 3.480 and 3.645 V at tt and ff_hot, from 3.471 and 3.642 V;
  collector_pole 27.14 GHz at ss_hot, from 27.21 GHz (35.95 GHz at ss_cold, from 36.05).
- The reverse emitter-base voltage while the decoder steps is 0.73, 0.54, 0.92 and
  0.65 V, from 0.99, 0.78, 1.16 and 0.80 V.

In the CI run of commit 3556eb9, the first with the fix, the enable bench's
power-down operating point of the wake-up in phase state 16 failed at ss_cold with
KLU, on the PTAT cell's wide HBT. It converges at once with the default solver, which
the wake-ups now use.

**Attempts.** Scratch runs of the four half turns with ff devices at -40 C and 3.465 V
(extracted core, 2 ns after the edge), unless another crossing is named.

- Non-overlapping gates: each rail inverter's gate from a NOR of its line and the
  other gate, so a gate rises only once the other has fallen, with fast edges
  (24 um series PMOS, 8 um NMOS). 1.44 V: the kick was gone, but both bases of a quad
  drew from vqh at once, vqh dipped to 1.57 V and the quads' emitters followed. With
  slow edges (4 to 6 um series PMOS, 1.5 to 3 um NMOS) 1.50 to 1.73 V. Not kept.
- MIM capacitors from vqh and vql to vss with the old predrivers: 1.44 V with 2 pF
  each and 1.49 V with 5 pF each. A stiff vqh does not stop the kick, and the leaving
  base went 0.79 V above it. With the NOR gates and 2 pF each, 1.33 V. Not kept.
- The kept predrivers with 2 pF on both rails: 1.15 V, and 1.09 V at 85 C. But vql
  then comes back at 20 uA into 2 pF, and in the polarity-driver bench at tt a base
  was still 11.7 mV from its rail at the end of its 30 ns window, so the bench gave no
  settle time. Not kept.
- The kept predrivers with 2 pF on vqh only: 1.15 and 1.05 V at -40 and 85 C, and
  pol_drive_settle 14.5 ns at tt, against 14.3 ns. But vqh then comes up slower at
  wake-up: wake_hbt_vce 1.33 V, and in the enable bench at tt settle_time 12.5 ns and
  hbt_vce 1.26 V (signoff sim), against 1.26 V, 10.7 ns and 1.14 V in the CI run of
  commit 6db2eaf. With 1 pF: 1.12 V over ff and tt at 3.465 V, wake_hbt_vce 1.33 V, and at tt
  settle_time 11.5 ns and hbt_vce 1.26 V. Not kept.
- Other pull-up and pull-down widths for the main quads' last two stages (the
  auxiliary quads' at half), at -40 and 85 C: 2 and 2 um, 1.61 and 1.43 V; 2 and 3 um,
  1.45 and 1.48 V; 2 and 1 um, 1.44 and 1.34 V; 2 and 4 um, 1.33 and 1.44 V; 2 and 8 um,
  1.32 and 1.29 V; 1.5 and 6 um, 1.48 and 1.37 V; 3 and 6 um, 1.35 V at -40 C; 6 and
  6 um, 1.55 V at -40 C. A slower fall undoes the order of the gates. 2 and 8 um was
  0.04 V lower than the kept 2 and 6 um at its worst, but 2 and 4 um was 0.08 V higher,
  so the figure does not move steadily with the width; it was not run through the
  other benches.
