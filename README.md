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
<!-- results end -->

## Set-up and use

Two commands do everything on a fresh machine of this project's kind, from the project's root:

```
make sweep        # installs what is needed, sweeps all 64 x 8 states at tt and prints the table
bash .ci/run      # installs what is needed, runs the unit tests and the whole sign-off
```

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
