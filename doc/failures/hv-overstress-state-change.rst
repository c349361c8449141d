hv devices above the supply on a state change
=============================================

**Failed.** The state-change bench switches all 18 control lines together, from state
0 at maximum gain to state 48 at minimum gain and back, through the fixture's 1 kohm
and 100 ps edges. With the first level shifter, the largest voltage across an sg13_hv
device was above the 3.465 V top of the supply at both corners that were run
(schematic, a frozen copy of the blocks, runs build/signoff/newton.sim.state_change and
build/signoff/newton.ff):

========================================  =====  =========  ======================================
Devices                                   tt, V  ff_hot, V  Node voltages at the peak (tt)
========================================  =====  =========  ======================================
gain_stage dump devices (xmdump0 to 2)    3.918  4.035      gate_dump0 at -0.62 V, drain at vdd
every level shifter's latch PMOS          3.864  3.99       hold at 3.48 V, hold_b at -0.38 V
========================================  =====  =========  ======================================

**Cause.** The level shifter's 16 um pull-downs were switched at the gate, and each gate
edge coupled through the overlap capacitance onto the latch nodes. The high node is held
only by a 1 um PMOS, so it rose above vdd while the other node was pushed about 0.5 V
below vss before the latch flipped. Once the pull-downs were switched at the source
instead, a second effect showed: the channel charge drawn as a pull-down turns on lifts
its still-high drain by about 0.16 V at ff_hot (the scratch shifter bench with 60 fF
loads).

**Fix.** The pull-downs have their gates on vddd and their sources driven by two lv
inverters, and a 5 fF MIM from each falling source to the latch node it pulls down
cancels the channel charge. In the same scratch bench the latch nodes now stay within
about 30 mV of the rails at tt, ff_hot and ss_cold. In the state-change bench the level
shifters fell from 3.864 to 3.375 V at tt and from 3.99 to 3.598 V at ff_hot (runs
build/signoff/phaser.sim.state_change and build/signoff/newton.sc_ff, schematic).

**Still open.** The hv_overstress row is not met (runs build/signoff/phaser.sim.state_change
at tt and build/signoff/newton.sc_ff at ff_hot, schematic):

==================================================  =====  =========
Largest hv device voltage after the mend            tt, V  ff_hot, V
==================================================  =====  =========
gain_stage dump devices (gate_dump0 at -0.6 V)      3.904  4.056
pol_drive third-stage PMOS (aq_buf_b at -0.2 V)     3.491  3.666
idac code inverter (code_b0 above vdd)              3.45   3.642
level shifter output PMOS (out_b below vss)         3.375  3.598
==================================================  =====  =========

The level-shifter peak comes from its output inverter's own gate-drain coupling. As
hold falls, the unloaded out_b is pushed below vss before the inverter's PMOS takes
over. The idac peak looks alike but was not examined. At ff_hot the limit equals vdd, so any node that leaves the rails by a few mV
fails there. The dump gates of the gain stage stay near -0.5 V for about 3 ns after
the gain lines switch at ff_hot, and their cause was not looked into. ss_cold was not
run, and the en edges are not in this bench.

**After the gate lines moved to the source level.** Once the gain stage's off gate lines
stopped at their devices' source level instead of at vss (note on vg collapsing when the
gain lines switch), vg and ct no longer collapse on a gain change and the dump gates stay
above vss. In the CI run of commit fea5c1b the largest hv device voltage in the
state-change bench is 3.470 V at tt (a polarity-driver third-stage PMOS, aq_buf_b about
0.17 V below vss), 3.284 V at ss_cold (met) and 3.642 V at ff_hot (the IDAC's code
inverters, code_b about 0.18 V above vdd); the gain stage is no longer among the worst
devices. The inverters' own gate-drain coupling was not looked into further.
