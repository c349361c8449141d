TopMetal1 width at the small neutralisation capacitors
======================================================

**Failed.** When the neutralisation capacitors of vm_core shrank from 3.1 um to
2.2 um a side, the kit's DRC deck reported 12 TM1.a markers (TopMetal1 narrower
than 1.64 um) at the top-plate connection of each capacitor (``signoff run`` on the
vm_core configuration, drc check, drawn layout).

**Cause.** The cmim PCell draws its own TopMetal1 square over the TopVia1, and at
2.2 um that square is only 1.26 um wide. The 1.64 um strap that takes the top plate
down to the Metal3 run stopped at the plate centre, so the upper part of the
PCell's square stood alone and too narrow.

**Fix.** The strap now runs 0.82 um past the plate centre and covers the PCell's
square. The lower-plate tab beside each capacitor was removed at the same time, and
the Metal3 run lands in the plate's own Metal5 margin outside the MIM. DRC is clean.
