Ringing vg loop
===============

**Failed.** The first flipped voltage follower for vg had 33 deg of phase margin at
tt and 2 deg at ss_cold (an AC loop-gain deck run while designing, not kept in the
project), rang at about 130 MHz and needed
6.4 ns to recover from a 60 fC gate-charge kick (bias block bench, schematic).

**Cause.** A high-gain node at the pass device's gate with the vg pole close behind
it. A 100 fF Miller capacitor or a 300 fF shunt capacitor did not fix it.

**Fix.** A diode-connected PMOS on the pass gate cuts the loop gain to about 2 and
makes vg the dominant pole (110 deg of margin at tt and ss_cold, 117 deg at ff_hot, from the same deck).
The diode is switched out during the start window, so vg still charges through the
whole pass device. Kick recovery is now 2.5 to 3.2 ns over the corners.
