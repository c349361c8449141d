Phaser state-change bench: every control line toggles through its level shifter and back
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
.include enable_saves.inc
.include solver.inc
.option method=gear reltol=1e-4
* KLU gives the same figures as the default solver here for about a tenth less CPU
.option klu

.control
set num_threads=1
let high = @vvddd[dc]
alter vhold dc = high

* STATE 0 AT MAXIMUM GAIN TO STATE 48 AT MINIMUM GAIN AND BACK
* State 48 differs from state 0 in every IDAC bit and every polarity line, and the
* lowest gain flips every gain line, so all 18 lines switch on the same edge.
* Each table row is copied first because ngspice drops an index written straight
* after a substituted name (table_d$bit[n] reads as the whole row).
let first = 0
let second = 48
let low_gain = 7
foreach bit 0 1 2 3 4 5 6
  let row = table_d$bit
  let start = row[first] * high
  let changed = row[second] * high
  alter vd$bit pwl = [ 0 $&start 1n $&start 1.1n $&changed 4n $&changed 4.1n $&start ]
  let row = table_g$bit
  let start = row[0] * high
  let changed = row[low_gain] * high
  alter vg$bit pwl = [ 0 $&start 1n $&start 1.1n $&changed 4n $&changed 4.1n $&start ]
end
foreach line mi mq ai aq
  let row = table_$line
  let start = row[first] * high
  let changed = row[second] * high
  alter v$line pwl = [ 0 $&start 1n $&start 1.1n $&changed 4n $&changed 4.1n $&start ]
end

tran 2p 7n 0 2p
write state_change
.endc
.end
