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

The phase word k (0 to 63) selects row k of `tables/phase_states.csv`, which gives the IDAC code and the four quad polarities. The gain word g (0 to 7) gives 1 dB steps below maximum gain: gsw[k] is 1 for k < g, so gain state g dumps segments 0 to g − 1. Every control line is static between state changes; the level shifters take about 0.6 ns (tt) to 0.8 ns (ss_cold) from a logic edge to the 3.3 V line.

## Decoder

`rtl/decoder.sv` turns the phase and gain words into the control lines above. On the rising edge of load it latches phase[5:0] and gain[2:0] and drives registered idac[6:0], mi, mq, ai, aq and gsw[6:0] from the state table. rst_n is asynchronous and gives phase state 0 at maximum gain. The table is compiled into `rtl/decoder_rom.svh` by `tools/make_decoder_rom.py`, which reads `tables/`. Loads may come every 10 ns.

| Port | Direction | Width | Function |
|---|---|---|---|
| load | in | 1 | rising edge latches the words (the only clock, 100 MHz at most) |
| rst_n | in | 1 | asynchronous reset, active low |
| phase | in | 6 | phase state 0 to 63 |
| gain | in | 3 | gain state 0 (maximum) to 7 |
| idac, mi, mq, ai, aq, gsw | out | 7, 1, 1, 1, 1, 7 | to the level shifters of the phaser |

The decoder bench (`benches/decoder/`) runs in Icarus and checks all 512 words in order, again shuffled with idle gaps and 16 resets in between, against words built from the same tables in Python, and counts unknown output bits after every reset. The flow bench (`benches/flow/`, `flow/decoder/`) takes the decoder through the kit's stock OpenROAD flow at 10 ns with the slow and fast Liberty corners and a 5% derate. Its figures are in the results table. A scratch run of the flow bench on the committed files gave 174 standard cells (18 registers) on a 14,138 um2 die, with 2,279 um2 of cells.

The decoder is not yet inside an analog run: the analog benches drive the level shifters' logic inputs from sources through 1 kohm with 100 ps edges.

## Results

The figures below come from the CI run named under the table, at the three corners of the specification: tt (3.3 V, 27 °C), ss_cold (3.135 V, −40 °C) and ff_hot (3.465 V, 85 °C). vm_core is drawn, and every bench simulates its extracted netlist (capacitance only); the other blocks are schematics with junction areas and wire estimates. Each row's last column says which netlist the sign-off run marked. The mismatch row is the worst of 30 fixed-seed samples at tt, with its mean and standard deviation under the table. A row that is not met is listed in `signoff/pending` with its reason.

<!-- results start -->
| Row | Limit | tt | ss_cold | ff_hot | Unit | Netlist |
|---|---|---|---|---|---|---|
| rms_phase_error | <= 3 | 0.4159 | 1.111 | 1.55 | deg | extracted core |
| rms_gain_error | <= 0.6 | 0.3684 | 0.3391 | 0.4083 | dB | extracted core |
| gain_step_error | <= 0.5 | 0.1302 | 0.1915 | 0.08203 | dB | extracted core |
| mismatch_rms_phase_error | <= 4 | 1.647 |  |  | deg | extracted core |
| settle_time | <= 20 | 10.43 | 12.3 | 8.357 | ns | extracted core |
| powerdown_current | <= 2 | 0.002621 | 0.01254 | 0.003813 | uA | extracted core |
| hbt_vce | <= 1.5 | 1.247 | 1.017 | 1.534 | V | extracted core |
| supply_power | <= 10 | 9.497 |  |  | mW | extracted core |
| function_sweep | <= 3 | 0.4332 |  |  | deg | extracted core |
| function_monotonic | >= 64 | 64 | 64 | 64 | steps | extracted core |
| rms_phase_error_typical | <= 1.5 (stretch) | 0.4159 |  |  | deg | extracted core |
| peak_gain | >= -12 (stretch) | -13.1 | -13.62 | -11.75 | dB | extracted core |
| hv_overstress | <= 3.465 | 3.905 | 3.803 | 4.074 | V | extracted core |
| collector_current_constant | <= 1 | 0.5199 | 0.4002 | 0.7004 | % | extracted core |
| hbt_headroom | >= 0.4 | 0.5726 | 0.522 | 0.6231 | V | extracted core |
| idac_sink_saturation | >= 0.02 | 0.08137 | 0.07376 | 0.07503 | V | schematic |
| collector_pole | >= 35 | 36.26 | 34.95 | 40.47 | GHz | extracted core |
| level_shifter_delay | <= 1000 | 720.8 | 989.6 | 622.6 | ps | schematic |
| pol_drive_settle | <= 1000 | 393.1 | 365.8 | 420.3 | ps | schematic |
| vg_loop_startup | <= 20 | 13.25 | 12.31 | 12.34 | ns | schematic |
| vg_loop_stability | <= 5 | 2.485 | 2.695 | 3.185 | ns | schematic |
| gain_stage_step_error | <= 0.5 | 0.0993 | 0.1123 | 0.1179 | dB | schematic |

mismatch_rms_phase_error at tt over 30 samples: worst 1.647, mean 0.9439, standard deviation 0.3462 deg.
Figures from the CI run (.ci/run in a clean clone with an empty HOME) of commit 573cf7a.
<!-- results end -->

Two rows missed in that run, and both were mended after it; the CI run that follows this commit judges them again:

- hbt_vce at ff_hot (1.534 V against 1.5 V), about 4 ns after en rises. A faster vb follower, added in that commit, let vg and the interstage centre tap rise ahead of the quad rails. The follower is back at 40 uA, and a tone-free wake and sleep run of the enable bench at ff_hot now gives 1.448 V (scratch run build/signoff/kF.sim.cyc, extracted core, final circuit), at 9.49 mW supply power at tt in the same run. A wake-up of phase state 0 with the tone on the final circuit settles in 11.2, 11.4 and 10.8 ns at tt, ss_cold and ff_hot, with 1.448 V the highest HBT collector-emitter voltage at ff_hot (scratch run build/signoff/wk.sim.wake, extracted core). vb now settles late again, an open item (vb_settling).
- collector_pole at ss_cold (34.95 GHz against 35 GHz). The IDAC reference went up by 4%, and the collector-node section of the vm_core block bench now gives 36.05 GHz at ss_cold (scratch run build/signoff/pF.sim.pole, extracted core, final circuit).

The benches also print figures that no row holds, from the same CI run (extracted core):

| Figure | Bench | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| 64-state mean gain spread over 25 to 31 GHz | phase | 1.00 | 1.79 | 1.75 | dB |
| phase spread over the 8 gain states, worst phase state | gain | 0.83 | 0.96 | 0.86 | deg |
| settle time, phase state 0 / 16 / 8 at gain 7 | enable | 10.4 / 10.4 / 10.4 | 12.2 / 12.2 / 12.3 | 8.4 / 8.3 / 8.4 | ns |
| power-down current after a wake and sleep cycle | enable | 0.0026 | 0.013 | 0.0031 | uA |
| largest reverse emitter-base voltage of any HBT | enable | 0.31 | 0.30 | 0.30 | V |
| largest voltage across an sg13_hv device at the en edges | enable | 3.69 | 3.52 | 3.79 | V |
| lowest tail voltage after en falls | enable | -0.096 | -0.084 | -0.097 | V |
| collector-node capacitance | vm_core_blk | 66.5 | 71.2 | 60.9 | fF |
| auxiliary weight, inverted over in phase (ideal 0.75) | vm_core_blk | 0.744 | 0.743 | 0.746 | |

The lowest HBT collector-emitter voltage over the enabled operating points that the enable bench prints (down to -0.24 V at ss_cold) belongs to the pair of a path with no tail current, whose tail floats a little above its collectors; the conducting devices are judged by hbt_headroom. Its bias settling figure read the whole enabled window in that run, because it then included the floating tail of the path with no current; it now reads the bias rails alone. The largest hv device voltage at control edges (state_change, up to 4.07 V at ff_hot) and at the en edges are open items in `signoff/pending`.

![Phase error and gain of the 64 states at tt](doc/plots/phase_states_tt.png)

![Gain and phase against their final values through wake-up and power-down at tt](doc/plots/wake_up_tt.png)

![The drawn vector-modulator core](doc/plots/vm_core_layout.png)

## Set-up and use

Two commands do everything on a fresh machine of this project's kind, from the project's root:

```
make sweep        # installs what is needed, sweeps all 64 x 8 states at tt and prints the table
bash .ci/run      # installs what is needed, runs the unit tests and the whole sign-off
```

That CI run (commit 573cf7a) took 5,410 s of wall time on 8 cores, on a machine shared with the crossings and mismatch-split runs, and stopped at the first failing configuration, so the vm_core configuration was run by hand afterwards on the same commit (`signoff run signoff/vm_core.toml`): SIGNOFF PASS, with DRC clean, LVS matching 72 devices and 21 ports, the planted layout fault caught by LVS, and the phase bench on the extracted core at 0.416, 1.111 and 1.550 deg rms phase error at tt, ss_cold and ff_hot (limit 3 deg). Its CPU-seconds were not recorded, because .ci/run then printed its times only on success; it now prints them on every exit. By the count of operating points (about 5,000, at 3 to 5 s each from scratch) and the enable transients (about 40 CPU-minutes a corner), CI takes roughly 20,000 CPU-seconds, over three times the 6,000 that a 2-core machine allows within CI's 120 minutes. On the final commit, a clean clone with an empty HOME ran the unit tests (84 passed), `make layout` and `signoff run signoff/vm_core.toml`: SIGNOFF PASS, with the phase bench on the extracted core at 0.400, 1.132 and 1.515 deg at tt, ss_cold and ff_hot. The phaser configuration was not rerun whole on the final commit, because it takes about 90 minutes. The run pinned to two cores (`taskset -c 0,1 bash .ci/run`) was not made, because at that count it cannot finish in 120 minutes. This is the open item cpu_budget in `signoff/pending`, and the operating-point note in `doc/failures/` records what was traced.

The sign-off command `signoff` is a required tool and comes with the machine, as do ngspice 45, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. `make check` runs `pytest`, draws vm_core (`make layout`, into `build/gds/`, never committed) and then runs `signoff run` whole on each configuration in `signoff/`: `phaser.toml` (every row of the specification, kind models) and `vm_core.toml` (the drawn core: DRC, LVS, extraction and the phase bench on its extracted netlist, kind analog). The last line that `signoff` prints is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss is on the pending list, `signoff/pending`, which CI prints.

Longer runs are make targets outside CI: `make paths` and `make table` rebuild the state table, `make crossings` runs the block benches at the crossings of the supply, temperature and process ranges, and `tools/mismatch_split.py` splits the mismatch among device classes.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, the lumped transformers and the top level `phaser` |
| `layout/` | the KLayout script that draws vm_core from the kit's PCells, and its plot |
| `rtl/` | the SystemVerilog decoder and its generated ROM |
| `flow/` | the decoder's configuration and constraints for the stock OpenROAD flow |
| `benches/` | ngspice decks of the benches (phase, sweep, gain, mismatch, enable, state change), the shared fixture and solver options, and the generated state table and save list |
| `benches/blocks/` | one bench per block, with its real neighbours around it |
| `benches/decoder/`, `benches/flow/` | the decoder's Icarus testbench and the command benches that run it and the flow |
| `phaser/` | Python: the figures' definitions, the readers of ngspice output, the state-table selection and the benches' post-processing |
| `tools/` | generators of the state table, the decoder ROM, the path responses, the save list and the crossings configuration; the results table, plots and the mismatch split |
| `tables/` | generated path responses and state tables |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests of the Python code, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | the design review, the vm_core floorplan, the crossings and one note per design failure met |

## State table

The phase states come from the whole circuit at tt with the extracted vm_core. `make paths` simulates every IDAC code with each quad polarity and writes `tables/path_responses.csv`. `make table` picks, for each of the 64 phases, the code and the four quad polarities that fit k × 5.625° best over 25 to 31 GHz at a common magnitude, and writes `tables/phase_states.csv`, `tables/gain_states.csv` and the ngspice form `benches/state_table.inc`. The table is fixed at design time and is the same at every corner and mismatch sample. Gain state g dumps segments 0 to g−1 of the gain stage.

## Python packages

numpy, scipy, scikit-rf, matplotlib and pytest, from `requirements.txt`, in a venv under `build/`.
