Level shifter slow with its real load
=====================================

**Failed.** With the en shifter driven through 1 kohm with 100 ps edges and loaded by
the enable inputs of bias and idac, instead of 20 fF from an ideal source, the first
level shifter took 1089 ps at ss_cold against the 1000 ps row (level_shifter block
bench, schematic, run build/signoff/oldls.sim.level_shifter_blk).

**Cause.** The 1 um output inverters were sized for 20 fF. The enable inputs of bias and
idac are 20 um of hv gate at L 0.6 um.

**Fix.** The output inverters are 2 um a side, and the lv NMOS that drive the sources
of the source-switched pull-downs are 8 um, because every 0.1 V left on a source is
lost from 1.08 V of gate drive at ss_cold. The bench gives:

========  ==============  ===========================================
Corner    Slowest edge    Run (schematic)
========  ==============  ===========================================
tt        721 ps          build/signoff/newton.lsb_tt
ff_hot    623 ps          build/signoff/newton.lsb_ff_hot
ss_cold   990 ps          build/signoff/phaser.sim.level_shifter_blk
========  ==============  ===========================================

The row is met at ss_cold with only 10 ps to spare. The slow edge is the output falling,
which waits for the 1 um latch PMOS to lift the far latch node through the buffer gates.
Wider latch PMOS with wider pull-downs, and a stronger NMOS in the buffer, were tried in
a scratch bench with 60 fF loads and did not help.

In this bench the shifter's static-current windows (5 to 7 ns and 10 to 12 ns) fall
inside the wake-up and power-down of bias and idac, so ls_static_vdd_ua (3.5 uA at tt)
is not the shifter's leakage. The enable bench's power-down current is the figure to
use.
