Phaser half-turn bench: HBT collector-emitter voltage through the phase changes that switch every polarity line
* No tone: rfin_p and rfin_n each see 50 ohm to ground and rfout 50 ohm. The signoff row
* holds the largest HBT VCE of the four runs at each corner and at every pairing of the
* supply and temperature extremes.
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
.include seeds/solver.inc
.include seeds/phaser.inc
.option method=gear reltol=1e-4

.control
set num_threads=1
let high = @vvddd[dc]

* HALF TURNS AT GAIN STATE 0
* 16 to 48 and back flip mi, mq, ai and aq with the IDAC code unchanged (the Q pair
* carries the tail); 32 to 0 and back flip them too, with the tail on the I pair. Each
* run starts from the enabled operating point of its first state, and every changed line
* switches on one 100 ps edge at 0.5 ns, as on a load edge of the decoder.
compose turn_from values 16 48 32 0
compose turn_to values 48 16 0 32
let run = 0
while run < 4
  let first = turn_from[run]
  let second = turn_to[run]
  * reset reloads the deck, so en and the levels are set again after it; each line's dc
  * value is its first state's level, which the operating point takes
  reset
  option klu
  alter vhold dc = high
  foreach bit 0 1 2 3 4 5 6
    let row = table_d$bit
    let start = row[first] * high
    let changed = row[second] * high
    alter vd$bit dc = start
    alter vd$bit pwl = [ 0 $&start 0.5n $&start 0.6n $&changed ]
  end
  foreach line mi mq ai aq
    let row = table_$line
    let start = row[first] * high
    let changed = row[second] * high
    alter v$line dc = start
    alter v$line pwl = [ 0 $&start 0.5n $&start 0.6n $&changed ]
  end
  * Runs of 8 ns gave no figure over 0.3 mV above that of the first 2.5 ns after the
  * edge, and 10 ps steps the same figure as 2 ps within 1 mV (scratch runs at 3.465 V with
  * ff devices at -40 and 85 C and ss devices at -40 C)
  tran 10p 3n 0 10p
  write half_turn_$&run
  destroy
  let run = run + 1
end
.endc
.end
