.subckt level_shifter in out out_b vddd vdd vss

* INPUT INVERTERS ON VDDD
* Both drive the sources of the 16 um pull-downs and sink their current. Their NMOS are
* twice the PMOS width because every 0.1 V left on a source is lost from the pull-down's
* 1.08 V of gate drive at ss_cold.
xinput_p in_b in vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xinput_n in_b in vss vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1 as=2.04p ad=1.52p ps=14.04u pd=9.52u ; the source of the 16 um pull-down
xbuffer_p in_buf in_b vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xbuffer_n in_buf in_b vss vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1 as=2.04p ad=1.52p ps=14.04u pd=9.52u ; the source of the 16 um pull-down

* CROSS-COUPLED LATCH
* The pull-downs have their gates on vddd and are switched from the source. Driven at the
* gate, their overlap capacitance coupled each input edge onto the latch nodes, which
* reached 0.2 V above vdd and 0.5 V below vss. They still see 1.08 V of gate drive at
* ss_cold (about 23 uA/um), against pull-ups at full gate drive (about 140 uA/um), so the
* ratio stays 16:1 in width.
xpull_hold_b hold_b vddd in_b vss sg13_hv_nmos w=16u l=0.6u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xpull_hold hold vddd in_buf vss sg13_hv_nmos w=16u l=0.6u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xlatch_hold_b hold_b hold vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlatch_hold hold hold_b vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* The channel charge drawn as a pull-down turns on lifts its still-high drain by about
* 0.16 V at ff_hot. A 5 fF MIM from the falling source cancels it.
xcancel_hold in_buf hold cap_cmim w=1.8u l=1.8u ; 5 fF
xcancel_hold_b in_b hold_b cap_cmim w=1.8u l=1.8u ; 5 fF

* OUTPUT BUFFERS
* Equal widths put the threshold low, which shortens the slow edge of the latch. 2 um
* drive the enable gates of bias and idac from the en shifter.
xout_p out hold_b vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xout_n out hold_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xout_b_p out_b hold vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xout_b_n out_b hold vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends level_shifter
