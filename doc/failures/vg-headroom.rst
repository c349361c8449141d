Quad headroom at ss_cold from a resistor-referenced vg
======================================================

**Failed.** vg came out at 2.40 V at ss_cold, which left the quads about 0.45 V of
collector-emitter voltage (bias block bench, schematic).

**Cause.** The 1.85 V base of the vg replica came from a resistor ratio of vdd and
shrank with the supply.

**Fix.** The vg replica stands on a copy of vqh, so the quad collectors sit one VBE
above the quad emitters at every corner.
