Design review
=============

The phaser's accuracy rests on a few things that can quietly go wrong: the quads'
common-base pole, which must be the same for I and Q and stay well above the band;
the headroom of a five-high stack on a 3.135 V supply at every corner; the wake-up
order of the bias, which sets the settle time; the voltage across the sg13_hv
devices at control edges; and the loads that each block sees in the whole circuit
but not on its own bench. Every case below was found by a review that had only the
requirements and the plan, the first cut's netlists, or the floorplan, and worked
it through to a failing case. Each has its fix, or the reason for none, and the run
that covers it. Figures name their run and say whether they come from the schematic
or the extracted core. The latest figures of every row are in the README's results,
from the CI run named there.

Plan
----

.. list-table::
   :header-rows: 1
   :widths: 32 8 30 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
   * - The quads' common-base pole moves with the code (about 10 GHz at code 0 to
       80 GHz at code 127 with a small bleed), so I and Q lag differently in every
       state, about 8 deg rms through an ideal table.
     - serious
     - A complementary 7-bit DAC on the same code sinks the rest of each path's
       current from its collector nodes, so every quad carries the same current.
     - ``collector_current_constant`` row (``vm_core_blk``, all 128 codes, every
       corner); phase and sweep rows.
   * - Body effect on the common-gate devices with bulk at vss raises Vth by about
       0.37 V, and the quads saturate.
     - serious
     - Isolated hv NMOS, and vg from an isolated replica at the gain stage's density.
     - ``hbt_headroom`` row; ``enable`` prints the lowest HBT VCE over every state.
   * - Rails stacked on a wrong VBE leave 0.45 to 0.5 V on the HBTs at ff_hot and put
       the IDAC sinks in triode.
     - serious
     - Tail held near 0.45 V by a resistor-referenced drop above a replica VBE; the
       IDAC switches act as cascodes.
     - ``idac_sink_saturation`` and ``hbt_headroom`` rows at every corner.
   * - Wake-up charge and order leave the output unsettled well past 20 ns.
     - serious
     - Rails first, reference and DACs after; sink L of 1 um or less; precharge.
     - ``settle_time`` row at every corner, three wake-up states.
   * - The pair bases load the polyphase filter differently with the code.
     - serious
     - Last filter stage of 50 ohm; the state table is fitted to the whole circuit.
     - Phase rows at every corner.
   * - A signed gain-step limit passes a step that is too large.
     - minor
     - The gain-step error is the largest magnitude of (G_g - G_0) + g.
     - Unit tests with steps of +0.8 and -0.8 dB.
   * - Power-down entry leaves the emitters high while the bases fall.
     - minor
     - The bases fall first and the DACs keep sinking for about 2 ns.
     - ``enable`` prints the largest reverse VEB.
   * - With the gain stage's bulk on its source, the drain-bulk capacitance joins
       src to out and shrinks the gain steps.
     - serious
     - The isolated wells are tied to ``ct``, the interstage secondary's centre tap.
     - ``gain_step_error`` and ``gain_stage_step_error`` rows at every corner.
   * - Settle time measured against the end of a short window passes a slow drift.
     - serious
     - The final gain and phase come from a separate reference run of the same
       state and tone, started from the enabled operating point.
     - ``enable`` bench; unit test with a 40 ns drift that must read 23 ns.

First cut
---------

.. list-table::
   :header-rows: 1
   :widths: 32 8 30 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
   * - CI took 12,000 to 18,000 CPU-seconds, over the 6,000 that a 2-core machine
       allows, because every state's operating point is solved from scratch by gmin
       stepping.
     - serious
     - Not mended. The causes were traced (the level-shifter latches, the vm_core
       HBTs' self-heating nodes and the bias replica stack; see the note on the
       operating point), but plain Newton still fails. KLU and 1e12 ohm shunts took
       about a fifth off but KLU lost every operating point after state 45, and
       operating points seeded from a stored solution converged only for the seed's
       own state. Stepping gmin down by 3 instead of 10 takes about a quarter off
       each operating point with the phase bench's figures unchanged, and is kept.
       The CI run of commit ad870b1 took 20,596 CPU-seconds. Open item ``cpu_budget``.
     - CPU-seconds printed by ``.ci/run``, in the README.
   * - ``collector_pole`` passed only with ideal DAC stand-ins on col_*; the real
       IDAC and the drawn core put the pole at 28 GHz at ff_hot (scratch run of the
       block bench's collector-node section, extracted core).
     - serious
     - Real IDAC, bias, polarity drivers and gain stage in the block bench;
       4-emitter pairs, smaller neutralisation, 0.6 mA a node.
     - ``collector_pole`` row on the extracted core at every corner.
   * - The drawn core adds col_* routing.
     - serious
     - Node budgeted in the floorplan; routing kept short; pole held on the
       extracted netlist.
     - Floorplan note; ``collector_pole`` on the extracted core.
   * - The enable bench ran state 0 only; vb still rose at the falling edge and the
       tails went to -0.41 V after it.
     - serious
     - Wake-up at phase states 0, 16 (the lowest code, Q pair at full current) and 8 at
       gain 7, worst reported;
       HBT VCE over all 64 phase and 8 gain states; power-down current over whole
       tone periods and again after a tone-free wake and sleep cycle; tail and
       collector-node clamps in power-down. A faster vb follower settled vb but overstressed a quad HBT at
       wake-up, so it was reverted and vb's settling is an open item.
     - ``enable`` bench: ``settle_time``, ``hbt_vce``, ``powerdown_current``,
       ``supply_power``, and the printed ``bias_settle_ns`` and
       ``tail_min_asleep_v``.
   * - The enable bench paired ff devices only with 85 C; at -40 C and 3.465 V a
       pair reached 1.53 V at wake-up.
     - serious
     - vqh and vg's replica stand on vb; vb's follower four times wide.
     - ``wake_hbt_vce`` row (``wake`` bench, twelve crossings).
   * - A half-turn phase change kicked a leaving quad base above vqh; a pair
       reached 1.55 V at -40 C and 3.465 V.
     - serious
     - Weak pull-ups in the predrivers: the rail inverters' gates rise slowly.
     - ``half_turn_hbt_vce`` row (``half_turn`` bench, twelve crossings).
   * - 3.86 to 3.99 V across sg13_hv devices at control edges.
     - serious
     - Level-shifter pull-downs switched at the source with charge cancellation;
       a state-change bench toggles every control line. The gain stage's gate lines
       now stop at their devices' source level (a catch on vb and a tie to ct), so a
       gain change draws 0.52 pC from vg instead of 1.47 pC, vg and ct no longer
       collapse and the dump gates stay above vss (note on vg collapsing when the
       gain lines switch). Not met: 3.47 V at tt (a polarity-driver inverter) and
       3.64 V at ff_hot (the IDAC's code inverters), met at ss_cold (3.28 V), CI run
       of commit fea5c1b. Open row.
     - ``hv_overstress`` row on ``state_change``.
   * - gain_step_error 0.46 dB at tt; the gain stage bench used ideal loads.
     - serious
     - Real transformers and loads on the gain stage bench; output capacitance
       held constant over the gain states; counts set at every corner.
     - ``gain_step_error`` and ``gain_stage_step_error``; ``gain`` prints
       ``gain_phase_variation_deg``.
   * - Block benches held rows with ideal neighbours.
     - moderate
     - The vm_core, level-shifter and polarity-driver benches hold their block
       among the real neighbours, with the control lines from 1.2 V logic through
       1 kohm, 100 ps edges and the real level shifters. The IDAC, bias and gain-stage
       benches still hold some nodes with stand-ins, which their comments name (the
       tails and collector nodes at their enabled levels, capacitors for the quad
       bases and gate lines, an ideal vg and a Norton source for the modulator);
       the whole-circuit benches judge the same behaviour through gain_step_error,
       settle_time and collector_current_constant. The polarity-driver bench had ideal
       rails and base capacitors; on the real rails ``pol_drive_settle`` fails (5.4 ns
       against 1 ns, open row), because the base charge moves vql and vqh by 0.2 to
       0.4 V. The bias bench kicked vg with 60 fC, one
       small segment's gate charge; it now takes the whole gate charge of a gain
       change, 0.52 pC since the gate lines stop at the source level, and
       ``vg_loop_stability`` is met at tt and ff_hot (4.2 ns) and missed at ss_cold
       (6.2 ns against 5 ns, open row, CI run of commit fea5c1b).
     - Block rows at every corner.
   * - One 10% emitter-area draw per instance makes an Nx=7 against Nx=1 split
       14% sigma.
     - moderate
     - Quad devices drawn and written as single-emitter units.
     - ``mismatch_rms_phase_error`` on the extracted core; mean and sigma in the
       README.
   * - The collector and IDAC benches ran 25 and 6 codes but said 0 to 127.
     - minor
     - ``vm_core_blk`` runs all 128 codes for the collector rows.
     - ``collector_current_constant``, ``hbt_headroom``.
   * - Unit tests used the same response at every frequency; rms gain error and the
       enable figures had no known answer.
     - moderate
     - Tests with a worst point inside the band in both orders, asserted rms gain
       error, and known-answer enable runs.
     - ``pytest`` in CI.
   * - Three statements were wrong (a resistor value, a capacitance claim, plot
       labels).
     - minor
     - Corrected.
     - Read again.
   * - The 64-state mean gain spanned 6 to 8 dB over the band.
     - serious
     - Interstage loosely coupled and output transformer tightly coupled, tuned
       apart.
     - ``phase`` prints ``gain_spread_db`` at every corner.

Floorplan
---------

The floorplan of the drawn core was given, with the requirements only, to a reviewer
who had no part in it.

.. list-table::
   :header-rows: 1
   :widths: 32 8 30 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
   * - A node's current moves with the code, so the Q nodes at 3:1 would carry
       0.24 mA and their pole fall to 16 GHz.
     - serious
     - No fault: the complementary DAC holds every node's current whatever the code.
       The floorplan note now says so.
     - ``collector_current_constant``.
   * - The pole, 31.1 GHz, was measured on a stale bench with ideal stand-ins.
     - serious
     - Block bench with the real IDAC; pairs, neutralisation and current changed.
     - ``collector_pole`` on the extracted core.
   * - col_* on 0.2 um Metal2 with one Via1 carries up to 0.96 mA against about
       0.4 mA allowed.
     - serious
     - Link, straps, pair collector and tail widened; via arrays sized for the
       worst current.
     - Width table in the floorplan note; DRC and LVS.
   * - One substrate tie for 186 um of strip, against the kit's 20 um latch-up rule.
     - moderate
     - Contacts on the shared rings and a tie at each end; farthest device 6.2 um
       from a tie.
     - DRC; the rule's distance was checked once by script, outside CI.
   * - Figures in the floorplan note did not add up.
     - minor
     - Corrected.
     - Read again.

Crossings
---------

Each block bench was run once at the crossings of the supply, temperature and
process ranges that the sign-off corners leave out (slow and cold at the high
supply, fast and hot at the low supply, and the passives at the opposite corner to
the transistors). The runs and their figures are in the crossings note. No block
stopped working. The collector pole missed by 0.14 GHz at slow transistors with fast
passives on commit 573cf7a, and the 4% higher IDAC reference that ss_cold needed
mends it (35.9 GHz). No crossing was added as a row.

Decoder
-------

The decoder is small (18 registers), so its risks are in how it meets the analog
side rather than in its logic.

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Risk
     - Severity
     - Handling
     - Run that covers it
   * - A glitch on a control line toggles a level shifter and every hv line behind
       it.
     - serious
     - The table is looked up ahead of the output registers, so each line changes
       once per load.
     - Decoder bench (outputs checked before the edge, after it and with the inputs
       moved while load is high).
   * - An unknown output after reset leaves a level shifter's latch undefined.
     - serious
     - Asynchronous reset to phase state 0 at maximum gain; every reset is checked
       with load low.
     - ``decoder_reset`` row.
   * - The ROM drifts from the state table that the analog benches use.
     - serious
     - The ROM is generated from ``tables/``, and a unit test compares the committed
       file with the generator's output. The bench's expected words come from the
       same tables through the Python reader.
     - ``decoder_bench`` row; planted fault (two polarity bits swapped in one state,
       48 failures).
   * - rst_n released close to a load edge.
     - moderate
     - Recovery is timed against load with a 3 ns budget; removal is declared a
       false path, so rst_n must not be released within a load edge. The datasheet
       must say so.
     - Flow bench, setup and hold at the slow and fast corners with a 5% derate.

Decoder in the analog run
-------------------------

The state-step bench runs the decoder's RTL in Icarus inside ngspice (d_cosim), so its
risks are in the hand-over between the two simulators. Figures from the CI run of
commit fea5c1b (extracted vm_core, schematic blocks).

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Risk
     - Severity
     - Handling
     - Run that covers it
   * - The Icarus side fails to compile or load and the transient runs on with
       frozen control lines, or hangs.
     - serious
     - The run compiles the RTL first and stops with an error when the compiled file
       is missing (failure note on the hang).
     - A hand run with a broken copy of the decoder stopped with exit status 1.
   * - A load strobe passes through the bridge's undefined band and clocks the
       registers early, or the outputs never move because of the time unit.
     - serious
     - The input bridge has no undefined band, and the wrapper sets a 1 ps time unit
       (failure note on the frozen outputs). The bench counts control pins that are not
       at the table's level before each next load.
     - ``state_step.control_errors``, 0 at every corner.
   * - A state change through the decoder does not settle.
     - serious
     - Found: the 7 dB gain step left the output about 20 dB down for the whole
       window, because vg collapsed (CI run of commit e4d3305). With the gate lines
       stopping at the source level and the vg reservoir, it settles within 0.5 dB
       and 3 deg in 1.2 to 1.7 ns, but ends 0.3 dB short of its settled level while
       vql recovers from the phase step before it (6.49 dB down at tt and ss_cold
       against 6.5 to 7.5 dB). Phase steps settle in 1.3 to 5.8 ns.
     - ``state_step_control`` row (met) and ``state_step_gain`` row (open).

Model
-----

The model is only useful if it tracks the transistors at every corner and if it sees a
slip in a block that the whole circuit hides. Figures from the model bench in the CI
run of commit fea5c1b (extracted vm_core), the planted fault's figures from its run
in the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Risk
     - Severity
     - Handling
     - Run that covers it
   * - The blocks are fitted apart from each other, so the model misses what they do
       together (base load against code, output loading).
     - serious
     - Every block is measured at its own ports inside the whole circuit, so each sees
       its real neighbours. The model is held against the whole circuit's 64 states at
       every corner: 0.002, 0.12 and 0.11 deg apart (tt, ss_cold, ff_hot).
     - ``model_agreement`` row.
   * - The fitted form hides a block that does not follow its equation.
     - moderate
     - The path fit's residual is printed (0.13 to 0.15% of the largest response), and
       a unit test recovers parameters planted in synthetic data.
     - Model bench figure ``path_fit_residual_pct``; model unit tests.
   * - A slip in the polyphase filter (one resistor of the wrong width) is partly
       absorbed by the table at tt and shows only as a larger error at the corners.
     - serious
     - The bench prints the filter's quadrature error at equal tail currents, worst
       over the band (0.21, 1.80 and 2.51 deg), held to 3 deg by a project row. One
       second-stage resistor at 3 um puts it at 9.9, 12.2 and 10.2 deg.
     - ``ppf_quadrature`` row; planted fault.
   * - The budget's parts interact, because the table is re-selected each time a part
       is switched off.
     - minor
     - Each part is the quadrature difference against the re-selected model, with
       its sign, and the budget says how far the parts' root sum of squares is from
       the whole.
     - Model bench figures ``budget_*``; the datasheet's error budget.
