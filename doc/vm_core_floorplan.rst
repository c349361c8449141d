vm_core floorplan
=================

The core is one strip of 64 quad units in two rows, with the two transconductor
pairs of each path (four npn13G2 devices) and the four neutralisation capacitors in
a row underneath. The I path fills the left half and the Q path is its mirror image
on the right. Every device is a kit PCell placed in R0, so mirroring moves the
placement only and all emitters keep one orientation. The strip is 186.5 um by
29.4 um (5488.7 um²).

.. image:: plots/vm_core_layout.png

Placement
---------

Each collector node has its own group of 2 x 8 unit positions at a 5.8 um by
6.21 um pitch, where the units' substrate rings coincide. The lower row of a group
holds the units that collect on out_p and the upper row those on out_n, so each row
needs one collector bar. The two auxiliary units sit in the middle columns, one in
each row, and the 14 main units fill the rest.

.. list-table::
   :header-rows: 1
   :widths: 14 16 35 35

   * - Group
     - Columns
     - Lower row (out_p)
     - Upper row (out_n)
   * - col_ip
     - 0 to 7
     - xmain_i1 x 7 (bmi_p), xaux_i1 in column 4 (bai_p)
     - xmain_i2 x 7 (bmi_n), xaux_i2 in column 3 (bai_n)
   * - col_in
     - 8 to 15
     - xmain_i4 x 7 (bmi_n), xaux_i4 in column 12 (bai_n)
     - xmain_i3 x 7 (bmi_p), xaux_i3 in column 11 (bai_p)
   * - col_qn
     - 16 to 23
     - xmain_q4 x 7 (bmq_n), xaux_q4 in column 19 (baq_n)
     - xmain_q3 x 7 (bmq_p), xaux_q3 in column 20 (baq_p)
   * - col_qp
     - 24 to 31
     - xmain_q1 x 7 (bmq_p), xaux_q1 in column 27 (baq_p)
     - xmain_q2 x 7 (bmq_n), xaux_q2 in column 28 (baq_n)

The two auxiliary units of a group are point-symmetric about the group centre, and
so are the 14 main units, so the main and auxiliary quads taken whole share one
centroid. In any one state, though, a node conducts through one main device (the
seven units of a row) and one auxiliary unit. A main device is centred in x within
0.07 of a column pitch. The auxiliary unit that works with it lies 0.57 of a column
pitch away in the same row, or 0.43 of a pitch and one row away (xmain_i1 centred at
column 3.43 of the lower row, against xaux_i1 at column 4 of the same row or xaux_i2
at column 3 of the upper row). A linear gradient therefore moves the 7:1 weight by
that offset's worth. Exact centring would need the auxiliary unit inside its main
device's row on both sides, which breaks the one collector bar per row that keeps
the wiring short.

Each pair device (npn13G2, Nx = 4) is centred under its own group with its ring
merged into the group's, and its collector strip is about 5 um below the lower row
of emitters. The neutralisation capacitor (2.2 um by 2.2 um) whose lower plate is on
a pair's collector sits beside that pair, and its top plate crosses to the other
pair's base on Metal3 under the pairs. The two crossing runs are 2 um apart to keep
the bases' coupling small.

Substrate ties
--------------

The npn13G2 rings are Activ and pSD without contacts. We place a contact at every
column (32 a rail) on the three horizontal ring segments that the rows share, at
y = 3.33, 9.54 and 15.75 um, and run a 0.3 um Metal1 rail along each. A ptap1 at
each end of the strip joins the lowest rail and carries the vss label on the left.
The layout is symmetric between I and Q. The kit's deck does not code LU.b (20 um
from any device to a substrate tie), so it was checked with a scratch script on the
drawn layout, which found 6.21 um from the farthest device corner to its nearest tie
contact. The deck's own latch-up rules (LU.a to LU.d1) pass.

Ports
-----

Coordinates are in um, with x = 0 at the emitter of column 0 and y = 0 at the pairs'
emitters.

.. list-table::
   :header-rows: 1
   :widths: 22 12 22 44

   * - Net
     - Layer
     - Label at (x, y)
     - Where it meets the next level
   * - out_p, out_n
     - Metal5
     - (89.9, 20.2), (89.9, 23.8)
     - top edge, at the strip centre, where the interstage transformer attaches
   * - ip, in
     - Metal1
     - (20.3, -1.14), (66.7, -1.14)
     - pair base strips on the bottom edge
   * - qp, qn
     - Metal1
     - (159.5, -1.14), (113.1, -1.14)
     - pair base strips on the bottom edge
   * - tail_i, tail_q
     - Metal2
     - (43.5, 0.0), (136.3, 0.0)
     - middle of the tail strap, between the pairs
   * - col_ip, col_in, col_qn, col_qp
     - Metal2
     - (20.3, 3.0), (66.7, 3.0), (113.1, 3.0), (159.5, 3.0)
     - the link, between the pair and the lower unit row
   * - bmi_p, bmi_n, bai_p, bai_n
     - Metal3
     - (43.5, 16.6 to 19.0)
     - base buses above the rows, I half
   * - bmq_p, bmq_n, baq_p, baq_n
     - Metal3
     - (136.3, 16.6 to 19.0)
     - base buses above the rows, Q half
   * - vss
     - Metal1
     - (2.39, 0.0)
     - left ptap1, joined to the tie rails

Wiring
------

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Net
     - Layer and width
     - Route
   * - col_*
     - Metal2, 0.2 um (0.4 um beside the link), link 0.8 um
     - emitter strap along each row, and one link on the group centre line from the
       pair collector through both rows, then Metal3 to the capacitor's lower plate
   * - out_p, out_n
     - Metal1 bars 0.24 to 0.75 um, Metal4 risers 0.77 um, Metal5 buses 0.8 um
     - one bar per row and group, one riser per bar in the gap between the group's
       columns 2 and 3 (lower row) or 4 and 5 (upper row), mirrored in the Q half, and
       buses across the whole strip at 3.6 um centre to centre
   * - quad bases
     - Metal1 bars 0.24 um, Metal4 risers 0.4 um, Metal3 buses 0.4 um
     - main bars break at the auxiliary unit, with a riser from each bar segment and from
       each auxiliary base
   * - tail_i, tail_q
     - Metal2, 0.8 um
     - strap between the emitter pads of the two pairs of a path
   * - ip, in, qp, qn
     - Metal1, Metal3 0.4 um, TopMetal1 1.64 um
     - pair base strip, and a Metal3 run under the pairs to the far capacitor's top plate

Current density
---------------

Every wire that carries stack current is sized for its worst case. A collector node
carries up to 0.6 mA at ff_hot, and up to 1.2 mA at an extreme code, when one path
takes the whole tail through its pair collector. We size for 1.2 mA with all eight
units of one row conducting (0.15 mA a unit), which also covers the outputs, since
each half of the strip brings at most 1.2 mA to an output bus. The limits are from
the kit's process specification (SG13G2 Process Specification, Rev. 1.2, section 2.15,
Maximum Current Densities), which holds for 11 years at 105 °C, above the 85 °C corner:
1 mA/um of Metal1 (0.36 mA up to 0.36 um wide), 2 mA/um of Metal2 to Metal5 (0.6 mA
up to 0.3 um wide) and 0.4 mA for each Via1 to Via4 cut. The kit's tech LEF gives
the same densities without a temperature.

.. list-table::
   :header-rows: 1
   :widths: 40 14 30 16

   * - Segment
     - Worst (mA)
     - Drawn
     - Limit (mA)
   * - col strap, outer segments (up to three units)
     - 0.45
     - Metal2, 0.2 um
     - 0.6
   * - col strap, segments beside the link (four units)
     - 0.6
     - Metal2, 0.4 um
     - 0.8
   * - col link
     - 1.2
     - Metal2, 0.8 um
     - 1.6
   * - pair collector strip, each half
     - 0.6
     - Metal1, 0.7 um
     - 0.7
   * - pair collector to link
     - 1.2
     - Via1, 2 x 2 cuts
     - 1.6
   * - tail strap
     - 1.2
     - Metal2, 0.8 um
     - 1.6
   * - collector bar, up to two units
     - 0.3
     - Metal1, 0.24 um (PCell)
     - 0.36
   * - collector bar, three, four and five units
     - 0.45, 0.6, 0.75
     - Metal1, 0.45, 0.6 and 0.75 um
     - 0.45, 0.6, 0.75
   * - output riser, each via level (Via1 to Via4)
     - 1.2
     - 2 x 2 cuts
     - 1.6
   * - output riser
     - 1.2
     - Metal4, 0.77 um
     - 1.54
   * - output bus, from each half
     - 1.2
     - Metal5, 0.8 um
     - 1.6

The pair's collector strip is widened upward in Metal1 and tapped at its centre. A
Metal2 bar over the strip, tried first, runs 0.25 um from the pair's emitter pad
along its whole length and gave about 1 fF more from col_* to tail_* (extracted
variant, ``signoff extract``). The collector bars
are widened only where more than two units pass, since the extra Metal1 loads the
outputs. Base currents are a few uA and the base wiring keeps its minimum widths.

Collector-node capacitance
--------------------------

The quads' common-base pole at a collector node is its conductance over its
capacitance. We measure both with a scratch copy of the collector-node section of
the vm_core block bench (real bias, IDAC, polarity drivers and gain stage), run with
``signoff sim`` at ff_hot, once with the schematic core and once with the extracted
layout. The schematic core carries no wire estimate. Before is the layout with the
Nx = 4 pairs and 2.2 um capacitors as first drawn, after is the mended layout.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (ff_hot)
     - Schematic
     - Extracted, before
     - Extracted, after
   * - col_ip capacitance (col_node_cap_ff)
     - 45.74 fF
     - 64.21 fF
     - 64.60 fF
   * - collector-node pole (col_node_pole_ghz)
     - 45.60 GHz
     - 32.56 GHz
     - 32.47 GHz

These runs had 0.5 mA on each collector node at tt. The complementary DAC holds a
node's current whatever the code (the ``collector_current_constant`` row), so the pole
does not move with the state. With the IDAC reference raised to 0.6 mA a node, the
same section gives 63.8 fF and 37.3 GHz at ff_hot on the mended layout (scratch run
of the section, extracted core), and the ``collector_pole`` row judges the whole
block bench at every corner.

The node's conductance is 13.1 to 13.2 mS in all three runs above, so at 32.5 GHz each fF
costs about 0.5 GHz. The 35 GHz target allows 59.94 fF at the extracted
conductance (13.18 mS), and the mended core misses it by 4.66 fF. The static
capacitance that Magic extracts on each collector node is split below (``signoff
extract`` on the vm_core configuration, extracted layout). The four nodes agree
within 0.01 fF, and col_ip is shown.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Coupled to
     - Before (fF)
     - After (fF)
   * - substrate (vss)
     - 8.93
     - 9.02
   * - out_p and out_n
     - 2.92
     - 3.09
   * - quad bases (bmi_p, bmi_n, bai_p, bai_n)
     - 3.65
     - 3.67
   * - tail_i
     - 1.05
     - 1.19
   * - pair bases (ip, in)
     - 0.40
     - 0.39
   * - col_in
     - 0.05
     - 0.05
   * - total
     - 17.00
     - 17.41

The extracted node measures 18.86 fF more than the schematic in the pole run, which
is 1.45 fF more than its static wiring. That difference was not separated. The
current-density and tie work cost 0.41 fF on each node: 0.14 fF to tail_*, 0.17 fF
to the outputs, 0.09 fF to vss (the tie rails among it) and 0.01 fF net to the
bases.

The PCells set most of the node. Sixteen emitter pads cost about 10 fF however they
are wired (0.64 fF a unit, from the Magic extraction of a lone Nx = 1 PCell made for
the floorplan budget), because the kit's unit draws a 1.85 by 1.56 um pad of Metal2
over each emitter, and the straps between pads cannot be shorter than the 5.8 um
ring pitch allows. No routing change brings the node to 59.9 fF. Closing the target
needs more current per node or fewer emitter pads on it, which is a change of the
bias or of the device partition, not of the layout.

Extracted result
----------------

The figures below are from ``signoff run`` on the vm_core configuration (checks lock,
drc, lvs and pex, and faults separately) and ``signoff extract``, on the mended
layout.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Extracted
     - Unit
   * - DRC errors (kit deck)
     - 0
     -
   * - LVS (devices and ports)
     - 72 and 21, match
     -
   * - aux_base_swapped fault
     - caught by LVS
     -
   * - area
     - 5488.7
     - um²
   * - total wiring capacitance (vm_core.wiring_fF)
     - 230.2
     - fF
   * - col_ip, col_in, col_qp, col_qn
     - 17.41 each
     - fF
   * - tail_i, tail_q
     - 8.30 each
     - fF
   * - out_p, out_n
     - 36.78, 33.42
     - fF

Before the mend the same runs gave 221.4 fF of wiring, 17.00 fF on each collector
node, and 33.83 fF and 30.61 fF on out_p and out_n. The outputs gained about 3 fF
each from the wider collector bars, risers and buses.

In the whole phaser at tt, with the other blocks as schematics, the phase bench gives
the figures below (``signoff sim`` of the vm_core configuration, phase bench, tt,
once on the mended extracted layout and once with ``--schematic``). The other
corners were not run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (phase bench, tt)
     - Schematic
     - Extracted
     - Unit
   * - rms phase error
     - 0.707
     - 0.702
     - deg
   * - rms gain error
     - 0.350
     - 0.335
     - dB
   * - monotonic steps
     - 64
     - 64
     -
   * - peak gain
     - -14.76
     - -15.12
     - dB
   * - gain spread over 25 to 31 GHz
     - 2.85
     - 0.92
     - dB

The layout costs 0.36 dB of peak gain at tt, and the gain spread is 1.93 dB smaller
with it. No run has yet separated the share of the outputs' capacitance from that of
the collector-node pole.
