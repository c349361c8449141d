Crossings
=========

The three sign-off corners pair slow devices with cold and the low supply, and fast
devices with hot and the high supply. The specification's ranges allow the other
pairings too, so each block bench was run once, outside CI, at four crossings:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices (MOS, HBT)
     - Passives (res, cap)
     - vdd
     - vddd
     - Temperature
   * - ss_cold_high
     - ss, wcs
     - wcs
     - 3.465 V
     - 1.32 V
     - -40 C
   * - ff_hot_low
     - ff, bcs
     - bcs
     - 3.135 V
     - 1.08 V
     - 85 C
   * - ss_passives_fast
     - ss, wcs
     - bcs
     - 3.3 V
     - 1.2 V
     - 27 C
   * - ff_passives_slow
     - ff, bcs
     - wcs
     - 3.3 V
     - 1.2 V
     - 27 C

``make crossings`` writes ``build/crossings.toml`` from the block benches and rows of
the sign-off configuration and runs it. The figures below are from that run on the
commit that adds this note (schematic blocks, extracted vm_core), on a machine shared
with a CI run.

Results
-------

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_cold_high
     - ff_hot_low
     - ss_passives_fast
     - ff_passives_slow
   * - idac_sink_saturation (>= 0.02 V)
     - 0.098
     - 0.062
     - 0.075
     - 0.088
   * - pol_drive_settle (<= 1000 ps)
     - 359
     - 425
     - 434
     - 358
   * - vg_loop_startup (<= 20 ns)
     - 10.8
     - 13.7
     - 13.5
     - 13.3
   * - vg_loop_stability (<= 5 ns)
     - 2.36
     - 3.10
     - 2.32
     - 2.79
   * - gain_stage_step_error (<= 0.5 dB)
     - 0.114
     - 0.099
     - 0.057
     - 0.147
   * - level_shifter_delay (<= 1000 ps)
     - LS_SCH
     - 813
     - 836
     - 629
   * - collector_pole (>= 35 GHz)
     - VM_SCH
     - VM_FHL
     - VM_SPF
     - VM_FPS

Every row that ran is met at every crossing.

VM_NOTE
