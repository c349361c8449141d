# Phaser: 25 to 31 GHz variable-gain phase shifter on IHP SG13G2

The phaser is the phase and gain control of one element of a duty-cycled phased-array receiver. It has 64 phase states in 5.625° steps and 8 gain states in 1 dB steps, runs from a 3.3 V analog supply and a 1.2 V logic supply, and is woken for every TDD slot. Its main figure is the rms phase error over all 64 states without calibration.

It uses dual-ellipse vector summation. An RC polyphase filter splits the differential input into I and Q, and each path drives an npn13G2 Gilbert cell. An HBT transconductor has gm proportional to its current, so a plain vector modulator draws a rhombus. Each path therefore carries a main quad (7 single-emitter units a device) and an auxiliary quad (1 unit) on the same collector nodes, 0.62 mA a node. The auxiliary quad runs in phase (weight 1) or inverted (weight 6/8), and the states are picked from the two resulting ellipses. A 7-bit IDAC splits one tail current between I and Q, and a complementary DAC on the same code keeps every quad's current constant, so the quads' common-base pole does not move with the code. A common-gate sg13_hv gain stage is stacked on the modulator for current reuse and steers signal current between the output and a dump to vdd. The interstage transformer is loosely coupled and the output transformer tightly coupled, tuned apart, which keeps the gain within 2 dB over 25 to 31 GHz. vm_core is drawn in KLayout from the kit's PCells (`layout/vm_core.py`), and every bench simulates its extracted netlist.

```
 rfin_p/n ─┤ppf├─ I± ─┐                     interstage            output
 100 Ω diff           ├─┤vm_core├─ out± ─┤ xfmr ├─┤gain_stage├─┤ xfmr ├─ rfout 50 Ω
           └──── Q± ──┘   ▲       ▲ quad bases            ▲ g[6:0], vg, pd
         tails, collectors│       │                       │
                 ┌────────┘ ┌─────┴────┐   ┌──────────────┴─┐
                 │ idac     │ pol_drive│   │ bias (en)      │── vb, vqh, vql, vg, iref, pd
                 └──▲───────┴──▲───────┘   └──▲─────────────┘
                    │ 3.3 V control through 19 level_shifter cells
        1.2 V logic: idac[6:0], mi, mq, ai, aq, gsw[6:0], en
```

## Ports

| Port | Domain | Direction | Range | Function |
|---|---|---|---|---|
| rfin_p, rfin_n | RF | in | 25 to 31 GHz, 100 Ω differential, AC coupled | RF input |
| rfout | RF | out | 25 to 31 GHz, 50 Ω single-ended | RF output, DC at vss through the output transformer |
| en | 1.2 V logic | in | 0 or vddd | 1 enables, 0 powers down |
| idac[6:0] | 1.2 V logic | in | 0 or vddd | IDAC code n, n/127 of the tail to the I path |
| mi, mq | 1.2 V logic | in | 0 or vddd | main quad polarity of the I and Q paths, 1 positive |
| ai, aq | 1.2 V logic | in | 0 or vddd | auxiliary quad polarity, equal to mi (mq) for the weight-1 ellipse, opposite for 6/8 |
| gsw[6:0] | 1.2 V logic | in | 0 or vddd | gain segment k dumped to vdd when gsw[k] is 1 |
| vdd | supply | in | 3.135 to 3.465 V | analog supply |
| vddd | supply | in | 1.08 to 1.32 V | logic supply of the level shifters' input side |
| vss | supply | in | 0 V | ground and substrate |

## Control encoding

The phase word k (0 to 63) selects row k of `tables/phase_states.csv`, which gives the IDAC code and the four quad polarities. The gain word g (0 to 7) gives 1 dB steps below maximum gain: gsw[k] is 1 for k < g, so gain state g dumps segments 0 to g − 1. Every control line is static between state changes; the level shifters take 0.6 ns (ff_hot) to 1.0 ns (ss_cold) from a logic edge to the 3.3 V line.

## Decoder

`rtl/decoder.sv` turns the phase and gain words into the control lines above. On the rising edge of load it latches phase[5:0] and gain[2:0] and drives registered idac[6:0], mi, mq, ai, aq and gsw[6:0] from the state table. rst_n is asynchronous and gives phase state 0 at maximum gain. The table is compiled into `rtl/decoder_rom.svh` by `tools/make_decoder_rom.py`, which reads `tables/`. Loads may come every 10 ns.

| Port | Direction | Width | Function |
|---|---|---|---|
| load | in | 1 | rising edge latches the words (the only clock, 100 MHz at most) |
| rst_n | in | 1 | asynchronous reset, active low |
| phase | in | 6 | phase state 0 to 63 |
| gain | in | 3 | gain state 0 (maximum) to 7 |
| idac, mi, mq, ai, aq, gsw | out | 7, 1, 1, 1, 1, 7 | to the level shifters of the phaser |

The decoder bench (`benches/decoder/`) runs in Icarus and checks all 512 words in order, again shuffled with idle gaps and 16 resets in between, against words built from the same tables in Python, and counts unknown output bits after every reset. The flow bench (`benches/flow/`, `flow/decoder/`) takes the decoder through the kit's stock OpenROAD flow at 10 ns with the slow and fast Liberty corners and a 5% derate. Its figures are in the results table. In the run named under the results table the routed decoder has 174 standard cells (18 registers) and 2,279 um2 of cells on a 14,138 um2 die.

The state-step bench (`benches/state_step.sp`) puts the decoder inside an analog run. Icarus runs the RTL in ngspice's d_cosim (the run compiles it first, so a fault in the RTL reaches this bench too), and its outputs drive the phaser's 18 control inputs through bridges with 100 ps edges and the same 1 kohm as the other benches. With a 28 GHz tone on, three load strobes move the phaser by a half turn (state 0 to 32), by one state (32 to 33) and by 7 dB (gain 0 to 7), and the bench prints the time from each load edge to the output within 0.5 dB and 3° of its new state, and the largest hv device voltage. The other analog benches drive the control inputs from sources (`benches/control_lines.inc`).

## Model

`phaser/model.py` is a behavioural model of the phaser, fitted at each corner from block responses that the model bench (`benches/model/`) simulates in the whole circuit, so that every block sees its real neighbours:

- the polyphase filter's I and Q outputs under the pairs' base load, with the reciprocal of each output linear in its pair's share of the tail current (1/V = a + b x);
- each path's transconductance against code and quad polarity: pair gm proportional to its tail current and compressed by its emitter and base resistance, a small feedthrough, the 7:1 split with the auxiliary quad adding or taking one unit, and the quads' common-base pole moving with the code;
- the shared transfer of the interstage transformer, the gain stage and the output transformer, and the gain stage's steering against gain state.

It predicts all 64 × 8 states over 25 to 31 GHz. The bench fits it, compares its rms phase error at 28 GHz with the whole circuit's 64 states (the model_agreement row), prints the polyphase filter's quadrature error (the ppf_quadrature row, which the planted polyphase fault moves), and splits the model's rms errors among I/Q imbalance, IDAC quantisation, gm nonlinearity, gain-stage coupling and the use of the tt table at the corner. `make records` runs it at the three corners and writes every state over the band (`build/model_states.csv`), a summary with every point over a limit (`doc/model_records.rst`), a plot, and the error budget of `doc/datasheet.md`.

## Results

The figures below come from the run named under the table, at the four sign-off corners: tt (3.3 V, 27 °C), ss_cold (ss, 3.135 V, −40 °C), ff_hot (ff, 3.465 V, 85 °C) and ss_hot (ss, 3.135 V, 85 °C); the slow and fast corners carry their passive and HBT corners. wake_hbt_vce and half_turn_hbt_vce run each corner's devices and passives at every pairing of −40 and 85 °C with 3.135 and 3.465 V and give the worst pairing; ss_cold would repeat ss_hot's runs and is left out. vm_core is drawn, and every bench simulates its extracted netlist (capacitance only); the other blocks are schematics with junction areas and wire estimates. The last column says what a row's bench simulates: "extracted core" where it holds the drawn vm_core (the other blocks from their schematics), "schematic" for a block bench without it, RTL for the decoder bench and routed for the flow. signoff itself marks every analog row "schematic", because the other blocks are not drawn. The mismatch row is the worst of 30 fixed-seed samples at tt, with its mean and standard deviation under the table. A row that is not met is listed in `signoff/pending` with its reason.

<!-- results start -->
| Row | Limit | tt | ss_cold | ff_hot | ss_hot | Unit | Netlist |
|---|---|---|---|---|---|---|---|
| rms_phase_error | <= 3 | 0.378 | 1.119 | 1.523 | 0.8889 | deg | extracted core |
| rms_gain_error | <= 0.6 | 0.3573 | 0.3383 | 0.392 | 0.3581 | dB | extracted core |
| gain_step_error | <= 0.5 | 0.1753 | 0.2165 | 0.1156 | 0.1639 | dB | extracted core |
| mismatch_rms_phase_error | <= 4 | 1.558 |  |  |  | deg | extracted core |
| settle_time | <= 20 | 10.77 | 11.38 | 8.393 | 12.57 | ns | extracted core |
| powerdown_current | <= 2 | 0.004788 | 0.01216 | 0.01075 | 0.02956 | uA | extracted core |
| hbt_vce | <= 1.5 | 1.183 | 1.189 | 1.303 | 1.099 | V | extracted core |
| supply_power | <= 10 | 9.771 |  |  |  | mW | extracted core |
| function_sweep | <= 3 | 0.3975 |  |  |  | deg | extracted core |
| function_monotonic | >= 64 | 64 | 64 | 64 | 64 | steps | extracted core |
| model_agreement | <= 0.7 | 0.003288 | 0.09849 | 0.1089 | 0.06222 | deg | model, fitted to the extracted core |
| decoder_bench | <= 0 | 0 |  |  |  | mismatches | RTL |
| decoder_reset | <= 0 | 0 |  |  |  | bits | RTL |
| flow_setup_slack | >= 0 | 5.492 |  |  |  | ns | routed |
| flow_hold_slack | >= 0 | 0.1817 |  |  |  | ns | routed |
| flow_violations | <= 0 | 0 |  |  |  | violations | routed |
| rms_phase_error_typical | <= 1.5 (stretch) | 0.378 |  |  |  | deg | extracted core |
| peak_gain | >= -12 (stretch) | -12.48 | -13.73 | -10.61 | -17.74 | dB | extracted core |
| state_step_control | <= 0 | 0 | 0 | 0 | 0 | pins | extracted core |
| state_step_gain | >= -7.5 <= -6.5 | -6.452 | -6.407 | -6.519 | -6.429 | dB | extracted core |
| ppf_quadrature | <= 3 | 0.2138 | 1.801 | 2.508 | 1.665 | deg | model, fitted to the extracted core |
| wake_hbt_vce | <= 1.5 | 1.304 |  | 1.295 | 1.311 | V | extracted core |
| half_turn_hbt_vce | <= 1.5 | 1.332 |  | 1.357 | 1.303 | V | extracted core |
| hv_overstress | <= 3.465 | 3.48 | 3.317 | 3.645 | 3.304 | V | extracted core |
| collector_current_constant | <= 1 | 0.4269 | 0.3609 | 0.4967 | 0.4805 | % | extracted core |
| hbt_headroom | >= 0.4 | 0.5809 | 0.5386 | 0.6248 | 0.4789 | V | extracted core |
| idac_sink_saturation | >= 0.02 | 0.08398 | 0.07329 | 0.07505 | 0.06032 | V | schematic |
| collector_pole | >= 35 | 39.33 | 35.95 | 45.87 | 27.14 | GHz | extracted core |
| level_shifter_delay | <= 1000 | 726.2 | 994.6 | 628.4 | 1154 | ps | schematic |
| pol_drive_settle | <= 1000 | 1.315e+04 | 1.405e+04 | 1.252e+04 | 1.676e+04 | ps | schematic |
| vg_loop_startup | <= 20 | 14.91 | 17.15 | 13.53 | 19.65 | ns | schematic |
| vg_loop_stability | <= 5 | 4.255 | 6.215 | 4.005 | 5.215 | ns | schematic |
| gain_stage_step_error | <= 0.5 | 0.1376 | 0.1471 | 0.1499 | 0.0727 | dB | schematic |

mismatch_rms_phase_error at tt over 30 samples: worst 1.558, mean 0.7786, standard deviation 0.2424 deg.
Figures from the CI run (.ci/run in a clean clone with an empty HOME, 6 cores, beside a second CI run pinned to the other 2) of commit 653c3a0.
<!-- results end -->

Every row is met at every corner in that run except the open items in `signoff/pending`, which CI prints with their figures and recorded attempts. peak_gain, a stretch row, is met at ff_hot only.

The benches also print figures that no row holds, from the same run (extracted core):

| Figure | Bench | tt | ss_cold | ff_hot | ss_hot | Unit |
|---|---|---|---|---|---|---|
| 64-state mean gain spread over 25 to 31 GHz | phase | 1.30 | 1.42 | 2.27 | 1.20 | dB |
| phase spread over the 8 gain states, worst phase state | gain | 0.73 | 0.36 | 1.15 | 0.69 | deg |
| settle time, phase states 0 / 16 at gain 0 and 8 at gain 7 (the bench's three states, not a bound over every state) | enable | 7.4 / 7.4 / 10.8 | 11.4 / 11.3 / 11.4 | 8.4 / 8.4 / 8.3 | 12.6 / 12.6 / 12.3 | ns |
| power-down current after a wake and sleep cycle | enable | 0.0048 | 0.012 | 0.011 | 0.030 | uA |
| largest reverse emitter-base voltage of any HBT | enable | 0.52 | 0.58 | 0.43 | 0.45 | V |
| largest voltage across an sg13_hv device at the en edges | enable | 3.57 | 3.40 | 3.72 | 3.39 | V |
| lowest tail voltage after en falls | enable | -0.094 | -0.081 | -0.097 | -0.097 | V |
| last bias rail within 10 mV of its final value, after en rises | enable | 20.7 | 20.7 | 20.3 | 20.7 | ns |
| collector-node capacitance | vm_core_blk | 64.7 | 70.2 | 58.3 | 74.6 | fF |
| auxiliary weight, inverted over in phase (ideal 0.75) | vm_core_blk | 0.744 | 0.743 | 0.745 | 0.740 | |
| rise of vql when mi and ai switch | pol_drive_blk | 376 | 350 | 403 | 331 | mV |
| vg dip under the 0.52 pC kick | bias_blk | 312 | 304 | 326 | 302 | mV |
| load edge to 0.5 dB and 3° of the new state, half turn / one state / 7 dB gain step, through the decoder | state_step | 4.00 / 2.14 / 1.36 | 4.29 / 2.63 / 1.73 | 3.70 / 1.63 / 1.20 | 5.18 / 2.55 / 1.68 | ns |
| largest voltage across an sg13_hv device while the decoder steps | state_step | 3.56 | 3.38 | 3.72 | 3.39 | V |
| largest reverse emitter-base voltage of any HBT while the decoder steps | state_step | 0.73 | 0.54 | 0.92 | 0.65 | V |

The lowest HBT collector-emitter voltage over the enabled operating points that the enable bench prints (down to -0.22 V at ss_cold) belongs to the pair of a path with no tail current, whose tail floats a little above its collectors; the conducting devices are judged by hbt_headroom. The bias settle figure reads the whole enabled window at every corner except ff_hot, because when en falls vb is still 5 to 27 mV below its final value, vqh 8 to 35 mV and vg 6 to 29 mV below theirs, and vql up to 29 mV above its own (open item vb_settling). The reverse emitter-base voltage while the decoder steps reaches 0.92 V at ff_hot, against the BVEBO of about 1 V in the architecture (1.16 V before the polarity drivers' gates rose slowly; open item veb_reverse_state_step).

![Phase error and gain of the 64 states at tt](doc/plots/phase_states_tt.png)

![Gain and phase against their final values through wake-up and power-down at tt](doc/plots/wake_up_tt.png)

![The drawn vector-modulator core](doc/plots/vm_core_layout.png)

## Set-up and use

Two commands do everything on a fresh machine of this project's kind, from the project's root:

```
make sweep        # installs what is needed, sweeps all 64 x 8 states at tt and prints the table
bash .ci/run      # installs what is needed, runs the unit tests and the whole sign-off
```

The CI run named under the results table (commit 653c3a0, a clean clone with an empty HOME, pinned to 6 of the machine's 8 cores while a second clean-clone CI run of the same commit was pinned to the other 2) ended with SIGNOFF OPEN for the phaser configuration (every miss is on the pending list, and the three planted faults of that configuration were caught) and SIGNOFF PASS for vm_core (DRC clean, LVS matching, the planted layout fault caught, phase bench on the extracted core at 0.38, 1.12, 1.52 and 0.89 deg at tt, ss_cold, ff_hot and ss_hot), and exit 0. It took 3,086 s of wall time and 16,685 CPU-seconds (user plus system of every child, as .ci/run prints them). This machine is about twice as slow as the one of the earlier CI runs: the CI run of commit 3556eb9 on 8 cores took 2,176 s and 14,830 CPU-seconds (three scratch simulations shared its last three minutes), where the CI run of commit 6db2eaf had taken 1,131 s and 7,677 on the earlier machine, and the gain bench at tt took 594 s in that run against 188 CPU-seconds for commit 3900c33 on the earlier machine. The half-turn bench is 484 s of that count. Most of the count is operating points of the whole circuit, which plain Newton cannot find from scratch and which the seeds shorten, and the transients of the enable, state-step, wake and polarity-driver benches; the attempts are in the operating-point note in `doc/failures/`, and the budget, with the two-core runs, is the open item cpu_budget in `signoff/pending`.

The sign-off command `signoff` is a required tool and comes with the machine, as do ngspice 45, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. `make check` runs `pytest`, draws vm_core (`make layout`, into `build/gds/`, never committed), compiles the seed element of the operating points (`build/seed.osdi`) and then runs `signoff run` whole on each configuration in `signoff/`: `phaser.toml` (every row of the specification, kind models) and `vm_core.toml` (the drawn core: DRC, LVS, extraction and the phase bench on its extracted netlist, kind analog). The last line that `signoff` prints is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss is on the pending list, `signoff/pending`, which CI prints.

Longer runs are make targets outside CI: `make records` writes the model's records over the band at every corner, `make plots` draws the datasheet's plots from a run, `make paths` and `make table` rebuild the state table, `make crossings` runs the block benches at the crossings of the supply, temperature and process ranges, `make seeds` learns the operating-point seeds again after a cell's nets change, and `tools/mismatch_split.py` splits the mismatch among device classes.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, the lumped transformers and the top level `phaser` |
| `layout/` | the KLayout script that draws vm_core from the kit's PCells, and its plot |
| `rtl/` | the SystemVerilog decoder and its generated ROM |
| `flow/` | the decoder's configuration and constraints for the stock OpenROAD flow |
| `benches/` | ngspice decks of the benches (phase, sweep, gain, mismatch, enable, state change), the shared fixture and solver options, the operating-point seeds (`seeds/`), and the generated state table and save list |
| `benches/blocks/` | one bench per block, with its real neighbours around it |
| `benches/decoder/`, `benches/flow/` | the decoder's Icarus testbench and the command benches that run it and the flow |
| `benches/state_step/` | the decoder's wrapper for d_cosim, its build script and the bridges of the state-step bench |
| `benches/model/` | the model bench's deck and the command that fits the model and compares it with the whole circuit |
| `phaser/` | Python: the figures' definitions, the readers of ngspice output, the state-table selection, the benches' post-processing and the model |
| `tools/` | generators of the state table, the decoder ROM, the path responses, the save list and the crossings configuration; the results table, plots, the model's records and the mismatch split |
| `tables/` | generated path responses and state tables |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests of the Python code, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review, the vm_core floorplan, the crossings, the mismatch split, the model's records and one note per design failure met |

## State table

The phase states come from the whole circuit at tt with the extracted vm_core. `make paths` simulates every IDAC code with each quad polarity and writes `tables/path_responses.csv`. `make table` picks, for each of the 64 phases, the code and the four quad polarities that fit k × 5.625° best over 25 to 31 GHz at a common magnitude, and writes `tables/phase_states.csv`, `tables/gain_states.csv` and the ngspice form `benches/state_table.inc`. The table is fixed at design time and is the same at every corner and mismatch sample. Gain state g dumps segments 0 to g−1 of the gain stage.

## Python packages

numpy, scipy, scikit-rf, matplotlib, pillow and pytest, from `requirements.txt`, in a venv under `build/`.
