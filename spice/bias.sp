.subckt bias en vdd vss iref vb vqh vql vg pd

* ENABLE LOGIC
xen_inv_n enable_b en vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the clamps
xen_inv_p enable_b en vdd vdd sg13_hv_pmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpd_inv_n pd en vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd_inv_p pd en vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* KICK PULSE
* For about 1 ns after en rises, pgate and the sense gate are pulled past their final levels.
* Both are diode nodes, so their diodes pull them back within a fraction of a nanosecond.
xkick_res enable_b kick_rc vss rppd w=0.5u l=9.7u ; 5 kohm
xkick_cap kick_rc vss cap_cmim w=8.1u l=8.1u ; 100 fF
xkick_late_n kick_late kick_rc vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkick_late_p kick_late kick_rc vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkick_na kick enable_b vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkick_nb kick kick_late vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkick_pa kick_mid enable_b vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkick_pb kick kick_late kick_mid vdd sg13_hv_pmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkick_pgate pgate kick vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, a stronger one overshoots the stack
xkick_vg_in vg_in kick vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; from its parked level at vdd

* iref is held back about 4 ns after en rises and cut as soon as en falls
xrelease_res enable_b release_rc vss rppd w=0.5u l=29u ; 15 kohm
xrelease_cap release_rc vss cap_cmim w=11.5u l=11.5u ; 200 fF, about 4 ns to iref with the inverters
xlate_inv_n enable_late release_rc vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlate_inv_p enable_late release_rc vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_na release_b en nand_mid vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_nb nand_mid enable_late vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_pa release_b en vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_pb release_b enable_late vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwindow_na start_window enable_b vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xwindow_nb start_window enable_late vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xwindow_pa window_mid enable_b vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwindow_pb start_window enable_late window_mid vdd sg13_hv_pmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* MASTER CURRENT
* 40 uA from (vdd - Vsg) across rppd, so every I.R drop below scales with vdd and not with the
* resistor corner. The iref it sets moves about +/-20% over the corners.
xmaster_diode pgate pgate vdd vdd sg13_hv_pmos w=8u l=0.6u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmaster_res pgate master_low vss rppd w=0.5u l=110u ; 57 kohm
xmaster_switch master_low en vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmaster_park pgate en vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xiref_switch iref release_b iref_high vdd sg13_hv_pmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xstack_out stack_mid pgate vdd vdd sg13_hv_pmos w=8u l=0.6u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; 40 uA, the reference stack
xrail_out rail_top pgate vdd vdd sg13_hv_pmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 20 uA, the rail branch
xvg_out vg_rep pgate vdd vdd sg13_hv_pmos w=6u l=0.6u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u ; 30 uA
xsink_out ngate pgate vdd vdd sg13_hv_pmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 20 uA

* CORE CURRENT
* The quads' gm is I/VT, so iref is PTAT: VT ln 8 across rppd from two npn13G2 at a
* density ratio of 8. The diode PMOS sits on the degenerated side, which makes the loop
* gain 1/(1 + ln 8) at the working point and above 1 near zero current, so the zero
* state is not stable. A small start current from the master keeps gmin stepping and
* wake-up off it.
xptat_diode ptat_gate ptat_gate vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 uA
xptat_cascode ptat_gate stack_mid ptat_collector vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds the Nx=8 collector near 1.3 V, under the 1.5 V VCE limit
xptat_wide ptat_collector ptat_base ptat_emitter vss npn13G2 Nx=8
xptat_res ptat_emitter vss vss rppd w=1u l=21.3u ; 5.5 kohm, VT ln 8 at 10 uA
xptat_mirror ptat_base ptat_gate vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 uA
xptat_unit ptat_base ptat_base vss vss npn13G2 Nx=1
xptat_start ptat_base pgate vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 0.5 uA, 5% of the unit's current
xptat_kick ptat_gate kick vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xptat_park ptat_gate en vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* In power-down the wide HBT's collector and base are otherwise held by nothing. Without
* these the enable bench's power-down operating point at ss_cold failed on the wide HBT.
xptat_clamp_collector ptat_collector enable_b vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; smallest switch: it carries only leakage
xptat_clamp_base ptat_base enable_b vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; smallest switch: it carries only leakage

* Two fifths of iref are PTAT and the rest follows the master. A whole PTAT iref lifts
* the quads' pole at ss_hot from 24.4 to 30.3 GHz, but at ss_cold it takes the current 13%
* below the master's and the pole falls from 37.3 to 33.1 GHz, under its 35 GHz (vm_core
* block bench, scratch runs). Half and half left ss_cold 0.4 GHz over.
xiref_ptat iref_high ptat_gate vdd vdd sg13_hv_pmos w=6.2u l=0.6u ng=2 as=1.5p ad=1.5p ps=10.4u pd=10.4u ; about 3 units, 31 uA at tt
xiref_master iref_high pgate vdd vdd sg13_hv_pmos w=9.4u l=0.6u ng=2 as=2.2p ad=2.2p ps=14.9u pd=14.9u ; 47 uA, 79 uA in all and 0.62 mA a collector node at tt

* follower pull-downs
xsink_diode ngate ngate vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_vb vb ngate vss vss sg13_hv_nmos w=6u l=0.6u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u ; 60 uA: the follower's 40 uA and the rail branch's 20 uA
xsink_vqh vqh ngate vss vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 40 uA
xsink_vql vql ngate vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 20 uA
xsink_loop loop_gate ngate vss vss sg13_hv_nmos w=8u l=0.6u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; 80 uA, 200 uA from the pass device when vg dips
xsink_level vg_in ngate vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 10 uA

* BASE RAILS
* The reference stack gives vb = 0.48 V + VBE through an isolated NMOS follower (bulk to
* source) whose Vgs its diode replicates at 1.25 uA/um, and vql through a narrower one.
* The rail branch stands on vb itself: its diode, at the vqh follower's 5 uA/um, and its
* resistor put the vqh and vg_base followers' gate 0.72 V above vb's, so vqh = vb + 0.69 V
* and vg's replica stand on vb. While vb charges the polyphase filter at wake-up, the quad rails and the
* gain-stage gates therefore come up behind it. With vqh on the reference stack, vqh
* overshot while vb was still 0.4 V low and the IDAC, already released, pulled a tail to
* ground: a pair saw 1.53 V with ff devices at -40 C and 3.465 V (failure note on the HBT
* overstress at wake-up, cold and high supply).
* The HBT runs at 40 uA, about half a quad unit's 78 uA, so the tail sits about
* VT ln(1.9) below the bottom resistor's drop. With 0.46 V the tail DAC's switches at
* ss_hot came out of triode only as vb crept up its last 60 mV; 0.48 V holds vb where
* 0.50 V did when the stack's current source sat near the edge of saturation.
xstack_follow_rep stack_mid stack_mid vb_rep vb_rep sg13_hv_nmos w=32u l=0.6u ng=8 as=5.6p ad=5.6p ps=40u pd=40u ; 40 uA, the vb follower's 1.25 uA/um
xstack_hbt vb_rep vb_rep stack_low vss npn13G2 Nx=1
xstack_res_low stack_low vss vss rppd w=0.5u l=23u ; 12.0 kohm, 0.48 V
xrail_res rail_top rail_mid vss rppd w=0.5u l=68.9u ; 35.9 kohm, 0.72 V: vqh - vb of 0.69 V with the followers' load
xrail_diode rail_mid rail_mid vb vb sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 20 uA into vb, the vqh follower's 5 uA/um

* vb charges the polyphase filter's 1 pF input couplings through its bias resistors, and
* its last tens of mV go at the follower's gm. The follower is four times wide, at 1.25
* uA/um, for about twice the gm of one at 5 uA/um: vb comes within 1% in 17 to 23 ns
* instead of 24 to 26 in the bias block bench, and vg, which now stands on vb, with it.
* A 200 uA follower did it faster, but with vqh and vg on the reference stack it let the
* interstage centre tap come up ahead of the quad rails, and a quad HBT saw 1.53 V.
xfollow_vqh vdd rail_top vqh vqh sg13_hv_nmos w=8u l=0.6u ng=2 as=2.28p ad=2.28p ps=13.1u pd=13.1u ; 40 uA at the rail diode's density
xfollow_vb vdd stack_mid vb vb sg13_hv_nmos w=32u l=0.6u ng=8 as=5.6p ad=5.6p ps=40u pd=40u ; 40 uA at the replica's density
* vql's follower runs at 5 uA/um, so vql sits 0.15 V below vb. Four times wide, at the
* replica's density, it left state_step_gain at -6.42 dB at ss_cold against -6.46 dB.
xfollow_vql vdd stack_mid vql vql sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 20 uA

* GAIN-STAGE GATE RAIL
* Replica: an isolated NMOS at the gain stage's 6 uA/um standing on a copy of vqh from the
* rail branch, so the quad collectors sit one VBE above the quad emitters. A resistor-referenced 1.85 V base
* scaled with vdd and left the quads 0.45 V at ss_cold.
xvg_rep vg_rep vg_rep vg_base vg_base sg13_hv_nmos w=3.3u l=0.6u ng=1 as=1.12p ad=1.12p ps=7.28u pd=7.28u ; 20 uA, 6 uA/um like the gain stage
xfollow_vg_base vdd rail_top vg_base vg_base sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 uA of its own
xsink_vg_base vg_base ngate vss vss sg13_hv_nmos w=3u l=0.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 30 uA, takes the replica's 20 uA too
* With vg_base on the rail branch, vg overshot its 0.5% band after the 0.52 pC kick at tt;
* 150 fF on vg_base held it but slowed vg's start at ss_hot past 20 ns.
xhold_vg_base vg_base vss cap_cmim w=7u l=7u ; 75 fF, holds the replica's base while vg is kicked
xvg_level vg_in vg_in vg_rep vdd sg13_hv_pmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 uA, the sense PMOS's density

* No NMOS follower fits under vdd here, so vg is a flipped voltage follower: the sense PMOS
* runs at the level PMOS's density and the pass PMOS closes the loop through loop_gate.
* The mirror diode on loop_gate sets the loop gain to 2.5 and, with the 1 pF reservoir
* below, puts the dominant pole at vg. When the gain lines draw their 0.52 pC, the sense
* PMOS lets go, the whole 80 uA sink flows in the diode and the pass device adds 2.5 times
* that; the first cut (gain 2, 40 uA) could add only 80 uA, and with the 1.47 pC that the
* gain lines drew when they swung to vss it left vg 2.5 V down for tens of ns. Gains of 3
* to 16 and sinks of 40 to 100 uA, with reservoirs of 0.6 to 8.6 pF, either rang past the
* 0.5% window or came back later (bias block bench at tt, ss_cold and ff_hot, scratch
* runs). The diode is switched out during the start window, so vg charges through the
* whole pass device.
xvg_sense loop_gate vg_in vg vdd sg13_hv_pmos w=11.4u l=0.6u ng=2 as=2.71p ad=2.71p ps=21.5u pd=21.5u ; 57 uA, the level PMOS's density
xvg_pass vg loop_gate vdd vdd sg13_hv_pmos w=16u l=0.6u ng=4 as=3.8p ad=3.8p ps=25.5u pd=25.5u ; 57 uA, 2.5 times the diode; wide for the 0.36 V of headroom at ss_cold
xvg_mirror loop_drain loop_gate vdd vdd sg13_hv_pmos w=6.4u l=0.6u ng=1 as=2.18p ad=2.18p ps=13.5u pd=13.5u ; 23 uA, loop gain of 2.5
xvg_mirror_switch loop_gate start_window loop_drain vdd sg13_hv_pmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drain side, no mirror error

* Until iref is released the sense gate is pulled a little below its final level, so vg
* comes up from below. Without it vg_in falls from its parked level at 10 uA and vg
* overshoots to near vdd, then creeps back at the sense current.
xvg_in_hold vg_in start_window vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 10 uA

* POWER-DOWN
xpark_loop loop_gate en vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpark_ngate ngate enable_b vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpark_rail rail_top enable_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpark_mid stack_mid enable_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpark_vg_rep vg_rep enable_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the sense gate is parked high, else the sense PMOS conducts backwards and opens the pass device
xpark_vg_in vg_in en vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclamp_vb vb enable_b vss vss sg13_hv_nmos w=10u l=0.6u ng=2 as=1.9p ad=1.9p ps=15.1u pd=15.1u
xclamp_vqh vqh enable_b vss vss sg13_hv_nmos w=10u l=0.6u ng=2 as=1.9p ad=1.9p ps=15.1u pd=15.1u
xclamp_vql vql enable_b vss vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xclamp_vg vg enable_b vss vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* WIRE ESTIMATES
xwire_vb vb vss cparasitic c=20f
xwire_vqh vqh vss cparasitic c=20f
xwire_vql vql vss cparasitic c=20f
xwire_vg vg vss cparasitic c=20f
* vg reservoir: the gain lines draw 0.52 pC when all seven switch, which leaves a dip of
* about 300 mV on the 1.6 pF at vg instead of about 800 mV on the 0.6 pF of gates and wires.
* Every gain-stage gate that is on sits on vg, so a dip moves them together and the
* segments keep their shares. A larger reservoir held the dip lower but slowed vg at wake-up (1.8 pF
* instead of 1.0 pF took vg_settle at ss_cold from 14 to 27 ns, scratch runs).
xreserve_vg vg vss cap_cmim w=25.5u l=25.5u ; 1.0 pF
xwire_iref iref vss cparasitic c=20f
xwire_pgate pgate vss cparasitic c=10f
.ends bias
