.subckt ppf rfin_p rfin_n vb ip in qp qn vss

* INPUT COUPLING
* 1 pF: 6 ohm at 28 GHz
xcouple_p rfin_p drive_p cap_cmim w=26u l=26u
xcouple_n rfin_n drive_n cap_cmim w=26u l=26u
xwire_drive_p drive_p vss cparasitic c=5f
xwire_drive_n drive_n vss cparasitic c=5f

* STAGE 1
* 100 ohm and 62 fF: 25.8 GHz
xstage1_res0 drive_p mid_0 vss rppd w=3u l=0.88u
xstage1_res1 drive_p mid_1 vss rppd w=3u l=0.88u
xstage1_res2 drive_n mid_2 vss rppd w=3u l=0.88u
xstage1_res3 drive_n mid_3 vss rppd w=3u l=0.88u
xstage1_cap0 drive_p mid_1 cap_cmim w=6.37u l=6.37u
xstage1_cap1 drive_p mid_2 cap_cmim w=6.37u l=6.37u
xstage1_cap2 drive_n mid_3 cap_cmim w=6.37u l=6.37u
xstage1_cap3 drive_n mid_0 cap_cmim w=6.37u l=6.37u

* STAGE 2
* 50 ohm and 104 fF: 30.6 GHz unloaded, low-ohmic against the code-dependent base load
xstage2_res0 mid_0 ip vss rppd w=6u l=0.88u
xstage2_res1 mid_1 qn vss rppd w=6u l=0.88u
xstage2_res2 mid_2 in vss rppd w=6u l=0.88u
xstage2_res3 mid_3 qp vss rppd w=6u l=0.88u
xstage2_cap0 mid_0 qn cap_cmim w=8.27u l=8.27u
xstage2_cap1 mid_1 in cap_cmim w=8.27u l=8.27u
xstage2_cap2 mid_2 qp cap_cmim w=8.27u l=8.27u
xstage2_cap3 mid_3 ip cap_cmim w=8.27u l=8.27u

* BASE BIAS
* 2.1 kohm: 15 times the base load reactance at 28 GHz
xbias_ip vb ip vss rppd w=0.5u l=3.8u
xbias_in vb in vss rppd w=0.5u l=3.8u
xbias_qp vb qp vss rppd w=0.5u l=3.8u
xbias_qn vb qn vss rppd w=0.5u l=3.8u
* 1 pF
xdecouple_vb vb vss cap_cmim w=26u l=26u

* WIRE ESTIMATES
xwire_ip ip vss cparasitic c=4f
xwire_in in vss cparasitic c=4f
xwire_qp qp vss cparasitic c=4f
xwire_qn qn vss cparasitic c=4f

.ends ppf
