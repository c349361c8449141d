Size of the enable bench's waveforms
====================================

**Failed.** Saving everything gave 4024 vectors, 129 MB for 6 ns of transient, so the
50 ns run would have needed about a gigabyte per corner.

**Cause.** The default save holds every inner node of every PSP and VBIC device.

**Fix.** tools/make_saves.py writes a save list of the HBT and hv MOS terminal nets
(281 vectors), and the post script fails if a net it needs is missing. A stale list did
fail once after the bias cell changed, and the build now writes the list before every
sign-off run.
