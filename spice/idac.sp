.subckt idac tail_i tail_q col_ip col_in col_qp col_qn iref en d6 d5 d4 d3 d2 d1 d0 vdd vss

* REFERENCE
* Unit sink is 1 um at L 0.6 um for 4.9 uA (half an LSB, 1.25 mA full scale). The diode sits behind its own
* cascode so that it runs at the same drain voltage as every DAC sink.
xref_casc iref vcasc ref_low vss sg13_hv_nmos w=16u l=0.6u ng=16 as=3.23p ad=3.23p ps=23.5u pd=23.5u ; 16 units, iref
xref ref_low iref vss vss sg13_hv_nmos w=16u l=0.6u ng=16 as=3.23p ad=3.23p ps=23.5u pd=23.5u

* CASCODE RAIL
xbias_sink bias_p iref vss vss sg13_hv_nmos w=2u l=0.6u ng=2 as=0.57p ad=0.57p ps=4.14u pd=4.14u ; 2 units
xbias_diode bias_p bias_p vdd vdd sg13_hv_pmos w=2u l=1.0u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias_out casc_top bias_p vdd vdd sg13_hv_pmos w=2u l=1.0u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The rail must be up before iref arrives, else the reference cascode is off, the gate line
* overshoots and the tails see a current spike. An unreferenced start current lifts it.
xcasc_start casc_top window_b vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; tens of uA, only in the start window
xbias_park bias_p powerdown_b vdd vdd sg13_hv_pmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcasc_follow_rep casc_top casc_top casc_rep vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; replica of the follower
xcasc_level casc_rep casc_rep vss vss sg13_hv_nmos w=0.42u l=0.6u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; sets the sink drains near 0.26 V
xcasc_follow vdd casc_top vcasc vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; drives 0.7 pF of switch and cascode gates
* A sink mirrored from the gate line would latch this rail low with the gate line high.
xcasc_load vcasc vss vss rppd w=0.5u l=134u ; about 68 kohm, about 17 uA at 1.13 V

* GATE PRECHARGE
* For 2 ns after en rises the helper follower lifts the gate line to the Vgs of a sink at
* about a fifth of its density, before iref arrives. It and the vcasc start current are
* unreferenced, so both are switched off after that window. A higher level makes the tails
* overshoot at ss_cold.
xhelp_source help_top window_b vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tens of uA, unreferenced
xhelp_rep help_top help_top help_mid vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhelp_level help_mid help_mid vss vss sg13_hv_nmos w=56u l=0.6u ng=14 as=11.3p ad=11.3p ps=65.2u pd=65.2u ; about a fifth of the sink density at tt
xhelp vdd help_top iref vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.8 pF of gate line

* ENABLE AND OFF DELAY
* The sinks keep running for about 2 ns after en falls, so the tails pull the emitters down
* after the bases; only then are the gate line and the cascode rail grounded.
xen_inv_n enable_b en vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xen_inv_p enable_b en vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdelay_res enable_b delay_rc vss rppd w=0.5u l=29u ; 15 kohm
xdelay_cap delay_rc vss cap_cmim w=11.5u l=11.5u ; 200 fF, 3 ns with the resistor
xdel_inv_n enable_late delay_rc vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdel_inv_p enable_late delay_rc vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnor_na powerdown en vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnor_nb powerdown enable_late vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnor_pa nor_mid en vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnor_pb powerdown enable_late nor_mid vdd sg13_hv_pmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpd_inv_n powerdown_b powerdown vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd_inv_p powerdown_b powerdown vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwin_na window enable_b vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xwin_nb window enable_late vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xwin_pa win_mid enable_b vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwin_pb window enable_late win_mid vdd sg13_hv_pmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwin_inv_n window_b window vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xwin_inv_p window_b window vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_clamp iref powerdown vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcasc_clamp vcasc powerdown vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtop_clamp casc_top powerdown vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhelp_clamp help_top window_b vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* When vcasc falls the steering switches' gate overlap pulls the floating tails to about
* -0.4 V, which forward-biases every switch drain for tens of ns. The tails are held at vss
* from the same edge.
xtail_clamp_i tail_i powerdown vss vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sinks the switches' gate charge
xtail_clamp_q tail_q powerdown vss vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sinks the switches' gate charge
* The collector nodes float in power-down too, and the complement cascodes' gates pull
* them to -0.2 to -0.4 V through the switches that are on. A small switch on each holds
* it at vss; its drain costs about 0.1 GHz of the quads' pole at ss_cold.
xcol_clamp_ip col_ip powerdown vss vss sg13_hv_nmos w=0.35u l=0.6u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xcol_clamp_in col_in powerdown vss vss sg13_hv_nmos w=0.35u l=0.6u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xcol_clamp_qp col_qp powerdown vss vss sg13_hv_nmos w=0.35u l=0.6u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xcol_clamp_qn col_qn powerdown vss vss sg13_hv_nmos w=0.35u l=0.6u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u

* TAIL DAC
* The steering pair is the cascode: its gate goes to vcasc or to vss, so every sink of both
* DACs sits at the same drain voltage whatever the code.
xtail_sink0 tail_node0 iref vss vss sg13_hv_nmos w=2u l=0.6u ng=2 as=0.57p ad=0.57p ps=4.14u pd=4.14u ; 2 units
xtail_sw_i0 tail_i steer_i0 tail_node0 vss sg13_hv_nmos w=2u l=0.6u ng=2 as=0.57p ad=0.57p ps=4.14u pd=4.14u
xtail_sw_q0 tail_q steer_q0 tail_node0 vss sg13_hv_nmos w=2u l=0.6u ng=2 as=0.57p ad=0.57p ps=4.14u pd=4.14u
xtail_sink1 tail_node1 iref vss vss sg13_hv_nmos w=4u l=0.6u ng=4 as=0.95p ad=0.95p ps=6.9u pd=6.9u ; 4 units
xtail_sw_i1 tail_i steer_i1 tail_node1 vss sg13_hv_nmos w=4u l=0.6u ng=4 as=0.95p ad=0.95p ps=6.9u pd=6.9u
xtail_sw_q1 tail_q steer_q1 tail_node1 vss sg13_hv_nmos w=4u l=0.6u ng=4 as=0.95p ad=0.95p ps=6.9u pd=6.9u
xtail_sink2 tail_node2 iref vss vss sg13_hv_nmos w=8u l=0.6u ng=8 as=1.71p ad=1.71p ps=12.4u pd=12.4u ; 8 units
xtail_sw_i2 tail_i steer_i2 tail_node2 vss sg13_hv_nmos w=8u l=0.6u ng=8 as=1.71p ad=1.71p ps=12.4u pd=12.4u
xtail_sw_q2 tail_q steer_q2 tail_node2 vss sg13_hv_nmos w=8u l=0.6u ng=8 as=1.71p ad=1.71p ps=12.4u pd=12.4u
xtail_sink3 tail_node3 iref vss vss sg13_hv_nmos w=16u l=0.6u ng=16 as=3.23p ad=3.23p ps=23.5u pd=23.5u ; 16 units
xtail_sw_i3 tail_i steer_i3 tail_node3 vss sg13_hv_nmos w=16u l=0.6u ng=16 as=3.23p ad=3.23p ps=23.5u pd=23.5u
xtail_sw_q3 tail_q steer_q3 tail_node3 vss sg13_hv_nmos w=16u l=0.6u ng=16 as=3.23p ad=3.23p ps=23.5u pd=23.5u
xtail_sink4 tail_node4 iref vss vss sg13_hv_nmos w=32u l=0.6u ng=32 as=6.27p ad=6.27p ps=45.5u pd=45.5u ; 32 units
xtail_sw_i4 tail_i steer_i4 tail_node4 vss sg13_hv_nmos w=32u l=0.6u ng=32 as=6.27p ad=6.27p ps=45.5u pd=45.5u
xtail_sw_q4 tail_q steer_q4 tail_node4 vss sg13_hv_nmos w=32u l=0.6u ng=32 as=6.27p ad=6.27p ps=45.5u pd=45.5u
xtail_sink5 tail_node5 iref vss vss sg13_hv_nmos w=64u l=0.6u ng=64 as=12.3p ad=12.3p ps=89.7u pd=89.7u ; 64 units
xtail_sw_i5 tail_i steer_i5 tail_node5 vss sg13_hv_nmos w=64u l=0.6u ng=64 as=12.3p ad=12.3p ps=89.7u pd=89.7u
xtail_sw_q5 tail_q steer_q5 tail_node5 vss sg13_hv_nmos w=64u l=0.6u ng=64 as=12.3p ad=12.3p ps=89.7u pd=89.7u
xtail_sink6 tail_node6 iref vss vss sg13_hv_nmos w=128u l=0.6u ng=128 as=24.5p ad=24.5p ps=178u pd=178u ; 128 units
xtail_sw_i6 tail_i steer_i6 tail_node6 vss sg13_hv_nmos w=128u l=0.6u ng=128 as=24.5p ad=24.5p ps=178u pd=178u
xtail_sw_q6 tail_q steer_q6 tail_node6 vss sg13_hv_nmos w=128u l=0.6u ng=128 as=24.5p ad=24.5p ps=178u pd=178u

* COMPLEMENT DAC
* Each half has its own cascode at the tail switches' density and a small triode switch,
* which keeps the collector nodes light.
xcomp_sink_p0 comp_low_p0 iref vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 units
xcomp_casc_p0 comp_high_p0 vcasc comp_low_p0 vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcomp_sw_qp0 col_qp d0 comp_high_p0 vss sg13_hv_nmos w=0.35u l=0.6u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xcomp_sw_ip0 col_ip code_b0 comp_high_p0 vss sg13_hv_nmos w=0.35u l=0.6u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xcomp_sink_n0 comp_low_n0 iref vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 units
xcomp_casc_n0 comp_high_n0 vcasc comp_low_n0 vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcomp_sw_qn0 col_qn d0 comp_high_n0 vss sg13_hv_nmos w=0.35u l=0.6u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xcomp_sw_in0 col_in code_b0 comp_high_n0 vss sg13_hv_nmos w=0.35u l=0.6u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xcomp_sink_p1 comp_low_p1 iref vss vss sg13_hv_nmos w=2u l=0.6u ng=2 as=0.57p ad=0.57p ps=4.14u pd=4.14u ; 2 units
xcomp_casc_p1 comp_high_p1 vcasc comp_low_p1 vss sg13_hv_nmos w=2u l=0.6u ng=2 as=0.57p ad=0.57p ps=4.14u pd=4.14u
xcomp_sw_qp1 col_qp d1 comp_high_p1 vss sg13_hv_nmos w=0.35u l=0.6u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xcomp_sw_ip1 col_ip code_b1 comp_high_p1 vss sg13_hv_nmos w=0.35u l=0.6u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xcomp_sink_n1 comp_low_n1 iref vss vss sg13_hv_nmos w=2u l=0.6u ng=2 as=0.57p ad=0.57p ps=4.14u pd=4.14u ; 2 units
xcomp_casc_n1 comp_high_n1 vcasc comp_low_n1 vss sg13_hv_nmos w=2u l=0.6u ng=2 as=0.57p ad=0.57p ps=4.14u pd=4.14u
xcomp_sw_qn1 col_qn d1 comp_high_n1 vss sg13_hv_nmos w=0.35u l=0.6u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xcomp_sw_in1 col_in code_b1 comp_high_n1 vss sg13_hv_nmos w=0.35u l=0.6u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xcomp_sink_p2 comp_low_p2 iref vss vss sg13_hv_nmos w=4u l=0.6u ng=4 as=0.95p ad=0.95p ps=6.9u pd=6.9u ; 4 units
xcomp_casc_p2 comp_high_p2 vcasc comp_low_p2 vss sg13_hv_nmos w=4u l=0.6u ng=4 as=0.95p ad=0.95p ps=6.9u pd=6.9u
xcomp_sw_qp2 col_qp d2 comp_high_p2 vss sg13_hv_nmos w=0.35u l=0.6u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xcomp_sw_ip2 col_ip code_b2 comp_high_p2 vss sg13_hv_nmos w=0.35u l=0.6u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xcomp_sink_n2 comp_low_n2 iref vss vss sg13_hv_nmos w=4u l=0.6u ng=4 as=0.95p ad=0.95p ps=6.9u pd=6.9u ; 4 units
xcomp_casc_n2 comp_high_n2 vcasc comp_low_n2 vss sg13_hv_nmos w=4u l=0.6u ng=4 as=0.95p ad=0.95p ps=6.9u pd=6.9u
xcomp_sw_qn2 col_qn d2 comp_high_n2 vss sg13_hv_nmos w=0.35u l=0.6u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xcomp_sw_in2 col_in code_b2 comp_high_n2 vss sg13_hv_nmos w=0.35u l=0.6u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xcomp_sink_p3 comp_low_p3 iref vss vss sg13_hv_nmos w=8u l=0.6u ng=8 as=1.71p ad=1.71p ps=12.4u pd=12.4u ; 8 units
xcomp_casc_p3 comp_high_p3 vcasc comp_low_p3 vss sg13_hv_nmos w=8u l=0.6u ng=8 as=1.71p ad=1.71p ps=12.4u pd=12.4u
xcomp_sw_qp3 col_qp d3 comp_high_p3 vss sg13_hv_nmos w=0.35u l=0.6u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xcomp_sw_ip3 col_ip code_b3 comp_high_p3 vss sg13_hv_nmos w=0.35u l=0.6u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xcomp_sink_n3 comp_low_n3 iref vss vss sg13_hv_nmos w=8u l=0.6u ng=8 as=1.71p ad=1.71p ps=12.4u pd=12.4u ; 8 units
xcomp_casc_n3 comp_high_n3 vcasc comp_low_n3 vss sg13_hv_nmos w=8u l=0.6u ng=8 as=1.71p ad=1.71p ps=12.4u pd=12.4u
xcomp_sw_qn3 col_qn d3 comp_high_n3 vss sg13_hv_nmos w=0.35u l=0.6u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xcomp_sw_in3 col_in code_b3 comp_high_n3 vss sg13_hv_nmos w=0.35u l=0.6u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xcomp_sink_p4 comp_low_p4 iref vss vss sg13_hv_nmos w=16u l=0.6u ng=16 as=3.23p ad=3.23p ps=23.5u pd=23.5u ; 16 units
xcomp_casc_p4 comp_high_p4 vcasc comp_low_p4 vss sg13_hv_nmos w=16u l=0.6u ng=16 as=3.23p ad=3.23p ps=23.5u pd=23.5u
xcomp_sw_qp4 col_qp d4 comp_high_p4 vss sg13_hv_nmos w=0.48u l=0.6u ng=1 as=0.163p ad=0.163p ps=1.64u pd=1.64u
xcomp_sw_ip4 col_ip code_b4 comp_high_p4 vss sg13_hv_nmos w=0.48u l=0.6u ng=1 as=0.163p ad=0.163p ps=1.64u pd=1.64u
xcomp_sink_n4 comp_low_n4 iref vss vss sg13_hv_nmos w=16u l=0.6u ng=16 as=3.23p ad=3.23p ps=23.5u pd=23.5u ; 16 units
xcomp_casc_n4 comp_high_n4 vcasc comp_low_n4 vss sg13_hv_nmos w=16u l=0.6u ng=16 as=3.23p ad=3.23p ps=23.5u pd=23.5u
xcomp_sw_qn4 col_qn d4 comp_high_n4 vss sg13_hv_nmos w=0.48u l=0.6u ng=1 as=0.163p ad=0.163p ps=1.64u pd=1.64u
xcomp_sw_in4 col_in code_b4 comp_high_n4 vss sg13_hv_nmos w=0.48u l=0.6u ng=1 as=0.163p ad=0.163p ps=1.64u pd=1.64u
xcomp_sink_p5 comp_low_p5 iref vss vss sg13_hv_nmos w=32u l=0.6u ng=32 as=6.27p ad=6.27p ps=45.5u pd=45.5u ; 32 units
xcomp_casc_p5 comp_high_p5 vcasc comp_low_p5 vss sg13_hv_nmos w=32u l=0.6u ng=32 as=6.27p ad=6.27p ps=45.5u pd=45.5u
xcomp_sw_qp5 col_qp d5 comp_high_p5 vss sg13_hv_nmos w=0.96u l=0.6u ng=1 as=0.326p ad=0.326p ps=2.6u pd=2.6u
xcomp_sw_ip5 col_ip code_b5 comp_high_p5 vss sg13_hv_nmos w=0.96u l=0.6u ng=1 as=0.326p ad=0.326p ps=2.6u pd=2.6u
xcomp_sink_n5 comp_low_n5 iref vss vss sg13_hv_nmos w=32u l=0.6u ng=32 as=6.27p ad=6.27p ps=45.5u pd=45.5u ; 32 units
xcomp_casc_n5 comp_high_n5 vcasc comp_low_n5 vss sg13_hv_nmos w=32u l=0.6u ng=32 as=6.27p ad=6.27p ps=45.5u pd=45.5u
xcomp_sw_qn5 col_qn d5 comp_high_n5 vss sg13_hv_nmos w=0.96u l=0.6u ng=1 as=0.326p ad=0.326p ps=2.6u pd=2.6u
xcomp_sw_in5 col_in code_b5 comp_high_n5 vss sg13_hv_nmos w=0.96u l=0.6u ng=1 as=0.326p ad=0.326p ps=2.6u pd=2.6u
xcomp_sink_p6 comp_low_p6 iref vss vss sg13_hv_nmos w=64u l=0.6u ng=64 as=12.3p ad=12.3p ps=89.7u pd=89.7u ; 64 units
xcomp_casc_p6 comp_high_p6 vcasc comp_low_p6 vss sg13_hv_nmos w=64u l=0.6u ng=64 as=12.3p ad=12.3p ps=89.7u pd=89.7u
xcomp_sw_qp6 col_qp d6 comp_high_p6 vss sg13_hv_nmos w=1.92u l=0.6u ng=1 as=0.653p ad=0.653p ps=4.52u pd=4.52u
xcomp_sw_ip6 col_ip code_b6 comp_high_p6 vss sg13_hv_nmos w=1.92u l=0.6u ng=1 as=0.653p ad=0.653p ps=4.52u pd=4.52u
xcomp_sink_n6 comp_low_n6 iref vss vss sg13_hv_nmos w=64u l=0.6u ng=64 as=12.3p ad=12.3p ps=89.7u pd=89.7u ; 64 units
xcomp_casc_n6 comp_high_n6 vcasc comp_low_n6 vss sg13_hv_nmos w=64u l=0.6u ng=64 as=12.3p ad=12.3p ps=89.7u pd=89.7u
xcomp_sw_qn6 col_qn d6 comp_high_n6 vss sg13_hv_nmos w=1.92u l=0.6u ng=1 as=0.653p ad=0.653p ps=4.52u pd=4.52u
xcomp_sw_in6 col_in code_b6 comp_high_n6 vss sg13_hv_nmos w=1.92u l=0.6u ng=1 as=0.653p ad=0.653p ps=4.52u pd=4.52u

* STEERING DRIVERS
* Plain NMOS pull-ups pass vcasc in full because their gates swing to vdd.
xcode_inv_n0 code_b0 d0 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcode_inv_p0 code_b0 d0 vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsteer_i_up0 vcasc d0 steer_i0 vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsteer_i_dn0 steer_i0 code_b0 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsteer_q_up0 vcasc code_b0 steer_q0 vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsteer_q_dn0 steer_q0 d0 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcode_inv_n1 code_b1 d1 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcode_inv_p1 code_b1 d1 vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsteer_i_up1 vcasc d1 steer_i1 vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsteer_i_dn1 steer_i1 code_b1 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsteer_q_up1 vcasc code_b1 steer_q1 vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsteer_q_dn1 steer_q1 d1 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcode_inv_n2 code_b2 d2 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcode_inv_p2 code_b2 d2 vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsteer_i_up2 vcasc d2 steer_i2 vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsteer_i_dn2 steer_i2 code_b2 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsteer_q_up2 vcasc code_b2 steer_q2 vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsteer_q_dn2 steer_q2 d2 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcode_inv_n3 code_b3 d3 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcode_inv_p3 code_b3 d3 vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsteer_i_up3 vcasc d3 steer_i3 vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsteer_i_dn3 steer_i3 code_b3 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsteer_q_up3 vcasc code_b3 steer_q3 vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsteer_q_dn3 steer_q3 d3 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcode_inv_n4 code_b4 d4 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcode_inv_p4 code_b4 d4 vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsteer_i_up4 vcasc d4 steer_i4 vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsteer_i_dn4 steer_i4 code_b4 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsteer_q_up4 vcasc code_b4 steer_q4 vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsteer_q_dn4 steer_q4 d4 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcode_inv_n5 code_b5 d5 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcode_inv_p5 code_b5 d5 vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsteer_i_up5 vcasc d5 steer_i5 vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsteer_i_dn5 steer_i5 code_b5 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsteer_q_up5 vcasc code_b5 steer_q5 vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsteer_q_dn5 steer_q5 d5 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcode_inv_n6 code_b6 d6 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcode_inv_p6 code_b6 d6 vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsteer_i_up6 vcasc d6 steer_i6 vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsteer_i_dn6 steer_i6 code_b6 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsteer_q_up6 vcasc code_b6 steer_q6 vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsteer_q_dn6 steer_q6 d6 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE ESTIMATES
xwire_gate iref vss cparasitic c=30f
xwire_casc vcasc vss cparasitic c=30f
xwire_tail_i tail_i vss cparasitic c=20f
xwire_tail_q tail_q vss cparasitic c=20f
xwire_col_ip col_ip vss cparasitic c=5f
xwire_col_in col_in vss cparasitic c=5f
xwire_col_qp col_qp vss cparasitic c=5f
xwire_col_qn col_qn vss cparasitic c=5f
.ends idac
