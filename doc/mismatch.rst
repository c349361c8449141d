Mismatch
========

The mismatch row runs the whole phaser, with the extracted vm_core, at 28 GHz and tt
for 30 fixed seeds, each with the kit's mismatch models on every device. In the CI run
of commit 573cf7a the 30 samples gave an rms phase error of 1.65 deg at worst, 0.94 deg
on average, with a standard deviation of 0.35 deg, against the specification's 4 deg.
The same circuit without mismatch gives 0.41 deg at 28 GHz (phase bench, same run).

The quad devices are written and drawn as single-emitter units because the kit draws
one 10% emitter-area deviation per npn13G2 instance, whatever its emitter count. The
7:1 split between a main device and its auxiliary unit then rests on seven draws
against one, rather than one against one.

Split among device classes
--------------------------

``tools/mismatch_split.py`` reruns sample 1's deck of that CI run with the mismatch
libraries switched on for one device class at a time, for seeds 1 to 3. Three seeds
are few, so the split is a rough guide and the standard deviations are coarse.

.. list-table::
   :header-rows: 1

   * - Mismatch in
     - Samples
     - Mean (deg)
     - Standard deviation (deg)
     - Worst (deg)
   * - HBTs only
     - 3
     - 0.751
     - 0.071
     - 0.833
   * - MOS only (lv and hv)
     - 3
     - 0.514
     - 0.181
     - 0.626
   * - passives only (rppd and cap_cmim)
     - 3
     - 0.437
     - 0.103
     - 0.555
   * - all classes
     - 3
     - 0.961
     - 0.451
     - 1.465

Taking the 0.41 deg of the circuit without mismatch out in quadrature, the HBTs add
about 0.63 deg rms, the MOS devices (mostly the IDAC's sinks and switches) about
0.31 deg, and the passives (the polyphase filter's resistors and capacitors) about
0.14 deg. These add in quadrature to about 0.71 deg, against 0.87 deg for all classes
together over the same three seeds. The HBTs dominate, and among them the single
auxiliary unit of each quad position, whose 10% draw moves the 6/8 weight of the
inverted ellipse.
