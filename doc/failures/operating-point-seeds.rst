Operating points from learned seeds
===================================

**Mended at tt and ss_cold, partly at the hot corners.** Every operating point of the
whole phaser used to take about 313 dynamic-gmin Newton iterations from scratch (the
operating-point note, "Operating point needs gmin stepping from scratch"). The benches
that solve many states now start each one from seeds and take about 70 iterations at
tt (59 for the one state counted at ss_cold) and about 170 at ff_hot and ss_hot, with
the same answers.

Seed element
------------

``benches/seeds/seed.va`` is compiled by OpenVAF into ``build/seed.osdi`` (a make target
that ``make check`` builds before the sign-off) and loaded through ``[spice] osdi`` in
``signoff/phaser.toml`` and ``signoff/vm_core.toml``. Each instance holds eight nodes.
From each node it conducts

    g = k · max(gmin − gdev, 0)

toward that node's target, where gmin and gdev are ngspice's ``$simparam`` values. While
dynamic gmin stepping runs, gmin is the stepped diagonal conductance and g follows it.
Once the stepping reaches the circuit's own gmin, g is exactly zero, so the converged
operating point and every later .ac, .noise or .tran analysis never see the seeds. A
seed can make a state cheaper or dearer, never change its answer.

Each node has two targets at each of four corners. The element picks the corner nearest
in temperature and vdd (10 °C and 0.1 V weigh the same), and picks the high target when
its sense node is above vddd/2. The sense node of a node that follows a control line
is that line's drive source (``d6_drive`` and so on), so the seeds follow the state that
the bench sets without any change to its control loop. A fixed node senses ground.

The seeded benches include ``benches/seeds/solver.inc`` (``.option noopiter
gminfactor=1e4``) and their hierarchy's seeds with k = 1e5. Gmin then falls from 1e-6 S
to 1e-10 S and to the circuit's 1e-12 S in three steps. Without seeds that setting takes
about 470 iterations a state, so the two always go together.

===============================  ========================================
Bench                            Seeds
===============================  ========================================
phase, sweep, gain, mismatch     ``seeds/phaser.inc``
model                            ``seeds/phaser.inc``
enable                           ``seeds/phaser.inc``, the state loop only
vm_core_blk                      ``seeds/vm_core.inc``
===============================  ========================================

The enable bench keeps ``solver.inc`` in its netlist. Its state loop sets
``gminfactor=1e4`` with the ``option`` command, and after the loop ``alterparam
seed_k=0`` switches the seeds off. Every transient section starts with ``reset``, which
reads the deck again, so the transients run as before with inert seeds and gminfactor
3. The mismatch samples use the seeds of the nominal circuit, which only cost iterations.

Targets
-------

``tools/make_seeds.py`` (``make seeds``) runs the netlist of each hierarchy's bench
(``benches/phase.sp`` for the whole phaser, ``benches/blocks/vm_core.sp`` for the block
bench) without seeds through 20 reference states at each corner of
``signoff/phaser.limits.toml``: every fifth phase state at maximum gain, and gain states
1 to 7 at phase states 2, 11, 20, 29, 38, 47 and 56. No two of the 18 control lines split
these references alike. At each corner a net is given a seed by these rules:

- a net that moves by less than 1 mV over the references gets its mean;
- a net that stays within 1 mV at each level of exactly one control line gets that
  line's low and high levels, written as ``{vdd}`` or ``{vddd}`` where they lie on a rail;
- any other net gets none.

A net is kept only if every corner gives it a seed and no two corners give it different
lines. Only nets of the project's own netlists are seeded, outside the drawn vm_core,
whose extracted nets are named by the extraction (its ports are seeded as nets of the
level above). Nets held by a source to ground are left out.

==============  ===========  ==========  ============  ===========  ===========
Hierarchy       Nets         Seeded      Fixed         On a line    Elements
==============  ===========  ==========  ============  ===========  ===========
whole phaser    327          315         113           202          40
vm_core_blk     288          279         161           118          35
==============  ===========  ==========  ============  ===========  ===========

The unseeded nets are the IDAC tails and the nets that follow the code as a whole, and
the gain stage outputs, which follow several gain lines. The generator writes only nets
that the bench's netlist has, and fails if its own include names one that the netlist
lacks. ``tests/test_seeds.py`` does the same for every bench that includes seeds, so a
change of a cell's nets without ``make seeds`` fails the unit tests before it can leave
a floating node in a run. ``make seeds`` on commit 3900c33 took 125 s of wall time and
241 CPU-seconds on 2 cores (both hierarchies, four corners, on a machine shared with other
runs) and wrote the committed includes again unchanged.

Results
-------

Each bench was run once with ``signoff sim`` in two ways on this machine, one at a time
beside the other: the slow way from a copy of commit ec3c454 (the benches as in commit
463f2ed, ``noopiter gminfactor=3``, in ``build/slow``, not in CI), and the seeded way on
commit 3900c33. Every run has the schematic blocks with the extracted vm_core.
CPU-seconds are user plus system of ``signoff sim`` and its children (``/usr/bin/time``),
extraction and post scripts included.

=====================  ======  =========  ===========  =======
Bench                  Corner  Slow, s    Seeded, s    Ratio
=====================  ======  =========  ===========  =======
phase                  tt      90.9       24.6         3.7
phase                  ss_hot  128.7      57.3         2.2
gain                   tt      656.3      188.1        3.5
gain                   ss_hot  978.8      419.4        2.3
vm_core_blk            tt      150.8      39.6         3.8
vm_core_blk            ss_hot  180.6      97.7         1.8
=====================  ======  =========  ===========  =======

The figures of both ways, as the benches print them:

=====================  ======  ================================  =============  =============
Bench                  Corner  Figure                            Slow           Seeded
=====================  ======  ================================  =============  =============
phase                  tt      rms_phase_error_deg               0.403335       0.403335
phase                  tt      rms_gain_error_db                 0.360296       0.360296
phase                  ss_hot  rms_phase_error_deg               0.853705       0.853705
phase                  ss_hot  rms_gain_error_db                 0.372066       0.372066
gain                   tt      gain_step_error_db                0.175259       0.175259
gain                   tt      gain_phase_variation_deg          0.697816       0.697816
gain                   ss_hot  gain_step_error_db                0.151639       0.151639
gain                   ss_hot  gain_phase_variation_deg          0.843388       0.843388
vm_core_blk            tt      collector_current_deviation_pct   0.584922       0.584922
vm_core_blk            tt      vce_lowest_v                      0.580099       0.580099
vm_core_blk            tt      col_node_pole_ghz                 38.6905        38.6905
vm_core_blk            ss_hot  collector_current_deviation_pct   1.08815        1.08815
vm_core_blk            ss_hot  vce_lowest_v                      0.495053       0.495053
vm_core_blk            ss_hot  col_node_pole_ghz                 24.4429        24.4429
=====================  ======  ================================  =============  =============

The 832 complex responses of the phase bench differ by at most 1.1e-9° and 1.8e-10 dB
at tt and 4.4e-8° and 3.5e-9 dB at ss_hot, and the 512 of the gain bench by at most
1.6e-9° and 2.4e-10 dB at tt and 4.0e-8° and 3.1e-9 dB at ss_hot. Every other figure
that the vm_core block bench prints (46 in all) agrees to its printed six digits. The
vm_core block bench misses two rows at ss_hot in both ways (collector_current_constant
and collector_pole), which is a matter for the design, not for the seeds.

The other seeded benches were run at tt only, in the same two ways. The mismatch bench
ran the first 6 of its 30 samples in both ways and all 30 seeded.

=========================  =========  ===========  =======
Bench at tt                Slow, s    Seeded, s    Ratio
=========================  =========  ===========  =======
sweep                      691.3      181.4        3.8
mismatch, 6 samples        551.9      149.2        3.7
mismatch, 30 samples                  746.9
enable                     585.8      521.2        1.1
model                      143.4      40.8         3.5
=========================  =========  ===========  =======

- sweep: 0.4237° and 0.36062 dB both ways, the 3,584 responses within 1.7e-9° and
  3.0e-10 dB.
- mismatch: the six samples' rms phase errors are equal to the printed six digits
  (0.593651 to 1.14925°) and their responses within 1.0e-9° and 2.5e-10 dB. The 30
  seeded samples reach 1.43987° at worst.
- enable: all 13 figures are equal as printed. Its state loop took 92 of the 586
  CPU-seconds the slow way and 29 seeded (a scratch copy of each run deck cut after the
  loop); the transients are the rest and are unchanged.
- model: every figure is equal to its printed five digits but model_gain_error_db
  (0.0011496 dB slow, 0.0011495 dB seeded), and the simulated responses agree within
  1.4e-9° and 7.0e-10 dB.

Iterations
----------

Counted with ``rusage`` in scratch copies of the seeded run decks (not kept):

- phase bench, every state: 69 to 80 at tt, 171 to 188 at ss_hot;
- vm_core block bench at tt: 69 to 80 for each of its 128 codes and its .ac points;
- phase state 0: 71 at tt, 59 at ss_cold, 146 at ff_hot, 177 at ss_hot.

With eight nets to an instance the seeds add about 5% to the load time of an iteration,
and inert seeds (k = 0) cost about as much. The enable bench's transients took 494
CPU-seconds the slow way and 492 with the inert seeds. An earlier set of 388 single-net
instances took about 20% more load time per iteration than the same nets in 49
eight-net instances. These timings come from a machine shared with other runs and are
good to a few percent.

Hot corners
-----------

A probe element that prints gmin and one node's voltage at every load (a scratch
Verilog-A module, not kept) shows where the iterations go on phase state 0. At tt the
seeds hold the nets for 13 iterations at 1e-6 S and 5 at 1e-10 S, and the last 53 are
spent after they have let go. The thermal node of a pair HBT reaches 88 K in the first
iteration and settles at 1.4 K. At ss_hot it reaches 1,400 K in the first iteration,
the thermal nodes of the pairs, the quads and the bias HBT turn NaN ("temperature
limiting function received NaN"), and the step at 1e-6 S is refused after 100
iterations, ngspice's least for a gmin step. Stepping then starts again at 1e-3 S. The
same happens at 65 °C and not at 45 °C. Tried on phase state 0 at ss_hot (scratch
copies, not kept):

==================================================================  ==========
Seeds and options                                                   Iterations
==================================================================  ==========
as committed (gminfactor 1e4, k 1e5)                                177
gminfactor 1e2 to 1e8 with k 1e4 to 1e9                             166 to 190
itl2 10 to 200                                                      177 to 273
self-heating off on all 69 HBTs (a diagnostic): no NaN               172
every net at that state's own solution, the core's inner nets too   163
the same with k 1e7                                                 48
learned seeds with k 1e7                                            177
learned seeds and every HBT thermal node held at 0 K, k 1e7         54
the same with the bias HBT's or the core's thermal nodes alone      174 to 177
==================================================================  ==========

So the hot corners need every HBT's thermal node held during the first step, and all
but one of those HBTs are in the extracted vm_core, whose instance names (``X4`` to
``X60``) change with the layout. A seed on a name that the netlist no longer has floats
once gmin stepping ends, so those seeds were not kept.
