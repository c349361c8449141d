.subckt gain_stage src_p src_n ct vg pd g6 g5 g4 g3 g2 g1 g0 out_p out_n vdd vss

* COMMON-GATE PAIRS
* One unit is 2.17 um in two fingers; 92 units a side carry 1.25 mA, 6.2 uA/um.
* Segments are built only from this unit (m), because the kit model steers a device of
* another finger count differently at 28 GHz (its bulk resistance scales with ng/w).
* The switched segments sit up to a unit below their nominal shares. An output device
* that turns off takes its output admittance and about 3% of a unit's current with it,
* and between the real transformers 10, 8, 8, 7, 6, 6 and 5 units left the last step
* 0.35 dB too large. The counts were set at tt, ss_cold and ff_hot.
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

* OUTPUT BALANCE
* An on output device loads out with about 0.12 fF more than an off one, and the tuned
* output transformer turned that into about 1 deg of phase per gain step. Each segment
* therefore has a PMOS gate capacitor on out_p and out_n that inverts from its g_b line
* when the segment is dumped. While the segment is on, g_b sits at vdd and the capacitor
* stays off at every corner, which a gate on gate_out (vg, 0.36 to 0.84 V below vdd) did not.
* Gate area is 0.016 um2 per unit of the segment, W = 0.3 um and L at least 0.4 um, the
* kit's minimum, so segments 3 to 6 get slightly more than their share.
xbalance0_p out_p g0_b out_p vdd sg13_hv_pmos w=0.3u l=0.48u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbalance0_n out_n g0_b out_n vdd sg13_hv_pmos w=0.3u l=0.48u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbalance1_p out_p g1_b out_p vdd sg13_hv_pmos w=0.3u l=0.43u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbalance1_n out_n g1_b out_n vdd sg13_hv_pmos w=0.3u l=0.43u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbalance2_p out_p g2_b out_p vdd sg13_hv_pmos w=0.3u l=0.43u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbalance2_n out_n g2_b out_n vdd sg13_hv_pmos w=0.3u l=0.43u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbalance3_p out_p g3_b out_p vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbalance3_n out_n g3_b out_n vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbalance4_p out_p g4_b out_p vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbalance4_n out_n g4_b out_n vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbalance5_p out_p g5_b out_p vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbalance5_n out_n g5_b out_n vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbalance6_p out_p g6_b out_p vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbalance6_n out_n g6_b out_n vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* GATE DRIVERS
* Inverters from vg to vss. The 4 um PMOS (about 2.5 kohm) charges the widest gate line,
* about 100 fF for segment 0, in about 0.25 ns.
* segment 0
xinvert_p0 g0_b g0 vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvert_n0 g0_b g0 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrive_out_p0 gate_out0 g0 vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_out_n0 gate_out0 g0 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrive_dump_p0 gate_dump0 g0_b vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_dump_n0 gate_dump0 g0_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* segment 1
xinvert_p1 g1_b g1 vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvert_n1 g1_b g1 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrive_out_p1 gate_out1 g1 vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_out_n1 gate_out1 g1 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrive_dump_p1 gate_dump1 g1_b vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_dump_n1 gate_dump1 g1_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* segment 2
xinvert_p2 g2_b g2 vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvert_n2 g2_b g2 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrive_out_p2 gate_out2 g2 vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_out_n2 gate_out2 g2 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrive_dump_p2 gate_dump2 g2_b vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_dump_n2 gate_dump2 g2_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* segment 3
xinvert_p3 g3_b g3 vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvert_n3 g3_b g3 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrive_out_p3 gate_out3 g3 vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_out_n3 gate_out3 g3 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrive_dump_p3 gate_dump3 g3_b vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_dump_n3 gate_dump3 g3_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* segment 4
xinvert_p4 g4_b g4 vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvert_n4 g4_b g4 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrive_out_p4 gate_out4 g4 vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_out_n4 gate_out4 g4 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrive_dump_p4 gate_dump4 g4_b vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_dump_n4 gate_dump4 g4_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* segment 5
xinvert_p5 g5_b g5 vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvert_n5 g5_b g5 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrive_out_p5 gate_out5 g5 vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_out_n5 gate_out5 g5 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrive_dump_p5 gate_dump5 g5_b vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_dump_n5 gate_dump5 g5_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* segment 6
xinvert_p6 g6_b g6 vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvert_n6 g6_b g6 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrive_out_p6 gate_out6 g6 vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_out_n6 gate_out6 g6 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrive_dump_p6 gate_dump6 g6_b vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_dump_n6 gate_dump6 g6_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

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
* ct hold, a diode above vss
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
