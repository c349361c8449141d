vg collapses when the gain lines switch
======================================

**Failed.** In the state-change bench (all 18 control lines switch from state 0 at
maximum gain to state 48 at minimum gain at 1 ns and back at 4 ns) vg falls from 2.79 V
to 1.74 V within 1 ns of the first switch and is still 1.33 V at the end of the 7 ns
run; ct, the centre tap that the gain stage's sources and the quads' collectors share,
follows it from 1.95 V down to 0.45 V. The gain stage's dump gates are pulled to
-0.6 V at the same time, which is the 3.91 V peak of the hv_overstress row at tt
(a scratch configuration of the committed circuit at tt, blocks from their schematics
around the extracted vm_core; scratch runs are not kept).

**Cause.** The gain stage's gate drivers run from vg. When every segment switches, the
lines that go high draw 1.52 pC from vg (gain stage alone at tt with vg held by an ideal
source and the seven gain lines switched in 100 ps, a scratch bench). vg is a flipped
voltage follower whose mirror diode keeps the loop gain at two for phase margin, so its
pass device can add only about twice the 40 uA sink current while vg is low: the charge
comes back in tens of ns. The bias block bench judged vg_loop_stability with a 60 fC kick,
about one small segment's gate charge, so the row passed (2.5 to 3.2 ns in the CI run of commit
573cf7a) on a stand-in twenty-five times too small. The dump devices' gate-to-well capacitance (their wells sit
on ct) then drags the dump gates below vss as ct falls, faster than the gate drivers'
PMOS, now working from the sagging vg, can follow.

**The bench now.** The bias block bench runs a second transient with en held high and
the whole 1.5 pC taken from vg in 1 ns, 45 ns after wake-up, and judges vg against its
level just before the kick. At tt vg dips 2.5 V into the bench's 0.6 pF stand-in load
and is not back within 0.5% by the end of the 20 ns after the kick
(scratch run of the committed bench at tt, schematic): vg_kick_settle_ns is printed as
1000 with a line saying so, and the row vg_loop_stability stands in signoff/pending.

**Tried and not kept.** A 5 pF MIM from vg to vss (58 um square) took the state-change
peak at tt from 3.91 V to 3.50 V and held vg within 0.5 V (scratch
run at tt, the capacitor in a copy of the gain stage). But at
wake-up the follower charges vg at about 0.1 mA only (0.67 V on 5.6 pF in 28 ns), so in the bias block bench vg was
0.67 V at 33 ns instead of 2.79 V (scratch run
at tt, the capacitor in a copy of bias).

With the mirror diode switched out for good, so that the whole pass device follows
the loop, vg still dipped 2.3 V under the 1.5 pC kick, came back within 0.5% only after
18 ns with 350 mV of overshoot, and settled 60 mV higher (scratch run of the bias block
bench at tt, a copy of bias with the diode's switch held off).

A booster beside the follower (a 20 um sense PMOS against a 5 um sink, driving a 40 um
pass PMOS that stays off until vg sags, 46 uA more supply current) still let vg dip 2.0 V, came
back only after 11 ns with 470 mV of overshoot, and moved vg down by 70 mV (scratch run
of the bias block bench at tt, not kept). 1.5 pC leaving 0.6 pF in 1 ns makes a large
dip whatever the buffer, so the charge has to come from a reservoir.

**Next.** A reservoir capacitor on vg that stays charged through power-down, so that
wake-up does not pay for it: vg is then not clamped to vss in power-down, and the gain
stage is held off by its gate lines and a switch on the fixed segment's gate instead.
The quads' collectors must then be kept from rising with ct while the stack is off.
Other ways are gate lines that swing between vg and the source level ct instead of
vss, which needs about a third of the charge, or a separate driver rail for the gate
lines with its own reservoir.

**Seen through the decoder.** The state-step bench, with the decoder in d_cosim and a
28 GHz tone, loads gain state 7 after the two phase steps. For the whole 6 ns window
after that load edge the output sits about 20 dB below its level at gain state 0, 25 to
36 deg off, instead of 7 dB down (signoff sim of state_step at tt, ss_cold and ff_hot,
extracted core, schematic blocks). A gain change therefore does not work until vg is
back, and the state-change time of a gain step is left out of the datasheet. The
state_step_gain row, open in signoff/pending, holds it.

**What a reservoir kept through power-down must also do.** This was reasoned from the
figures above, not simulated. The reservoir must be isolated from vg in power-down
(vg is clamped to vss there), and its level must be close to vg's final value at every
corner when it is reconnected. The follower brings vg up at about 0.1 mA and can pull
it down only at its sink current, so a reservoir of 10 pF that is 0.2 V low adds about
20 ns to the wake-up, and one that is high takes longer still. A floating reservoir's
level in the first operating point is set only by junction leakage, so the first
wake-up from power-down would start from an undefined level. The reservoir therefore
needs a keeper that holds it at a replica of vg in power-down, within about 50 mV at
every corner and within the power-down current budget, and the fixed segment's gate
has to sit on the same rail as the switched gates so that a dip moves every gate of
the common-gate stage together rather than upsetting the segments' current shares.

**Fourth attempt, kept: a third of the charge, a small reservoir and a stronger
follower.** A gate line that turns off now stops near the common-gate devices' source
level instead of at vss, so a line that turns on takes its charge over about 0.8 V of
Vgs rather than 2.8 V. Each line falls through a PMOS catch whose gate is on vb (it stops
about one threshold above vb, near ct, since vqh = vb + 0.70 V sets ct) and is then held
at ct by a 2 um tie in its own well. The gain stage alone, vg from an ideal source, all
seven lines switched in 100 ps either way, draws 0.52 pC from vg instead of 1.47 pC
(scratch runs of the gain stage block bench at tt). Three things were learned on the way:

- Lines pulled down to ct alone (an NMOS with its source on ct) drew 0.41 pC, but on
  the state change back to maximum gain the dump gates were bootstrapped to 3.45 V and
  carried ct up to vg: the pull-down's drive falls as ct rises, so it regenerates, and
  an HBT saw 1.75 V (state-change bench at tt, scratch run). The catch is referred to
  vss and vb and cannot run away.
- The catch with no tie leaves an off line wherever its subthreshold current ends, and
  the off devices' capacitance moves with it: 2.7 deg of phase spread over the 8 gain
  states in the gain stage block bench at tt, against 0.71 deg with the tie.
- With the off devices at Vgs = 0 their output loading matches the on devices', and the
  14 balance capacitors are gone: 0.71 deg of spread with the tie and no balance
  capacitors, against 0.93 deg with the lines at vss and the capacitors. The gain stage
  block bench's step error is 0.138, 0.147 and 0.148 dB at tt, ss_cold and ff_hot, and
  the whole circuit's gain-step error 0.175, 0.224 and 0.109 dB (0.135, 0.197 and
  0.080 dB before), signoff sim of gain_stage_blk and gain.

In the bias cell, vg has a 1.0 pF MIM reservoir, and the follower's mirror diode sets a
loop gain of 2.5 with an 80 uA sink, so the pass device can add about 200 uA while vg is
low (the first cut: gain 2 and 40 uA, so 80 uA). The bias block bench's kick is now the
real 0.52 pC in 1 ns: vg dips about 300 mV and is back within 0.5% in 4.2, 6.2 and
4.2 ns at tt, ss_cold and ff_hot (signoff sim of bias_blk), so vg_loop_stability is met
at tt and ff_hot and missed at ss_cold, where the pass device has 0.36 V of headroom. vg
comes up from power-down within 1% in 12.2, 15.0 and 11.7 ns (the vg_loop_startup row,
at most 20). Gains of 2 to 16, sinks of 40 to 100 uA, reservoirs of 0.6 to 8.6 pF, a
wider pass device, a feed-forward capacitor from vg to the pass gate and a stiffer sense
gate were run at the three corners (scratch runs of the bias block bench with a 0.41 or
0.5 pC kick); none brought ss_cold under 5 ns without ringing at tt or a slower wake-up.

In the whole circuit (signoff sim at each corner, schematic blocks around the extracted
core): in the state-change bench vg no longer collapses (it dips to about 2.5 V at tt and
ct stays within 1.67 to 2.11 V), and the gain stage is no longer among the devices with
the highest hv voltage. In the state-step bench the 7 dB step settles within 0.5 dB and
3 deg in 1.3 ns at tt. Over the last ns of the window the output is 6.49 dB below its
level at gain state 0 instead of the 6.83 dB of the gain bench, because vql is still
coming back from the phase step 4 ns earlier (1.51 V at the gain load and 1.28 V 6 ns
later, against 1.21 V at rest; the same in the CI run of commit fea5c1b), the slow base rails of the note on quad bases settling
slowly on the real bias rails. The state_step_gain row is therefore still missed, now
by 0.01 dB at tt. In the enable bench the settle time is 10.95, 14.68 and 10.79 ns, the
highest HBT VCE 1.38, 1.22 and 1.46 V, and the supply power at tt 9.66 mW (9.50 mW
before: the follower's extra 40 uA).
