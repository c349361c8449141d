Gain steps that move with the output loading
============================================

**Failed.** The whole circuit gave a gain-step error of 0.46 dB at tt (gain bench,
schematic), while the gain stage block bench gave 0.10 dB. Once the block bench carried
the real transformers, a Norton source with the modulator's output admittance and the
output transformer into 50 ohm, it gave 0.44 dB of step error and 8.5 deg of phase
spread over the gain states (gain_stage block bench, tt, schematic, before the fix).

**Cause.** An on output device loads out with more than an off one. Between gain states
0 and 7 the gain stage's output admittance between go_p and go_n fell from 0.61 mS and
54 fF to 0.46 mS and 51 fF (ac characterisation of the whole circuit with the windings
opened, tt, 28 GHz, schematic). The output transformer's tuned node turns that change
into gain and phase, and the old stand-ins (0.3 nH to vdd and 50 ohm across the outputs)
hid it. Every dumped unit made its step a little too large, and every step advanced the
phase by about 1 deg.

**Fix.** Each segment has a PMOS gate capacitor (W = 0.3 um, L = 0.4 to 0.48 um) from
out_p and out_n to its g_b line, inverted while the segment is dumped, so the output
capacitance no longer depends on the gain state. Driving it from gate_out instead left
5.5 deg at ff_hot, because vg sits only 0.84 V below vdd there and the capacitor never
turned fully off. The segment counts were then set from the block bench at all three
corners:

.. list-table::
   :header-rows: 1

   * - Segment
     - fixed
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
   * - Units a side
     - 44
     - 9
     - 8
     - 8
     - 7
     - 6
     - 5
     - 5

The block bench below carries the transformers of the top level
(``signoff sim signoff/phaser.toml gain_stage_blk --corner tt,ss_cold,ff_hot``,
schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_step_error_db
     - phase_spread_deg
   * - tt
     - 0.09
     - 1.0
   * - ss_cold
     - 0.09
     - 0.8
   * - ff_hot
     - 0.11
     - 1.3

The block bench still feeds the interstage from the modulator's tt admittance (extracted
vm_core) at every corner. A copy of it with the swapped-segment fault applied gives 0.81
to 0.83 dB.

The whole gain bench did not complete, so gain_step_error and gain_phase_variation
have no whole-circuit value at any corner yet. At tt and ss_cold
(``signoff sim signoff/phaser.toml gain``) the operating points began to fail with
"timestep too small" part way through the 512 states, and every later state failed as
well. The tt run failed first at gain state 4, phase state 54, which converged when run
on its own. A hand run of every fourth phase state at ff_hot failed the same way with the
balance capacitors removed, so they are not its cause. Before it failed, the tt run gave 0.07 dB of step error and 0.33 deg
of phase variation over gain states 0 to 3 and all 64 phase states.

The failing runs had KLU on, which the benches then used; with KLU off (the operating
point note) the whole gain bench completed at every corner in the CI run of commit
573cf7a: gain_step_error 0.13, 0.19 and 0.08 dB and gain_phase_variation 0.83, 0.96
and 0.86 deg at tt, ss_cold and ff_hot (extracted vm_core, 0.6 mA a collector node).
