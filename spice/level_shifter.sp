.subckt level_shifter in out out_b vddd vdd vss

* INPUT INVERTER ON VDDD
* sized to swing the 16 um pull-down gate in about 0.1 ns
Xmpi in_b in vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xmni in_b in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CROSS-COUPLED LATCH
* The pull-downs see only 1.08 V of gate drive at ss_cold (about 23 uA/um), against
* pull-ups at full gate drive (about 140 uA/um), so the ratio is 16:1 in width.
Xmnh hold_b in vss vss sg13_hv_nmos w=16u l=0.6u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u
Xmnl hold in_b vss vss sg13_hv_nmos w=16u l=0.6u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u
Xmph hold_b hold vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmpl hold hold_b vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT BUFFERS
* equal widths put the threshold low, which shortens the slow edge of the latch
Xmpo out hold_b vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmno out hold_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmpb out_b hold vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmnb out_b hold vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends level_shifter
