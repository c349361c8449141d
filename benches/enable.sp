Phaser enable bench: power-down, en rising at 5 ns, enabled, en falling at 35 ns, power-down, 28 GHz tone
.param tone=0.02 en_delay=5n
.include ../spice/xfmr.sp
.include ../spice/phaser.sp
.include fixture.inc
.include state_table.inc
.include enable_saves.inc
.option method=gear reltol=1e-4

.control
set num_threads=1
let high = @vvddd[dc]

* The final value comes first, from the enabled operating point with the same
* tone. The pulse on en starts after this run ends, so en stays high. ngspice
* cannot take a second transient operating point after a transient, so the
* circuit is reset between the runs and the state set again.
let run = 0
while run < 2
  if run > 0
    reset
  end

  * STATE 0 AT MAXIMUM GAIN
  foreach bit 0 1 2 3 4 5 6
    alter vg$bit dc = table_g$bit[0] * high
    alter vd$bit dc = table_d$bit[0] * high
  end
  foreach line mi mq ai aq
    alter v$line dc = table_$line[0] * high
  end

  if run = 0
    alter vhold dc = high
    tran 2p 3n 0 2p
    write enable_reference.raw v(rfout)
  else
    tran 2p 50n 0 2p
    write enable.raw
  end
  let run = run + 1
end
.endc
.end
