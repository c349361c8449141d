.subckt vm_core ip in qp qn tail_i tail_q col_ip col_in col_qp col_qn bmi_p bmi_n bai_p bai_n bmq_p bmq_n baq_p baq_n out_p out_n vss

* Each quad device is drawn as separate single-emitter units, so each unit draws its
* own emitter-area deviation and the 7:1 split averages over seven. The pairs stay one
* 4-emitter device a side: their area sets only offset, and one small device keeps
* col_* light (one collector-substrate network and half the collector area of eight).

* I TRANSCONDUCTOR
* 0.62 mA full scale a side, 156 uA an emitter
xpair_ip col_ip ip tail_i vss npn13G2 Nx=4
xpair_in col_in in tail_i vss npn13G2 Nx=4

* I MAIN QUAD
* 7 units a device: 0.55 mA of the 0.62 mA node
xmain_i1_unit1 out_p bmi_p col_ip vss npn13G2 Nx=1
xmain_i1_unit2 out_p bmi_p col_ip vss npn13G2 Nx=1
xmain_i1_unit3 out_p bmi_p col_ip vss npn13G2 Nx=1
xmain_i1_unit4 out_p bmi_p col_ip vss npn13G2 Nx=1
xmain_i1_unit5 out_p bmi_p col_ip vss npn13G2 Nx=1
xmain_i1_unit6 out_p bmi_p col_ip vss npn13G2 Nx=1
xmain_i1_unit7 out_p bmi_p col_ip vss npn13G2 Nx=1
xmain_i2_unit1 out_n bmi_n col_ip vss npn13G2 Nx=1
xmain_i2_unit2 out_n bmi_n col_ip vss npn13G2 Nx=1
xmain_i2_unit3 out_n bmi_n col_ip vss npn13G2 Nx=1
xmain_i2_unit4 out_n bmi_n col_ip vss npn13G2 Nx=1
xmain_i2_unit5 out_n bmi_n col_ip vss npn13G2 Nx=1
xmain_i2_unit6 out_n bmi_n col_ip vss npn13G2 Nx=1
xmain_i2_unit7 out_n bmi_n col_ip vss npn13G2 Nx=1
xmain_i3_unit1 out_n bmi_p col_in vss npn13G2 Nx=1
xmain_i3_unit2 out_n bmi_p col_in vss npn13G2 Nx=1
xmain_i3_unit3 out_n bmi_p col_in vss npn13G2 Nx=1
xmain_i3_unit4 out_n bmi_p col_in vss npn13G2 Nx=1
xmain_i3_unit5 out_n bmi_p col_in vss npn13G2 Nx=1
xmain_i3_unit6 out_n bmi_p col_in vss npn13G2 Nx=1
xmain_i3_unit7 out_n bmi_p col_in vss npn13G2 Nx=1
xmain_i4_unit1 out_p bmi_n col_in vss npn13G2 Nx=1
xmain_i4_unit2 out_p bmi_n col_in vss npn13G2 Nx=1
xmain_i4_unit3 out_p bmi_n col_in vss npn13G2 Nx=1
xmain_i4_unit4 out_p bmi_n col_in vss npn13G2 Nx=1
xmain_i4_unit5 out_p bmi_n col_in vss npn13G2 Nx=1
xmain_i4_unit6 out_p bmi_n col_in vss npn13G2 Nx=1
xmain_i4_unit7 out_p bmi_n col_in vss npn13G2 Nx=1

* I AUXILIARY QUAD
* 1 unit: 78 uA
xaux_i1 out_p bai_p col_ip vss npn13G2 Nx=1
xaux_i2 out_n bai_n col_ip vss npn13G2 Nx=1
xaux_i3 out_n bai_p col_in vss npn13G2 Nx=1
xaux_i4 out_p bai_n col_in vss npn13G2 Nx=1

* Q TRANSCONDUCTOR
xpair_qp col_qp qp tail_q vss npn13G2 Nx=4
xpair_qn col_qn qn tail_q vss npn13G2 Nx=4

* Q MAIN QUAD
xmain_q1_unit1 out_p bmq_p col_qp vss npn13G2 Nx=1
xmain_q1_unit2 out_p bmq_p col_qp vss npn13G2 Nx=1
xmain_q1_unit3 out_p bmq_p col_qp vss npn13G2 Nx=1
xmain_q1_unit4 out_p bmq_p col_qp vss npn13G2 Nx=1
xmain_q1_unit5 out_p bmq_p col_qp vss npn13G2 Nx=1
xmain_q1_unit6 out_p bmq_p col_qp vss npn13G2 Nx=1
xmain_q1_unit7 out_p bmq_p col_qp vss npn13G2 Nx=1
xmain_q2_unit1 out_n bmq_n col_qp vss npn13G2 Nx=1
xmain_q2_unit2 out_n bmq_n col_qp vss npn13G2 Nx=1
xmain_q2_unit3 out_n bmq_n col_qp vss npn13G2 Nx=1
xmain_q2_unit4 out_n bmq_n col_qp vss npn13G2 Nx=1
xmain_q2_unit5 out_n bmq_n col_qp vss npn13G2 Nx=1
xmain_q2_unit6 out_n bmq_n col_qp vss npn13G2 Nx=1
xmain_q2_unit7 out_n bmq_n col_qp vss npn13G2 Nx=1
xmain_q3_unit1 out_n bmq_p col_qn vss npn13G2 Nx=1
xmain_q3_unit2 out_n bmq_p col_qn vss npn13G2 Nx=1
xmain_q3_unit3 out_n bmq_p col_qn vss npn13G2 Nx=1
xmain_q3_unit4 out_n bmq_p col_qn vss npn13G2 Nx=1
xmain_q3_unit5 out_n bmq_p col_qn vss npn13G2 Nx=1
xmain_q3_unit6 out_n bmq_p col_qn vss npn13G2 Nx=1
xmain_q3_unit7 out_n bmq_p col_qn vss npn13G2 Nx=1
xmain_q4_unit1 out_p bmq_n col_qn vss npn13G2 Nx=1
xmain_q4_unit2 out_p bmq_n col_qn vss npn13G2 Nx=1
xmain_q4_unit3 out_p bmq_n col_qn vss npn13G2 Nx=1
xmain_q4_unit4 out_p bmq_n col_qn vss npn13G2 Nx=1
xmain_q4_unit5 out_p bmq_n col_qn vss npn13G2 Nx=1
xmain_q4_unit6 out_p bmq_n col_qn vss npn13G2 Nx=1
xmain_q4_unit7 out_p bmq_n col_qn vss npn13G2 Nx=1

* Q AUXILIARY QUAD
xaux_q1 out_p baq_p col_qp vss npn13G2 Nx=1
xaux_q2 out_n baq_n col_qp vss npn13G2 Nx=1
xaux_q3 out_n baq_p col_qn vss npn13G2 Nx=1
xaux_q4 out_p baq_n col_qn vss npn13G2 Nx=1

* CMU NEUTRALISATION
* 7.6 fF: the pair's base-collector capacitance at the bias point
xneut_ip ip col_in cap_cmim w=2.2u l=2.2u
xneut_in in col_ip cap_cmim w=2.2u l=2.2u
xneut_qp qp col_qn cap_cmim w=2.2u l=2.2u
xneut_qn qn col_qp cap_cmim w=2.2u l=2.2u

.ends vm_core
