Untuned transformers
====================

**Failed.** With placeholder transformers (400 pH, k = 0.7) the whole circuit gave
-28.5 dB over the band at tt.

**Cause.** The gain stage's hv devices have an fT of about 5 GHz at their density, so
their source capacitance must be resonated by the interstage secondary, and the quad
collectors by its primary.

**Fix.** Inductances and coupling searched at tt for the flattest gain (interstage
505/88 pH, k = 0.76; output 626/90 pH, k = 0.74). Peak gain is now -10.4 dB at tt, and
the band edges are about 5 dB lower.
