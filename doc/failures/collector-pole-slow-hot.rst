Collector-node pole at slow and hot
===================================

**Failed.** At the ss_hot corner (ss devices, 3.135 V, 85 C, wcs passives and HBT)
the quads' common-base pole was 24.4 GHz against the 35 GHz of the collector_pole
row, and the collector-current deviation 1.09% against 1% (vm_core block bench,
``signoff sim`` on commit 97993f1, extracted core). The 64-state mean peak gain there
was -19.4 dB, against -12.7 dB at tt (phase bench, same commit).

**Cause.** The IDAC reference came from the master, (vdd - Vsg)/R, which is flat in
temperature and 18% lower at ss than at tt. The quads' gm is I/VT, so at 85 C it is
a sixth lower at the same current, and the slow passives and HBTs (Cje +17%, tf +11%,
MIM +10% in the kit's wcs corner) lower the pole by about 13% more at a fixed gm. The
node's 64 to 76 fF is mostly the drawn core's junctions and wiring (see the note on
the collector-node pole on the extracted core), which no bias change moves.

**Attempts.** Each was measured on the vm_core block bench (extracted core, the
other blocks schematic, ``signoff sim``; the first and fourth on a scratch copy of
its collector-node section):

=========================================  ==========  ==========  ======================
Change                                     ss_cold     ss_hot      kept
=========================================  ==========  ==========  ======================
master reference, as before                37.3 GHz    24.4 GHz    no
whole iref from a PTAT cell                33.1 GHz    30.3 GHz    no, ss_cold under 35
half PTAT, half master                     35.4 GHz    27.5 GHz    no, 0.4 GHz at ss_cold
two fifths PTAT                            35.8 GHz    26.9 GHz    yes
2 pF on each quad base line (old bias)     not run     26.9 GHz    no
=========================================  ==========  ==========  ======================

The base-line capacitors lowered the base impedance that the emitters see through
the HBT's current gain, and lifted the pole by about 10% at tt and ss_hot. Each
polarity change would then move ten times the base charge that already keeps the
quad bases from settling within 1 ns (pol_drive_settle), so they were not kept.

**What is left.** A resistor-set current falls at the wcs corner, and no reference
built from the kit's resistors, HBTs and MOS rises there. 35 GHz at ss_hot needs about
102 uA of iref at that corner, which with a PTAT reference means about 96 uA at tt
and 1.6 mW over the 10 mW supply-power row. The remaining way is about 15% less
capacitance on col_* (smaller quad units, or the neutralisation moved off the node),
which is a redraw of the core. The row stays on the open list at ss_hot with its best
figure.
