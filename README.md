# Phaser: 25 to 31 GHz variable-gain phase shifter on IHP SG13G2

The phaser is the phase and gain control of one element of a duty-cycled phased-array receiver. It has 64 phase states in 5.625° steps and 8 gain states in 1 dB steps, runs from a 3.3 V analog supply and a 1.2 V logic supply, and is woken for every TDD slot. Its main figure is the rms phase error over all 64 states without calibration.

It uses dual-ellipse vector summation. An RC polyphase filter splits the differential input into I and Q, and each path drives an npn13G2 Gilbert cell. An HBT transconductor has gm proportional to its current, so a plain vector modulator draws a rhombus. Each path therefore carries a main quad (7 units) and an auxiliary quad (1 unit) on the same collector nodes. The auxiliary quad runs in phase (weight 1) or inverted (weight 6/8), and the states are picked from the two resulting ellipses. A 7-bit IDAC splits one tail current between I and Q, and a complementary DAC on the same code keeps every quad's current constant, so the quads' common-base pole does not move with the code. A common-gate sg13_hv gain stage is stacked on the modulator for current reuse and steers signal current between the output and a dump to vdd.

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

## Results

Every figure below is from the schematic (no block is drawn yet), at the three corners of the specification: tt (3.3 V, 27 °C), ss_cold (3.135 V, −40 °C) and ff_hot (3.465 V, 85 °C). The mismatch row is the worst of 30 fixed-seed samples at tt. A row that is not met is listed in `signoff/pending` with its reason.

<!-- results start -->
| Row | Limit | tt | ss_cold | ff_hot | Unit | Netlist |
|---|---|---|---|---|---|---|
| rms_phase_error | <= 3 | 0.6715 | 1.121 | 1.64 | deg | schematic |
| rms_gain_error | <= 0.6 | 0.417 | 0.4016 | 0.4404 | dB | schematic |
| gain_step_error | <= 0.5 | 0.4609 | 0.328 | 0.4073 | dB | schematic |
| mismatch_rms_phase_error | <= 4 | 3.618 |  |  | deg | schematic |
| settle_time | <= 20 | 15.12 | 15.91 | 10.71 | ns | schematic |
| powerdown_current | <= 2 | 4.971e-05 | 7.158e-07 | 0.004214 | uA | schematic |
| hbt_vce | <= 1.5 | 1.378 | 1.234 | 1.464 | V | schematic |
| supply_power | <= 10 | 7.756 |  |  | mW | schematic |
| function_sweep | <= 3 | 0.647 |  |  | deg | schematic |
| function_monotonic | >= 64 | 64 | 64 | 64 | steps | schematic |
| rms_phase_error_typical | <= 1.5 (stretch) | 0.6715 |  |  | deg | schematic |
| peak_gain | >= -12 (stretch) | -10.38 | -11.44 | -8.53 | dB | schematic |
| collector_current_constant | <= 1 | 0.4162 | 0.3955 | 0.4843 | % | schematic |
| hbt_headroom | >= 0.4 | 0.563 | 0.5174 | 0.6079 | V | schematic |
| idac_sink_saturation | >= 0.02 | 0.07187 | 0.07468 | 0.06507 | V | schematic |
| collector_pole | >= 35 | 41.87 | 48.62 | 39.34 | GHz | schematic |
| level_shifter_delay | <= 1000 | 592.5 | 810.4 | 515.9 | ps | schematic |
| pol_drive_settle | <= 1000 | 393.1 | 365.8 | 420.3 | ps | schematic |
| vg_loop_startup | <= 20 | 7.722 | 12.13 | 5.715 | ns | schematic |
| vg_loop_stability | <= 5 | 2.485 | 2.695 | 3.225 | ns | schematic |
| gain_stage_step_error | <= 0.5 | 0.0957 | 0.1388 | 0.0573 | dB | schematic |

Figures from the CI run (.ci/run in a clean clone) of commit 28e1223, on the schematic, 2319 s of wall time on 8 cores.
<!-- results end -->

The six rows of the model, the decoder and its flow have no bench yet and stand in `signoff/pending`. The enable bench also prints figures that no row holds, from the same run:

| Figure (enable bench) | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| lowest HBT collector-emitter voltage, enabled | 0.595 | 0.562 | 0.630 | V |
| largest reverse emitter-base voltage of any HBT | 0.315 | 0.297 | 0.315 | V |
| largest voltage across an sg13_hv device | 3.86 | 3.70 | 3.99 | V |

The last line exceeds the 3.465 V top of the supply for a few hundred picoseconds at the en edges, in the en level shifter and the IDAC complement switches. It is an open item in `signoff/pending`.

![Phase error and gain of the 64 states at tt](doc/plots/phase_states_tt.png)

![Gain and phase against their final values through wake-up and power-down at tt](doc/plots/wake_up_tt.png)

## Set-up and use

Two commands do everything on a fresh machine of this project's kind, from the project's root:

```
make sweep        # installs what is needed, sweeps all 64 x 8 states at tt and prints the table
bash .ci/run      # installs what is needed, runs the unit tests and the whole sign-off
```

CI (`.ci/run`) took 2319 s on 8 cores in the run above, above the 30-minute aim: the gain bench's 512 states at each corner and the sweep take 20 to 25 minutes each. The plots above were drawn from that run's folders by `tools/plots.py`.

The sign-off command `signoff` is a required tool and comes with the machine, as do ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. `make check` runs `pytest` and then `signoff run signoff/phaser.toml` whole. The last line that `signoff` prints is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss is on the pending list, `signoff/pending`, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, the lumped transformer `xfmr` and the top level `phaser` |
| `benches/` | ngspice decks of the benches (phase, sweep, gain, mismatch, enable, collector), the shared fixture, and the generated state table and save list |
| `benches/blocks/` | one short bench per block, with stand-ins around it |
| `phaser/` | Python: the figures' definitions, the readers of ngspice output, the state-table selection and the benches' post-processing |
| `tools/` | generators of the state table, the path responses and the save list, and the results table |
| `tables/` | generated path responses and state tables |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the Python code, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | the design review table and one note per design failure met |

## State table

The phase states come from the whole circuit at tt. `make paths` simulates every IDAC code with each quad polarity and writes `tables/path_responses.csv`. `make table` picks, for each of the 64 phases, the code and the four quad polarities that fit k × 5.625° best over 25 to 31 GHz at a common magnitude, and writes `tables/phase_states.csv`, `tables/gain_states.csv` and the ngspice form `benches/state_table.inc`. The table is fixed at design time and is the same at every corner and mismatch sample. Gain state g dumps segments 0 to g−1 of the gain stage.

## Python packages

numpy, scipy, scikit-rf, matplotlib and pytest, from `requirements.txt`, in a venv under `build/`.
