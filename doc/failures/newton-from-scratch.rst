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
build/signoff/phaser.sim.phase). KLU stays off.

**Attempt: operating points seeded from a stored solution.** A scratch copy of the
phase bench at tt (extracted vm_core, the final circuit) solved state 0 once, wrote
every node voltage (552 nodes, ``wrnodev``) and read them back as ``.nodeset`` lines,
with ``noopiter`` off and ``itl1=300``. State 0 then converged by plain Newton in 12
iterations. Any other state did not: the quads and control lines that change with the
state start from the wrong side, an HBT's self-heating node turns NaN, and ngspice falls
to the transient operating point. Keeping only the 380 nodes that move by less than
20 mV over states 0, 1, 21 and 42 (or every node that moves by less than 0.9 V, at its
mean) gave the same NaN on states 5 and 33. With the nodesets and gmin stepping left
on as a fallback, four states took 2,238 iterations instead of 1,995. ngspice sets
nodesets only when it reads the netlist, so a run cannot reseed each state from the
one before, and the seeds were not kept.

**Attempt: the gmin schedule.** Dynamic gmin stepping divides gmin by ``gminfactor``
(10 by default) a step. On one state of the same copy: gminfactor 10, 500 iterations;
5, 405; 3, 312; 2, 341; 1.5, 306; 3 with ``itl2=20`` or ``itl2=100``, 315 and 312; 3 with
``rshunt=1e12``, 366. True gmin stepping (``gminsteps=5`` or ``10``) did not converge
in 300 s, nor did source stepping alone. All 64 states of the phase bench at tt, one
thread each, run side by side on a shared machine (scratch folders, not kept):

=====================================  ===========  ===========================
Options                                User CPU, s  Figures (post of the phase bench)
=====================================  ===========  ===========================
``noopiter`` (before)                  271          0.979397 deg, 0.310749 dB
``noopiter gminfactor=3`` (now)        200          0.979397 deg, 0.310749 dB
=====================================  ===========  ===========================

Every figure of the phase bench agrees to the printed digits (monotonic steps 64,
peak gain -13.0546 dB, gain spread 1.00457 dB), and the 832 complex responses differ
by at most 1e-12 V. ``.option noopiter gminfactor=3`` is now in benches/solver.inc and
is read by every whole-circuit bench and by the vm_core and polarity-driver block benches.

**Attempt: seeds by block, and KLU again.** A scratch copy of the phase bench of the CI
run of commit e4d3305 at tt (extracted vm_core) was run with plain Newton only
(``gminsteps=0 srcsteps=0``, optran off, ``itl1=300``) and nodesets taken from the
solutions of states 0, 5, 21, 33, 42 and 63:

=====================================================  =============================
Nodesets                                               Plain Newton, state 0
=====================================================  =============================
none                                                   fails (states 5, 21, 33 too)
328 nets that move by less than 20 mV over the six     fails (and on 5 more states)
those and the HBT thermal nodes, vm_core's or the      fails
polarity drivers' nets at their mean (372 to 392)
every net from state 0's own solution                  11 iterations
every net but the level shifters'                      20 iterations
every net but vm_core's, the IDAC's, bias's, the       fails, each one
polarity drivers' or those between the blocks
=====================================================  =============================

So each analog block alone defeats plain Newton from the zero start, and only a seed
taken from the same state converges. A netlist load costs 3.4 s of parsing and
subcircuit expansion (``rusage`` of the same copy), about what the gmin stepping that a
seed would save. ``itl1`` of 20, 30 and 50 left state 0 at the same 404 iterations: the
dynamic gmin trace shows 28 steps, 2 of them refused on other grounds. KLU on the same
copy ran 33 states in about 8 minutes, about 14 s a state against 4.6 s without it, with
singular-matrix warnings at several states, and was stopped. Nothing of this was kept.

**Fix.** Not mended. Plain Newton still fails from scratch; the gmin schedule takes
about a quarter off each operating point, not the factor of three that the CPU budget
needs. ``.option noopiter`` stays in the benches until plain Newton converges. Tried
and not kept: a 1 Mohm load across the bias replica stack (it removed the NaN in the
bias-alone deck, but plain Newton still failed and vb fell by 36 mV), KLU and
seeded operating points (both above). The open item is ``cpu_budget`` in signoff/pending.

**Attempt: fading seeds.** Kept. The benches that solve many states now start each
operating point from seeds learned per corner that vanish once gmin stepping ends: about
70 iterations a state at tt, 59 for the one state counted at ss_cold and about 170 at
ff_hot and ss_hot, with the same figures (note "Operating points from learned seeds"). Plain Newton from scratch
still fails.
