Current density in the vm_core wiring
=====================================

**Failed.** The first drawn core carried its bias current on minimum wires. At an
extreme code a collector node takes the whole 1.2 mA tail, and its current reached
the pair collector through a 0.2 um Metal2 link (0.6 mA allowed) and one Via1 cut
(0.4 mA allowed). Each output riser left its collector bar through one cut per via
level, and up to five units' current (0.75 mA) ran along the 0.24 um Metal1
collector bar, which is good for 0.36 mA. The tail strap (0.5 um of Metal2) allowed
1.0 mA for a 1.2 mA tail. The limits are the kit's, for 11 years at 105 °C.

**Cause.** The wiring had been sized for capacitance only, and the PCells' own
strips (the pair's 0.44 um collector strip among them) were taken to carry any
current brought to them.

**Fix.** Every segment that carries stack current was sized for its worst case, and
no wider, because the metal loads col_* and the outputs. The vm_core floorplan note
lists each width and via count. The extracted col_* capacitance rose from 17.00 to
17.41 fF, and the collector-node pole at ff_hot moved from 32.56 to 32.47 GHz
(scratch copy of the vm_core block bench's collector-node section, ``signoff sim``,
extracted layout).
