Substrate ties in the drawn core
================================

**Failed.** The drawn vm_core had one ptap1 at the left end of a 186 um strip. The
farthest device was 180 um from a tie contact, against the 20 um that the kit's
latch-up rule LU.b allows. The kit's KLayout deck does not code LU.b, so its DRC
passed.

**Cause.** The npn13G2 PCell draws its substrate ring in Activ and pSD without
contacts, so the shared rings of the unit array tie nothing to vss by themselves.

**Fix.** Contacts were placed on the three horizontal ring segments that the rows
share, one at every column, with a Metal1 rail along each and a ptap1 at each end of
the strip. The deck accepts contacts on the rings (DRC clean, LU.a to LU.d1 included),
and LVS still matches. A scratch check of the drawn layout measured 6.21 um from the
farthest device corner to its nearest tie contact.
