.subckt gain_stage src_p src_n ct vg vb pd g6 g5 g4 g3 g2 g1 g0 out_p out_n vdd vss

* COMMON-GATE PAIRS
* One unit is 2.17 um in two fingers; 92 units a side carry 1.25 mA, 6.2 uA/um.
* Segments are built only from this unit (m), because the kit model steers a device of
* another finger count differently at 28 GHz (its bulk resistance scales with ng/w).
* The switched segments sit up to a unit below their nominal shares. An output device
* that turns off takes its output admittance and about 3% of a unit's current with it,
* and between the real transformers 10, 8, 8, 7, 6, 6 and 5 units left the last step
* 0.35 dB too large. The counts were set at tt, ss_cold and ff_hot while the off gate
* lines still swung to vss; with the lines at the source level (below) the whole
* circuit's gain-step error is 0.18, 0.22 and 0.11 dB (CI run of commit fea5c1b), so
* they were left as they were.
* Bulk is ct, not the source. A bulk on src would couple src to out through every
* drain junction and shrink the gain steps.

* fixed segment, 44 units
xfixed_p out_p vg src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=44 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
xfixed_n out_n vg src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=44 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u

* segment 0, 9 units
xout0_p out_p gate_out0 src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=9 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
xdump0_p vdd gate_dump0 src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=9 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
xout0_n out_n gate_out0 src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=9 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
xdump0_n vdd gate_dump0 src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=9 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u

* segment 1, 8 units
xout1_p out_p gate_out1 src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=8 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
xdump1_p vdd gate_dump1 src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=8 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
xout1_n out_n gate_out1 src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=8 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
xdump1_n vdd gate_dump1 src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=8 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u

* segment 2, 8 units
xout2_p out_p gate_out2 src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=8 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
xdump2_p vdd gate_dump2 src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=8 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
xout2_n out_n gate_out2 src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=8 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
xdump2_n vdd gate_dump2 src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=8 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u

* segment 3, 7 units
xout3_p out_p gate_out3 src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=7 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
xdump3_p vdd gate_dump3 src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=7 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
xout3_n out_n gate_out3 src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=7 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
xdump3_n vdd gate_dump3 src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=7 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u

* segment 4, 6 units
xout4_p out_p gate_out4 src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=6 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
xdump4_p vdd gate_dump4 src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=6 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
xout4_n out_n gate_out4 src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=6 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
xdump4_n vdd gate_dump4 src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=6 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u

* segment 5, 5 units
xout5_p out_p gate_out5 src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=5 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
xdump5_p vdd gate_dump5 src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=5 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
xout5_n out_n gate_out5 src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=5 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
xdump5_n vdd gate_dump5 src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=5 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u

* segment 6, 5 units
xout6_p out_p gate_out6 src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=5 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
xdump6_p vdd gate_dump6 src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=5 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
xout6_n out_n gate_out6 src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=5 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
xdump6_n vdd gate_dump6 src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=5 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u

* GATE DRIVERS
* A line that turns on is pulled to vg by a PMOS from vg. A line that turns off is
* pulled toward vss through a PMOS catch whose gate is on vb, so it stops about one PMOS
* threshold above vb, near the common-gate devices' source level (vqh = vb + 0.70 V sets
* ct), and a 2 um tie in its own well on ct then holds it at ct. A line that turns on
* takes its gate charge over the 0.8 V of Vgs only: 0.52 pC from vg when all seven lines
* switch, against 1.47 pC with the lines swinging to vss (gain stage bench at tt, vg from
* an ideal source, the lines switched in 100 ps either way; scratch runs). A pull-down to
* ct alone was tried and dropped: its drive falls as ct rises, so on a state change the
* dump gates were bootstrapped above vdd and carried ct up to vg (state-change bench at
* tt, scratch run). The catch is referred to vss and vb and cannot run away. An off
* device at Vgs = 0 loads out much as an on one does, so the gain states keep their phase
* without balance capacitors (0.71 deg of spread over the 8 states, against 0.93 deg with
* the lines at vss and balance capacitors; gain stage block bench at tt). Each catch stands
* in its own well on its line. The 4 um PMOS from vg (about 2.5 kohm) charges the widest
* gate line, about 100 fF for segment 0, in about 0.25 ns; each catch is as wide, so a
* line falls as fast as it rises. The 2 um ties (about 5 kohm) settle a line onto ct in
* about 0.5 ns; 0.5 um ties gave nearly the same gain step at tt (-6.495 against -6.489 dB,
* state-step bench, scratch runs).
* segment 0
xinvert_p0 g0_b g0 vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvert_n0 g0_b g0 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrive_out_p0 gate_out0 g0 vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcatch_out0 catch_out0 vb gate_out0 gate_out0 sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_out_n0 catch_out0 g0 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtie_out0 gate_out0 g0 ct ct sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrive_dump_p0 gate_dump0 g0_b vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcatch_dump0 catch_dump0 vb gate_dump0 gate_dump0 sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_dump_n0 catch_dump0 g0_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtie_dump0 gate_dump0 g0_b ct ct sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* segment 1
xinvert_p1 g1_b g1 vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvert_n1 g1_b g1 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrive_out_p1 gate_out1 g1 vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcatch_out1 catch_out1 vb gate_out1 gate_out1 sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_out_n1 catch_out1 g1 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtie_out1 gate_out1 g1 ct ct sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrive_dump_p1 gate_dump1 g1_b vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcatch_dump1 catch_dump1 vb gate_dump1 gate_dump1 sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_dump_n1 catch_dump1 g1_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtie_dump1 gate_dump1 g1_b ct ct sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* segment 2
xinvert_p2 g2_b g2 vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvert_n2 g2_b g2 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrive_out_p2 gate_out2 g2 vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcatch_out2 catch_out2 vb gate_out2 gate_out2 sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_out_n2 catch_out2 g2 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtie_out2 gate_out2 g2 ct ct sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrive_dump_p2 gate_dump2 g2_b vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcatch_dump2 catch_dump2 vb gate_dump2 gate_dump2 sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_dump_n2 catch_dump2 g2_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtie_dump2 gate_dump2 g2_b ct ct sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* segment 3
xinvert_p3 g3_b g3 vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvert_n3 g3_b g3 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrive_out_p3 gate_out3 g3 vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcatch_out3 catch_out3 vb gate_out3 gate_out3 sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_out_n3 catch_out3 g3 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtie_out3 gate_out3 g3 ct ct sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrive_dump_p3 gate_dump3 g3_b vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcatch_dump3 catch_dump3 vb gate_dump3 gate_dump3 sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_dump_n3 catch_dump3 g3_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtie_dump3 gate_dump3 g3_b ct ct sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* segment 4
xinvert_p4 g4_b g4 vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvert_n4 g4_b g4 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrive_out_p4 gate_out4 g4 vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcatch_out4 catch_out4 vb gate_out4 gate_out4 sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_out_n4 catch_out4 g4 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtie_out4 gate_out4 g4 ct ct sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrive_dump_p4 gate_dump4 g4_b vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcatch_dump4 catch_dump4 vb gate_dump4 gate_dump4 sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_dump_n4 catch_dump4 g4_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtie_dump4 gate_dump4 g4_b ct ct sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* segment 5
xinvert_p5 g5_b g5 vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvert_n5 g5_b g5 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrive_out_p5 gate_out5 g5 vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcatch_out5 catch_out5 vb gate_out5 gate_out5 sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_out_n5 catch_out5 g5 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtie_out5 gate_out5 g5 ct ct sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrive_dump_p5 gate_dump5 g5_b vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcatch_dump5 catch_dump5 vb gate_dump5 gate_dump5 sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_dump_n5 catch_dump5 g5_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtie_dump5 gate_dump5 g5_b ct ct sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* segment 6
xinvert_p6 g6_b g6 vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvert_n6 g6_b g6 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrive_out_p6 gate_out6 g6 vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcatch_out6 catch_out6 vb gate_out6 gate_out6 sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_out_n6 catch_out6 g6 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtie_out6 gate_out6 g6 ct ct sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrive_dump_p6 gate_dump6 g6_b vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcatch_dump6 catch_dump6 vb gate_dump6 gate_dump6 sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_dump_n6 catch_dump6 g6_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtie_dump6 gate_dump6 g6_b ct ct sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* POWER-DOWN
* Gate lines that were high would float near one PMOS threshold once vg falls and let
* the common-gate devices leak from vdd, so pd clears every line.
xclear_out0 gate_out0 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_dump0 gate_dump0 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_out1 gate_out1 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_dump1 gate_dump1 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_out2 gate_out2 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_dump2 gate_dump2 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_out3 gate_out3 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_dump3 gate_dump3 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_out4 gate_out4 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_dump4 gate_dump4 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_out5 gate_out5 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_dump5 gate_dump5 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_out6 gate_out6 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_dump6 gate_dump6 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ct hold, a diode above vss. In power-down the ties of the lines whose control is high
* now join ct to those cleared lines, so ct goes to vss rather than resting on this
* diode (0.000 V at every corner in the gain stage block bench of the CI run of commit
* fea5c1b), and the common-gate devices then see the whole supply across them.
xhold_diode ct ct hold vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_switch hold pd vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE ESTIMATES
xwire_src_p src_p vss cparasitic c=20f
xwire_src_n src_n vss cparasitic c=20f
xwire_out_p out_p vss cparasitic c=20f
xwire_out_n out_n vss cparasitic c=20f
xwire_vg vg vss cparasitic c=10f
xwire_gate_out0 gate_out0 vss cparasitic c=5f
xwire_gate_dump0 gate_dump0 vss cparasitic c=5f
xwire_gate_out1 gate_out1 vss cparasitic c=5f
xwire_gate_dump1 gate_dump1 vss cparasitic c=5f
xwire_gate_out2 gate_out2 vss cparasitic c=5f
xwire_gate_dump2 gate_dump2 vss cparasitic c=5f
xwire_gate_out3 gate_out3 vss cparasitic c=5f
xwire_gate_dump3 gate_dump3 vss cparasitic c=5f
xwire_gate_out4 gate_out4 vss cparasitic c=5f
xwire_gate_dump4 gate_dump4 vss cparasitic c=5f
xwire_gate_out5 gate_out5 vss cparasitic c=5f
xwire_gate_dump5 gate_dump5 vss cparasitic c=5f
xwire_gate_out6 gate_out6 vss cparasitic c=5f
xwire_gate_dump6 gate_dump6 vss cparasitic c=5f

.ends gain_stage
