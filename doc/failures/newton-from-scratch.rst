Operating point needs gmin stepping from scratch
================================================

**Failed.** Plain Newton from the zero starting point does not converge on the whole
phaser. Every operating point falls back to dynamic gmin stepping (482 iterations,
3.4 to 4.4 s at tt on one thread), and the phase, sweep, gain, mismatch and
collector benches skip the first Newton attempt with ``.option noopiter``. A second
``op`` of the same circuit starts from zero again, so every state pays the full cost.

**How it was measured.** Scratch decks (not kept in the project) of the schematic at tt with ideal supplies,
``.option gminsteps=0 srcsteps=0`` and a raised ``itl1``. Note that ngspice 45 then
falls back to a transient operating point without an error, so a run only counts as
converged by plain Newton when no "Transient op started" note is printed. Iteration
counts that include that fallback say nothing about Newton.

**Causes found.**

- bias alone (en high, iref into a 16-unit diode): the replica stack (a PMOS current
  source into rppd, the NMOS follower replica, the diode-connected npn13G2 and rppd) is
  defined only by gmin until its devices conduct. The first Newton steps put tens of
  volts on it, and the HBT's self-heating node turns NaN. With self-heating off on that
  one HBT (a diagnostic, not a mend) plain Newton converges in 299 iterations. With a
  nodeset on the four stack nodes it converges in 149.
- The rest of the bias iterations sit in the vg flipped voltage follower and the
  start-window logic that switches its mirror diode. Taking the follower out (vg held
  by 1 Gohm) leaves 68 iterations, taking the window logic out leaves 104.
- Whole phaser, plain Newton with ``itl1=300``: every net set by a nodeset from the
  converged solution gives 13 iterations. Leaving one group's nets free:

  ========================  ===========================
  Nets left free            Plain Newton
  ========================  ===========================
  none                      13
  bias                      67
  idac                      68
  gain_stage                34
  pol_drive                 46
  ppf                       13
  level shifters            fails
  vm_core                   fails
  nets between blocks       fails
  ========================  ===========================

  Setting only the level-shifter, vm_core and inter-block nets is enough (75
  iterations). Setting any two of those three groups is not.

So there are at least three causes: the 19 level-shifter latches, the vm_core HBTs
(their self-heating nodes turn NaN during gmin stepping too, and ngspice recovers),
and the bias replica stack that sets the inter-block rails.

The level shifter was then rebuilt with source-switched pull-downs for the hv
overstress (see the note on hv devices above the supply on a state change). With it,
setting only the vm_core and inter-block nets is enough (64 iterations), so the latches
no longer stop Newton. Setting either group alone still fails.

**Fix.** Not mended yet. A 1 Mohm load across the bias replica stack removed the NaN
in the bias-alone deck, but plain Newton still failed and vb fell by 36 mV, so it was
not kept. ``.option noopiter`` stays in the benches until plain Newton converges.

**Options.** The phase bench at tt was run twice on one frozen copy of the schematic,
as committed and with ``.option noopiter klu rshunt=1e12`` (runs
build/signoff/s.sim.phase_s_base and s.sim.phase_s_klu, schematic):

=============================  ============  ==================
Run                            CPU-seconds   Figures
=============================  ============  ==================
noopiter                       244           0.60581 deg, 0.4146 dB
noopiter, klu, rshunt=1e12     191           0.60581 deg, 0.4146 dB
=============================  ============  ==================

The figures (rms_phase_error_deg, rms_gain_error_db) agree to the printed digits. The
CPU times were taken on a machine shared with other runs, so the 22% saving is
approximate.

The options were then taken back out. On the later circuit (extracted vm_core, the
rebuilt level shifter) the phase bench with KLU failed every operating point from state
45 on, after dynamic gmin, true gmin, source stepping and the transient operating point
(run build/signoff/phaser.sim.phase at tt). The same circuit gave states 56 to 63 with
and without KLU when they were run alone (runs build/signoff/ptest.sim.p56_klu and
p56_plain), so the failure builds up over a long run. With the vm_core schematic and
without KLU all 64 states ran (0.988 deg, 0.324 dB, 296 CPU-seconds, run
build/signoff/newton.sim.pfull_plain), and with the extracted vm_core the phase bench
as now committed runs all 64 states (0.979 deg, 0.311 dB, 318 CPU-seconds, run
build/signoff/phaser.sim.phase). The benches keep ``.option noopiter`` alone.
