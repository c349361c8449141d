Phaser mismatch bench: 64 phase states at maximum gain, 28 GHz, one mismatch sample a run
.param tone=0 en_delay=1
.include ../spice/xfmr.sp
.include ../spice/phaser.sp
.include ../spice/ppf.sp
.include ../spice/vm_core.sp
.include ../spice/idac.sp
.include ../spice/pol_drive.sp
.include ../spice/gain_stage.sp
.include ../spice/bias.sp
.include ../spice/level_shifter.sp
.include fixture.inc
.include control_lines.inc
.include state_table.inc

.include seeds/solver.inc
.include seeds/phaser.inc

.control
set num_threads=1
set wr_singlescale
set appendwrite
let high = @vvddd[dc]
let state = 0
alter vhold dc = high

* MAXIMUM GAIN
alter vg6 dc = table_g6[0] * high
alter vg5 dc = table_g5[0] * high
alter vg4 dc = table_g4[0] * high
alter vg3 dc = table_g3[0] * high
alter vg2 dc = table_g2[0] * high
alter vg1 dc = table_g1[0] * high
alter vg0 dc = table_g0[0] * high

* PHASE STATES
while state < 64
  alter vd6 dc = table_d6[state] * high
  alter vd5 dc = table_d5[state] * high
  alter vd4 dc = table_d4[state] * high
  alter vd3 dc = table_d3[state] * high
  alter vd2 dc = table_d2[state] * high
  alter vd1 dc = table_d1[state] * high
  alter vd0 dc = table_d0[state] * high
  alter vmi dc = table_mi[state] * high
  alter vmq dc = table_mq[state] * high
  alter vai dc = table_ai[state] * high
  alter vaq dc = table_aq[state] * high
  ac lin 1 28e9 28e9
  wrdata mismatch.dat real(v(rfout)) imag(v(rfout))
  destroy
  let state = state + 1
end
.endc
.end
