.subckt gain_stage src_p src_n ct vg pd g6 g5 g4 g3 g2 g1 g0 out_p out_n vdd vss

* COMMON-GATE PAIRS
* One unit is 2.17 um in two fingers, 5 uA/um like the vg replica; 92 units a side carry 1 mA.
* Segments are built only from this unit (m), because the kit model steers a device of
* another finger count differently at 28 GHz (its bulk resistance scales with ng/w).
* Segment 1 has one unit less than its nominal share and the fixed segment one more.
* An off output device still passes about 3% of a unit's current, nearly out of phase,
* which made the steps about 1.04 dB with the nominal counts.
* Bulk is ct, not the source. A bulk on src would couple src to out through every
* drain junction and shrink the gain steps.

* fixed segment, 42 units
Xmfixed_p out_p vg src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=42 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
Xmfixed_n out_n vg src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=42 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u

* segment 0, 10 units
Xmout0_p out_p gate_out0 src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=10 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
Xmdump0_p vdd gate_dump0 src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=10 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
Xmout0_n out_n gate_out0 src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=10 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
Xmdump0_n vdd gate_dump0 src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=10 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u

* segment 1, 8 units
Xmout1_p out_p gate_out1 src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=8 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
Xmdump1_p vdd gate_dump1 src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=8 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
Xmout1_n out_n gate_out1 src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=8 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
Xmdump1_n vdd gate_dump1 src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=8 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u

* segment 2, 8 units
Xmout2_p out_p gate_out2 src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=8 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
Xmdump2_p vdd gate_dump2 src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=8 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
Xmout2_n out_n gate_out2 src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=8 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
Xmdump2_n vdd gate_dump2 src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=8 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u

* segment 3, 7 units
Xmout3_p out_p gate_out3 src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=7 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
Xmdump3_p vdd gate_dump3 src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=7 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
Xmout3_n out_n gate_out3 src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=7 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
Xmdump3_n vdd gate_dump3 src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=7 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u

* segment 4, 6 units
Xmout4_p out_p gate_out4 src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=6 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
Xmdump4_p vdd gate_dump4 src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=6 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
Xmout4_n out_n gate_out4 src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=6 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
Xmdump4_n vdd gate_dump4 src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=6 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u

* segment 5, 6 units
Xmout5_p out_p gate_out5 src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=6 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
Xmdump5_p vdd gate_dump5 src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=6 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
Xmout5_n out_n gate_out5 src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=6 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
Xmdump5_n vdd gate_dump5 src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=6 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u

* segment 6, 5 units
Xmout6_p out_p gate_out6 src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=5 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
Xmdump6_p vdd gate_dump6 src_p ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=5 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
Xmout6_n out_n gate_out6 src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=5 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u
Xmdump6_n vdd gate_dump6 src_n ct sg13_hv_nmos w=2.17u l=0.6u ng=2 m=5 as=0.7378p ad=0.4123p ps=5.7u pd=2.93u

* GATE DRIVERS
* Inverters from vg to vss. The 4 um PMOS (about 2.5 kohm) charges the widest gate line,
* about 100 fF for segment 0, in about 0.25 ns.
* segment 0
Xmpbar0 g0_b g0 vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmnbar0 g0_b g0 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmpout0 gate_out0 g0 vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmnout0 gate_out0 g0 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmpdump0 gate_dump0 g0_b vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmndump0 gate_dump0 g0_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* segment 1
Xmpbar1 g1_b g1 vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmnbar1 g1_b g1 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmpout1 gate_out1 g1 vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmnout1 gate_out1 g1 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmpdump1 gate_dump1 g1_b vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmndump1 gate_dump1 g1_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* segment 2
Xmpbar2 g2_b g2 vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmnbar2 g2_b g2 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmpout2 gate_out2 g2 vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmnout2 gate_out2 g2 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmpdump2 gate_dump2 g2_b vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmndump2 gate_dump2 g2_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* segment 3
Xmpbar3 g3_b g3 vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmnbar3 g3_b g3 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmpout3 gate_out3 g3 vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmnout3 gate_out3 g3 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmpdump3 gate_dump3 g3_b vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmndump3 gate_dump3 g3_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* segment 4
Xmpbar4 g4_b g4 vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmnbar4 g4_b g4 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmpout4 gate_out4 g4 vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmnout4 gate_out4 g4 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmpdump4 gate_dump4 g4_b vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmndump4 gate_dump4 g4_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* segment 5
Xmpbar5 g5_b g5 vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmnbar5 g5_b g5 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmpout5 gate_out5 g5 vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmnout5 gate_out5 g5 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmpdump5 gate_dump5 g5_b vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmndump5 gate_dump5 g5_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* segment 6
Xmpbar6 g6_b g6 vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmnbar6 g6_b g6 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmpout6 gate_out6 g6 vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmnout6 gate_out6 g6 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmpdump6 gate_dump6 g6_b vg vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmndump6 gate_dump6 g6_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* POWER-DOWN
* Gate lines that were high would float near one PMOS threshold once vg falls and let
* the common-gate devices leak from vdd, so pd clears every line.
Xmclear_out0 gate_out0 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmclear_dump0 gate_dump0 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmclear_out1 gate_out1 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmclear_dump1 gate_dump1 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmclear_out2 gate_out2 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmclear_dump2 gate_dump2 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmclear_out3 gate_out3 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmclear_dump3 gate_dump3 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmclear_out4 gate_out4 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmclear_dump4 gate_dump4 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmclear_out5 gate_out5 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmclear_dump5 gate_dump5 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmclear_out6 gate_out6 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmclear_dump6 gate_dump6 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ct hold, a diode above vss
Xmhold_diode ct ct hold vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmhold_switch hold pd vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
Xwire_src_p src_p vss cparasitic c=20f
Xwire_src_n src_n vss cparasitic c=20f
Xwire_out_p out_p vss cparasitic c=20f
Xwire_out_n out_n vss cparasitic c=20f
Xwire_vg vg vss cparasitic c=10f
Xwire_gate_out0 gate_out0 vss cparasitic c=5f
Xwire_gate_dump0 gate_dump0 vss cparasitic c=5f
Xwire_gate_out1 gate_out1 vss cparasitic c=5f
Xwire_gate_dump1 gate_dump1 vss cparasitic c=5f
Xwire_gate_out2 gate_out2 vss cparasitic c=5f
Xwire_gate_dump2 gate_dump2 vss cparasitic c=5f
Xwire_gate_out3 gate_out3 vss cparasitic c=5f
Xwire_gate_dump3 gate_dump3 vss cparasitic c=5f
Xwire_gate_out4 gate_out4 vss cparasitic c=5f
Xwire_gate_dump4 gate_dump4 vss cparasitic c=5f
Xwire_gate_out5 gate_out5 vss cparasitic c=5f
Xwire_gate_dump5 gate_dump5 vss cparasitic c=5f
Xwire_gate_out6 gate_out6 vss cparasitic c=5f
Xwire_gate_dump6 gate_dump6 vss cparasitic c=5f

.ends gain_stage
