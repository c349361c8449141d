Wake-up at slow and hot
=======================

**Failed.** With two fifths of iref from the PTAT cell, the output at ss_hot was
still 0.9 dB low 20 ns after en rose in two of the enable bench's three wake-up
states, so settle_time read the whole 20.7 ns window against its 20 ns (``signoff
sim`` of the enable bench at ss_hot, extracted core). The review of the previous
bias had measured 19.2 ns there.

**Cause.** vb comes up through its 40 uA follower, which charges the polyphase
filter's two 1 pF input couplings through the 2.1 kohm base resistors. A scratch run
with ammeters in the follower and the filter's bias feed shows the follower giving
580 uA 5 ns after en, but only 250 uA 9 ns after en with vb still 0.37 V low, because
its current falls with the square of its overdrive. vb then creeps up with a time
constant of about 10 ns. The tails follow vb one VBE down, and at ss_hot the tail DAC's
steering switches have only about 0.1 V above their sinks at the final tail voltage
(0.36 V), so they stay in triode until vb is within tens of mV of its final value.
The PTAT share raised the tail current there by 14%, which raised the voltage that
the switches and sinks need.

**Attempts.**

- A follower four times wider, with its own sink at the same density, switched onto
  vb during the bias cell's start window. vb settled no sooner in the bias block bench
  (25.9 ns against 26.2 ns at ss_hot), because at ss_hot the window closes about 4 ns
  after en, before stack_mid is up, and vg's start-up at ss_hot slowed from 14.6 to
  21.1 ns through the heavier start-window line. Not kept.
- The stack's bottom resistor from 11.55 to 12.6 kohm, so vb and every rail above it
  sit 40 mV higher and the tail DAC has 40 mV more. The enable bench at ss_hot then
  gives 18.5 ns (worst of the three states). Kept.

The higher stack leaves the HBTs' collector-emitter voltages where they were, since
vqh and vg's replica stand on the same stack, but it takes 40 mV from the gain stage's
drain-source voltage and from the vg pass device's headroom. The bias block bench
gives vg_loop_startup 15.2 ns and vg_loop_stability 6.2 ns at ss_cold (14.8 and 6.2 ns
before). vb still settles slowly (the open item vb_settling).
