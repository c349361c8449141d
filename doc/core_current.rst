Core current
============

Each collector node carries 0.62 mA at tt, and the quads on it form a common-base
stage whose pole is gm/2piC with gm = I/VT. The pole and the pairs' gain therefore
fall as 1/T at a fixed current, and at the ss_hot corner (ss devices, 3.135 V, 85 C,
wcs passives and HBT) the master-derived reference left the quads with 502 uA a node
and a pole of 24.4 GHz against the 35 GHz of the collector_pole row.

We now take two fifths of the IDAC reference from a PTAT cell in the bias block and
the rest from the master, as before:

- Two npn13G2, Nx = 1 and Nx = 8, run at the same current from a PMOS mirror, so
  VT ln 8 (54 mV at 27 C) stands across a 5.5 kohm rppd in the wide device's emitter.
  Each branch carries 10 uA at 27 C.
- The mirror's diode sits on the degenerated branch. The loop gain is then
  1/(1 + ln 8) = 0.32 at the working point and above 1 near zero current, so the
  zero-current state is not stable. A 0.5 uA start current from the master keeps
  gmin stepping and the wake-up away from it, and the master's kick pulls the cell's
  gate down with the other bias gates when en rises.
- An NMOS cascode with its gate on stack_mid holds the Nx = 8 collector near 1.0 V, so
  that HBT stays under the 1.5 V collector-emitter limit at the top of the supply.
- The cell is parked with its gate at vdd in power-down, like the master.

The current through an rppd resistor follows the resistor's corner, so a PTAT
reference holds gm = ln 8/R rather than gm itself. That is the reason for the split.

Sizing
------

The scratch runs below took the vm_core block bench's collector-node section and
added current to iref at each corner (extracted core, the other blocks schematic).
The pole rises a little more slowly than the current:

============  ==================  =========================  ============================
Corner        iref, old bias      pole at that iref          pole with 20 uA more in iref
============  ==================  =========================  ============================
tt            78 uA               38.7 GHz                   47.5 GHz
ss_cold       64 uA               37.3 GHz                   47.2 GHz
ss_hot        64 uA               24.4 GHz                   30.1 GHz
ff_hot        93 uA               43.4 GHz                   not run
============  ==================  =========================  ============================

At ss with 27 C the pole was 29.1 GHz, and at tt with 85 C it was 31.9 GHz, so slow
passives and HBTs (Cje +17%, tf +11%, MIM +10% in the kit's wcs corner) and the
temperature each take about 15% at a fixed gm. Reaching 35 GHz at ss_hot needs about
102 uA of iref there, and the row's 35 GHz at ss_cold needs about 60 uA. With a
whole PTAT reference scaled to the same 79 uA at tt, ss_hot gets 85 uA and a pole of
30.3 GHz, but ss_cold gets 56 uA and 33.1 GHz, which breaks a row that was met.
Two fifths PTAT keeps ss_cold over 35 GHz and takes what is left for ss_hot. No
current that a resistor sets rises at the wcs corner, and 102 uA at ss_hot with a
PTAT reference would need about 96 uA at tt, 1.6 mW more than the 10 mW supply-power
row allows. The pole at ss_hot therefore stays open (see the failure note on the
collector pole at slow and hot).

Node currents and power
-----------------------

Figures from the bias and vm_core block benches (``signoff sim``, extracted core):

==========  ==========  ================  ========================  ================
Corner      iref        collector node    bias and IDAC overhead    pole, GHz
==========  ==========  ================  ========================  ================
tt          78.9 uA     621 uA            0.47 mA                   39.2
ss_cold     61.6 uA     479 uA            0.36 mA                   35.8
ff_hot      99 uA       780 uA            0.58 mA                   46.0
ss_hot      72.9 uA     565 uA            0.43 mA                   26.9
==========  ==========  ================  ========================  ================

The supply power at tt follows from four nodes and the overhead, 2.95 mA or 9.7 mW.
The PTAT cell adds 20 uA. At ff_hot the core draws 26% more than at tt, which no row
limits.

Headroom
--------

A higher current hot lowers every headroom a little, since each VBE rises by
VT ln(I2/I1) and each hv device's Vgs by more:

- hbt_headroom (lowest VCE of a conducting HBT, row at least 0.4 V) is 0.49 V at
  ss_hot and 0.53 V at ss_cold.
- idac_sink_saturation (row at least 0.02 V) is 0.061 V at ss_hot, the lowest corner.
- hbt_vce (enable bench, row at most 1.5 V) is read at ff_hot, where the larger
  current lowers the quad collectors with the gain stage's Vgs; the figure is in the
  results table.

Wake-up order
-------------

The order is unchanged. en starts the master and the PTAT cell together, the kick
pulls both gate lines down for about a nanosecond, and iref is held back by its
release switch for about 4 ns. In the bias block bench iref is within 1% of its final
value 11.0 ns after en rises at tt and 13.2 ns at ss_hot (6.5 and 8.0 ns with the
master alone), but the tail current, which the output waits for, settles in 16.4 and
23.2 ns (17.8 and 24.2 ns before), so the slower reference costs the wake-up nothing.
