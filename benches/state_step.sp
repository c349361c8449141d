Phaser state-step bench: the decoder in Icarus loads three states into the phaser with a 28 GHz tone
.param tone=0.02 en_delay=1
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
.include state_step/decoder_lines.inc
.include enable_saves.inc
.include solver.inc
.option method=gear reltol=1e-4
* KLU gives the same figures as the default solver here for about a tenth less CPU
.option klu
.save v(load_in) v(rst_in) v(idac6) v(idac5) v(idac4) v(idac3) v(idac2) v(idac1) v(idac0)
.save v(mi) v(mq) v(ai) v(aq) v(gsw6) v(gsw5) v(gsw4) v(gsw3) v(gsw2) v(gsw1) v(gsw0)

* DECODER STIMULUS
* The operating point sees the decoder's outputs low, so the reset word reaches the
* phaser just after t = 0, together with the tone. The output takes 9.6 to 9.9 ns to
* settle from that start (signoff sim at tt, ss_cold and ff_hot, schematic cells with
* the extracted vm_core), so the first load waits until 12 ns. Each word is set up
* 1 ns ahead of its load strobe: phase state 32 (a half turn), then 33 (one state),
* both at maximum gain, then gain state 7.
.param release=5n first_load=12n second_load=20n third_load=24n
Vrst rst_in 0 pwl(0 0 {release} 0 {release + 100p} {vddd})
Vload load_in 0 pwl(0 0
+ {first_load} 0 {first_load + 100p} {vddd} {first_load + 1n} {vddd} {first_load + 1.1n} 0
+ {second_load} 0 {second_load + 100p} {vddd} {second_load + 1n} {vddd} {second_load + 1.1n} 0
+ {third_load} 0 {third_load + 100p} {vddd} {third_load + 1n} {vddd} {third_load + 1.1n} 0)
Vphase5 phase5_in 0 pwl(0 0 {first_load - 1n} 0 {first_load - 0.9n} {vddd})
Vphase4 phase4_in 0 dc 0
Vphase3 phase3_in 0 dc 0
Vphase2 phase2_in 0 dc 0
Vphase1 phase1_in 0 dc 0
Vphase0 phase0_in 0 pwl(0 0 {second_load - 1n} 0 {second_load - 0.9n} {vddd})
Vgain2 gain2_in 0 pwl(0 0 {third_load - 1n} 0 {third_load - 0.9n} {vddd})
Vgain1 gain1_in 0 pwl(0 0 {third_load - 1n} 0 {third_load - 0.9n} {vddd})
Vgain0 gain0_in 0 pwl(0 0 {third_load - 1n} 0 {third_load - 0.9n} {vddd})

.control
set num_threads=1
let high = @vvddd[dc]
alter vhold dc = high

* DECODER BUILD
* The run compiles the RTL itself, so a fault planted in it is simulated here too.
let decoder_built = 0
shell sh $ROOT/benches/state_step/build_decoder.sh $ROOT
load decoder_built.raw
if decoder_built = 0
  echo "Error: the decoder did not compile (see iverilog's messages above)"
  quit 1
end
setplot const

tran 2p 30n 0 2p
write state_step
.endc
.end
