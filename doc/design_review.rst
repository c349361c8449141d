Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working
concrete cases by hand from the kit's model cards. A second reading of the plan and
the specification added two more cases. Each case below was either fixed in the plan
or in the circuit, and each has a test or run that covers it. Figures quoted here are
from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - The quads' common-base pole moves with the code (about 10 GHz at code 0 to
       80 GHz at code 127 with a small bleed), so I and Q lag differently in every
       state: about 8 deg rms of phase error through an ideal table.
     - serious
     - A complementary 7-bit DAC on the same code sinks the rest of each path's
       current from its collector nodes, so every quad carries the same current in
       every state.
     - ``collector`` bench: quad current of each collector node over codes 0 to 127,
       every corner (0.42% at tt); phase and sweep rows.
   * - Body effect on common-gate devices with bulk at vss raises Vth by about
       0.37 V, and the quads saturate.
     - serious
     - Isolated hv NMOS, and vg from an isolated replica at the gain stage's density
       (5 uA/um, L = 0.6 um).
     - ``enable`` bench prints the lowest HBT collector-emitter voltage enabled at
       every corner; phase rows at ss_cold and ff_hot.
   * - Rails stacked on a wrong VBE leave 0.45 to 0.5 V on the HBTs at ff_hot and put
       the IDAC sinks in triode.
     - serious
     - Tail held near 0.45 V by a resistor-referenced drop above a replica VBE; the
       IDAC switches act as cascodes so every sink sits at one drain voltage.
     - ``idac_blk`` prints the worst sink saturation margin at every corner;
       ``collector`` and ``enable`` print the lowest HBT VCE.
   * - Wake-up charge and order: a slow mirror gate and rails that come up after the
       tails leave the output unsettled well past 20 ns.
     - serious
     - Rails first, reference and DACs after; sink L of 1 um or less; a precharge of
       the rails.
     - ``settle_time`` row at every corner (``enable`` bench).
   * - The pair bases load the polyphase filter differently with the code (28 to
       45 fF), adding I/Q imbalance.
     - serious
     - Last filter stage of 50 ohm; the state table is fitted to the whole circuit at
       tt, which absorbs the code-dependent load.
     - Phase rows at every corner.
   * - A signed gain-step limit passes a step that is too large (a 7.8 dB step gives
       -0.8 dB).
     - minor
     - The gain-step error is the largest magnitude of (G_g - G_0) + g.
     - Unit tests with steps of +0.8 and -0.8 dB in both orders.
   * - 3.465 V across sg13_hv devices in power-down.
     - minor
     - The interstage node is held low by pd in power-down; every hv device whose
       gate or drain can see the supply has L of 0.6 um or more.
     - ``enable`` bench prints the largest hv device voltage.
   * - Power-down entry leaves the emitters high while the bases fall, a reverse
       VEB above BVEBO.
     - minor
     - The bases fall first and the DACs keep sinking for about 2 ns.
     - ``enable`` bench runs both edges and prints the largest reverse VEB.
   * - CPU time of the benches was underestimated.
     - minor
     - Sweep at 1 GHz steps; the planted fault aims at a short block bench.
     - CI wall time in the README.
   * - With the gain stage's bulk on its source, every drain-bulk capacitance joins
       src to out, bypasses the steering and shrinks the gain steps.
     - serious
     - The isolated wells of both halves are tied to a new ``ct`` port of the gain
       stage, the interstage secondary's centre tap, which has the sources' DC level
       but is an RF virtual ground.
     - Shown on the gain_stage block bench at tt: bulk on source gave 0.82 dB of
       step error and 11.9 deg of phase spread over the gain states, bulk on ct
       0.096 dB and 0.57 deg. ``gain_step_error`` and ``gain_stage_step_error`` rows
       at every corner.
   * - settle time measured against the end of a short enabled window can pass while
       the output still drifts (a 10% error decaying over 40 ns reads 12.5 ns instead
       of 23 ns).
     - serious
     - The final gain and phase come from a separate transient of the same circuit,
       state and tone, started from the enabled operating point.
     - ``enable`` bench; unit test with that drift, which must read 23 ns.
   * - The vg rail is a flipped voltage follower, a feedback loop that the plan did
       not have.
     - minor
     - Its start-up and its recovery from a gate-charge kick are shown at every corner.
     - ``vg_loop_startup`` and ``vg_loop_stability`` rows on ``bias_blk``.

Review runs
-----------

The runs that cover the serious cases gave, in the CI run of commit 28e1223 (schematic):

- Quad current of each collector node over codes 0 to 127: within 0.42% at tt, 0.40% at
  ss_cold and 0.48% at ff_hot (``collector``).
- Lowest collector-emitter voltage of a conducting pair or quad HBT over the codes:
  0.56 V at tt, 0.52 V at ss_cold, 0.61 V at ff_hot (``collector``); lowest of any HBT
  enabled: 0.59, 0.56 and 0.63 V (``enable``).
- Worst IDAC sink saturation margin: 0.072 V at tt, 0.075 V at ss_cold, 0.065 V at
  ff_hot (``idac_blk``).
- Settle time: 15.1 ns at tt, 15.9 ns at ss_cold, 10.7 ns at ff_hot (``enable``).
- rms phase error of the 64 states over 25 to 31 GHz: 0.67 deg at tt, 1.12 deg at
  ss_cold, 1.64 deg at ff_hot (``phase``).
