Phaser enable bench: HBT VCE over the states, then wake-up and power-down in three states with a 28 GHz tone
.param tone=0.02 en_delay=1.1n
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
.include seeds/phaser.inc
.option method=gear reltol=1e-4

.control
set num_threads=1
let high = @vvddd[dc]

* ENABLED OPERATING POINTS
* Every phase state at maximum gain, then every gain state at phase state 0, from the
* seeds with gmin stepped down by 1e4 a step. The seeds are switched off after the
* loop, so the transients below, which reset the circuit first, start without them
* and with the solver's own gmin steps.
option gminfactor=1e4
alter vhold dc = high
let run = 0
while run < 72
  let phase = run
  let gain = 0
  if run > 63
    let phase = 0
    let gain = run - 64
  end
  foreach bit 0 1 2 3 4 5 6
    let row = table_g$bit
    alter vg$bit dc = row[gain] * high
    let row = table_d$bit
    alter vd$bit dc = row[phase] * high
  end
  foreach line mi mq ai aq
    let row = table_$line
    alter v$line dc = row[phase] * high
  end
  op
  write op_$&run
  destroy
  let run = run + 1
end
alterparam seed_k=0

* WAKE-UP STATES
* Phase state 0 (code 126, Q pair nearly off), phase state 16 (90 deg, the lowest
* code, Q pair at full current) and phase state 8 (45 deg, a balanced code) at the
* lowest gain, where most of the gain stage is dumped.
compose wake_phase values 0 16 8
compose wake_gain values 0 0 7

* en rises at 1.1 ns and falls 20.6 ns later, so a wake-up that has not settled
* by 20 ns is seen unsettled in the last window. ngspice takes no second transient
* operating point after a transient, so the circuit is reset between runs. Each
* wake-up has its own reference run from the enabled operating point with the same
* tone and en held high. The reference runs use KLU, set after each reset so that the
* operating points above keep the default solver; it gives the same figures for about
* a tenth less CPU. The wake-ups keep the default solver, because with KLU the
* power-down operating point of phase state 16 failed at ss_cold (CI run of commit 3556eb9).
let wake = 0
while wake < 3
  let phase = wake_phase[wake]
  let gain = wake_gain[wake]
  let pass = 0
  while pass < 2
    reset
    foreach bit 0 1 2 3 4 5 6
      let row = table_g$bit
      alter vg$bit dc = row[gain] * high
      let row = table_d$bit
      alter vd$bit dc = row[phase] * high
    end
    foreach line mi mq ai aq
      let row = table_$line
      alter v$line dc = row[phase] * high
    end
    if pass = 0
      option klu
      alter vhold dc = high
      alter @ven[pulse] = [ 0 0 1.1n 100p 100p 20.6n 1 ]
      tran 2p 1.9n 0 2p
      write reference_$&wake
    else
      alter vhold dc = 0
      alter @ven[pulse] = [ 0 $&high 1.1n 100p 100p 20.6n 1 ]
      tran 2p 22.3n 0 2p
      write wake_$&wake
    end
    destroy
    let pass = pass + 1
  end
  let wake = wake + 1
end

* WAKE AND SLEEP CYCLE
* Phase state 0 without the tone, so the run can take long steps: power-down, the
* same en pulse, then 58 ns of power-down entry. The leakage is read over its last
* 10 ns, after every node has settled.
reset
option klu
foreach bit 0 1 2 3 4 5 6
  let row = table_g$bit
  alter vg$bit dc = row[0] * high
  let row = table_d$bit
  alter vd$bit dc = row[0] * high
end
foreach line mi mq ai aq
  let row = table_$line
  alter v$line dc = row[0] * high
end
alter @vsp[sin] = [ 0 0 28e9 ]
alter @vsn[sin] = [ 0 0 28e9 ]
alter @ven[pulse] = [ 0 $&high 1.1n 100p 100p 20.6n 1 ]
tran 50p 80n
write cycle
.endc
.end
