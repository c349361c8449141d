Wire coupling in the drawn core
===============================

**Failed.** In the first extraction of the drawn vm_core, out_p and out_n were
coupled by 16.1 fF, and each pair base (ip to in, qp to qn) by 2.4 fF. In a copy of
the vm_core block bench at ff_hot, the core gave -29.60 dB and -69.9 deg at code 127,
against -27.64 dB and -51.6 deg for the schematic (extracted layout, ``signoff sim``
on a scratch configuration).

**Cause.** The two Metal5 output buses ran the whole 180 um width of the strip at a
1.2 um pitch, and the two Metal3 runs that take each base to the far neutralisation
capacitor ran side by side at a 0.8 um pitch. A differential signal sees such a
coupling twice.

**Fix.** The output buses were narrowed to 0.6 um and set 3.6 um apart, and the
base runs 2 um apart. The output coupling fell to 2.8 fF and the base coupling to
0.6 fF. With the output buses apart, the same bench gave -29.18 dB and -65.0 deg at
code 127. The rest of the loss comes from the outputs' capacitance to the substrate
(18.7 fF each) and from the collector-node pole, which the vm_core floorplan note
describes.
