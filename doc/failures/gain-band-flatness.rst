Gain band narrower than 25 to 31 GHz
====================================

**Failed.** The 64-state mean gain at maximum gain spanned 7.9 dB over the band at tt,
with -10.7 dB at 27 GHz against -14.4 dB at 25 GHz and -18.6 dB at 31 GHz (phase bench,
tt, all blocks from their schematics). With the extracted vm_core the same transformers
gave 10.3 dB at tt and 10.9 dB at ss_cold (linear model below).

**Cause.** Both transformers were tightly coupled (k = 0.76 and 0.74) and tuned at tt for
the peak, so each behaved as a single resonance. The wiring of the drawn vm_core adds
about 17 fF between out_p and out_n (63 fF against 45 fF for the schematic, tt, 28 GHz),
which pulled the interstage resonance below the band.

**Fix.** The interstage is now loosely coupled and the output transformer tightly
coupled, with the two tuned apart:

.. list-table::
   :header-rows: 1

   * - Transformer
     - lp
     - ls
     - k
   * - Xinter
     - 520 pH
     - 196 pH
     - 0.34
   * - Xout
     - 540 pH
     - 92 pH
     - 0.85

Q stays 10 at 28 GHz, and no damping resistor was needed. A shunt resistor across either
primary was tried in the model search and only cost gain.

We searched the values on a linear model of the whole circuit. With each winding
replaced by a 1 H feed, ac test sources on vm_p, vm_n, ct, gs_p, gs_n, go_p and go_n
gave the modulator's Norton current and admittance and the gain stage's admittance
matrix over 25 to 31 GHz, at phase states 0, 8, ... 56 and every corner. The model
matched the phase bench to 0.01 dB and 0.01 deg at tt. The search maximised the tt
peak with the spread held to 1.75 dB at each corner, which leaves a little room for the
other 56 states. The scripts were scratch work and are not kept.

The flat band costs peak gain. The results below come from the phase bench
(``signoff sim signoff/phaser.toml phase --corner tt``, and likewise for ss_cold), with
the extracted vm_core and the other blocks from their schematics. At ff_hot that run
lost 32 of 64 operating points to "timestep too small" with the level shifter as it
then stood, so the ff_hot row comes from the same deck run by hand with the previous
level shifter.

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_spread_db
     - peak_gain_db
     - rms_phase_error_deg
     - rms_gain_error_db
   * - tt
     - 0.92
     - -15.1
     - 0.70
     - 0.33
   * - ss_cold
     - 1.85
     - -15.6
     - 1.35
     - 0.31
   * - ff_hot
     - 1.52
     - -13.7
     - 1.67
     - 0.37

The stretch row for peak gain (-12 dB or more) is missed at every corner. In the model
the old values reached about -12 dB with the extracted core, but only at 25 GHz, and the
new values move no state's phase against state 0 by more than 0.35 deg, or its gain by
more than 0.06 dB.

With 0.6 mA a collector node and the level shifter's final form, the CI run of commit
573cf7a gave a gain spread of 1.00, 1.79 and 1.75 dB and a peak gain of -13.1, -13.6
and -11.75 dB at tt, ss_cold and ff_hot (phase bench, extracted vm_core), so the
stretch row is met at ff_hot only.

**Open again at ff_hot.** When the gain stage's off gate lines moved from vss to their
devices' source level (note on vg collapsing when the gain lines switch), the spread
became 1.28, 1.39 and 2.20 dB at tt, ss_cold and ff_hot (CI run of commit fea5c1b,
phase bench, extracted vm_core), so ff_hot is over the 2 dB that the transformers were
tuned to. The likely cause is the off devices' capacitance on the transformers, which
changes with their gate level; it was not examined, and the transformers were not
retuned. The item gain_band_spread stands in signoff/pending.
