Phaser wake bench: HBT collector-emitter voltage through supply start-up, power-down entry, an en glitch and wake-up
* No tone: rfin_p and rfin_n each see 50 ohm to ground and rfout 50 ohm, so the run can
* take long steps between the edges. The signoff row holds the largest HBT VCE of the
* whole run at each corner and at every pairing of the supply and temperature extremes.
.include ../spice/xfmr.sp
.include ../spice/phaser.sp
.include ../spice/ppf.sp
.include ../spice/vm_core.sp
.include ../spice/idac.sp
.include ../spice/pol_drive.sp
.include ../spice/gain_stage.sp
.include ../spice/bias.sp
.include ../spice/level_shifter.sp
.include control_lines.inc
.include state_table.inc
.include enable_saves.inc
.option method=gear reltol=1e-4

* SUPPLIES
* vdd comes up from 0 in 10 ns with en already high, far faster than a regulator starts,
* so the bias starts with the supply; the logic supply is up from the start.
Vvdd vdd 0 pwl(0 0 1n 0 11n {vdd})
Vvddd vddd 0 {vddd}

* RF PORTS, NO TONE
Rsp rfin_p 0 50
Rsn rfin_n 0 50
Rload rfout 0 50

* ENABLE, 1.2 V LOGIC THROUGH 1 KOHM WITH 100 PS EDGES
* high through the start-up; falls at 40 ns (power-down entry); a 3 ns glitch at 60 ns;
* rises at 83 ns (wake-up from a settled power-down) and falls at 108 ns
Ven en_drive 0 pwl(0 {vddd} 40n {vddd} 40.1n 0 60n 0 60.1n {vddd} 63n {vddd} 63.1n 0
+ 83n 0 83.1n {vddd} 108n {vddd} 108.1n 0)
Ren en_drive en 1k

Xdut rfin_p rfin_n rfout en idac6 idac5 idac4 idac3 idac2 idac1 idac0 mi mq ai aq
+ gsw6 gsw5 gsw4 gsw3 gsw2 gsw1 gsw0 vdd vddd 0 phaser

.control
set num_threads=1
let high = @vvddd[dc]

* Phase state 16 (code 0, the whole tail on the Q pair) and phase state 0 (code 126, the
* I pair), both at gain state 0. The run starts from vdd = 0, where every node is at
* ground, so the operating point needs no seeds.
compose wake_phase values 16 0
let run = 0
while run < 2
  let phase = wake_phase[run]
  reset
  option klu
  foreach bit 0 1 2 3 4 5 6
    alter vg$bit dc = 0
    let row = table_d$bit
    alter vd$bit dc = row[phase] * high
  end
  foreach line mi mq ai aq
    let row = table_$line
    alter v$line dc = row[phase] * high
  end
  * 50 ps steps at most: with 10 ps the largest VCE of the committed circuit before the
  * rails stood on vb was 1.528 V with ff devices at -40 C and 3.465 V, with 50 ps 1.531 V
  * in under half the CPU time (signoff sim, extracted core)
  tran 10p 118n 0 50p
  write wake_$&run
  destroy
  let run = run + 1
end
.endc
.end
