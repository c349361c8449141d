.subckt pol_drive mi mq ai aq vqh vql bmi_p bmi_n bai_p bai_n bmq_p bmq_n baq_p baq_n vdd vss

* L is 0.6 um throughout: every gate swings to vdd, and the rails fall to 0 in power-down.

* I MAIN QUAD
* predrivers, about 14 fF on the level shifter
Xmpmi1 mi_b mi vdd vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmnmi1 mi_b mi vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmpmi2 mi_buf mi_b vdd vdd sg13_hv_pmos w=12u l=0.6u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u
Xmnmi2 mi_buf mi_b vss vss sg13_hv_nmos w=6u l=0.6u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xmpmi3 mi_buf_b mi_buf vdd vdd sg13_hv_pmos w=12u l=0.6u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u
Xmnmi3 mi_buf_b mi_buf vss vss sg13_hv_nmos w=6u l=0.6u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* rail inverters, about 0.5 kohm into 150 fF
* PMOS bulk on vqh: on vdd it would lift the threshold by 1.4 V of back bias
Xmpmip bmi_p mi_buf_b vqh vqh sg13_hv_pmos w=32u l=0.6u ng=8 m=1 as=7.28p ad=6.08p ps=43.64u pd=35.04u
Xmnmip bmi_p mi_buf_b vql vss sg13_hv_nmos w=10u l=0.6u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
Xmpmin bmi_n mi_buf vqh vqh sg13_hv_pmos w=32u l=0.6u ng=8 m=1 as=7.28p ad=6.08p ps=43.64u pd=35.04u
Xmnmin bmi_n mi_buf vql vss sg13_hv_nmos w=10u l=0.6u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* Q MAIN QUAD
* predrivers
Xmpmq1 mq_b mq vdd vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmnmq1 mq_b mq vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmpmq2 mq_buf mq_b vdd vdd sg13_hv_pmos w=12u l=0.6u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u
Xmnmq2 mq_buf mq_b vss vss sg13_hv_nmos w=6u l=0.6u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xmpmq3 mq_buf_b mq_buf vdd vdd sg13_hv_pmos w=12u l=0.6u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u
Xmnmq3 mq_buf_b mq_buf vss vss sg13_hv_nmos w=6u l=0.6u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* rail inverters, about 0.5 kohm into 150 fF
Xmpmqp bmq_p mq_buf_b vqh vqh sg13_hv_pmos w=32u l=0.6u ng=8 m=1 as=7.28p ad=6.08p ps=43.64u pd=35.04u
Xmnmqp bmq_p mq_buf_b vql vss sg13_hv_nmos w=10u l=0.6u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
Xmpmqn bmq_n mq_buf vqh vqh sg13_hv_pmos w=32u l=0.6u ng=8 m=1 as=7.28p ad=6.08p ps=43.64u pd=35.04u
Xmnmqn bmq_n mq_buf vql vss sg13_hv_nmos w=10u l=0.6u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* I AUX QUAD
* predrivers
Xmpai1 ai_b ai vdd vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmnai1 ai_b ai vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmpai2 ai_buf ai_b vdd vdd sg13_hv_pmos w=6u l=0.6u ng=2 m=1 as=2.04p ad=1.14p ps=13.36u pd=6.76u
Xmnai2 ai_buf ai_b vss vss sg13_hv_nmos w=3u l=0.6u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xmpai3 ai_buf_b ai_buf vdd vdd sg13_hv_pmos w=6u l=0.6u ng=2 m=1 as=2.04p ad=1.14p ps=13.36u pd=6.76u
Xmnai3 ai_buf_b ai_buf vss vss sg13_hv_nmos w=3u l=0.6u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* rail inverters, about 1.3 kohm into 50 fF
Xmpaip bai_p ai_buf_b vqh vqh sg13_hv_pmos w=12u l=0.6u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u
Xmnaip bai_p ai_buf_b vql vss sg13_hv_nmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmpain bai_n ai_buf vqh vqh sg13_hv_pmos w=12u l=0.6u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u
Xmnain bai_n ai_buf vql vss sg13_hv_nmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Q AUX QUAD
* predrivers
Xmpaq1 aq_b aq vdd vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmnaq1 aq_b aq vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmpaq2 aq_buf aq_b vdd vdd sg13_hv_pmos w=6u l=0.6u ng=2 m=1 as=2.04p ad=1.14p ps=13.36u pd=6.76u
Xmnaq2 aq_buf aq_b vss vss sg13_hv_nmos w=3u l=0.6u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xmpaq3 aq_buf_b aq_buf vdd vdd sg13_hv_pmos w=6u l=0.6u ng=2 m=1 as=2.04p ad=1.14p ps=13.36u pd=6.76u
Xmnaq3 aq_buf_b aq_buf vss vss sg13_hv_nmos w=3u l=0.6u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* rail inverters, about 1.3 kohm into 50 fF
Xmpaqp baq_p aq_buf_b vqh vqh sg13_hv_pmos w=12u l=0.6u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u
Xmnaqp baq_p aq_buf_b vql vss sg13_hv_nmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmpaqn baq_n aq_buf vqh vqh sg13_hv_pmos w=12u l=0.6u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u
Xmnaqn baq_n aq_buf vql vss sg13_hv_nmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* WIRE LOADS
Xwire_bmi_p bmi_p vss cparasitic c=10f
Xwire_bmi_n bmi_n vss cparasitic c=10f
Xwire_bmq_p bmq_p vss cparasitic c=10f
Xwire_bmq_n bmq_n vss cparasitic c=10f
Xwire_bai_p bai_p vss cparasitic c=5f
Xwire_bai_n bai_n vss cparasitic c=5f
Xwire_baq_p baq_p vss cparasitic c=5f
Xwire_baq_n baq_n vss cparasitic c=5f

.ends pol_drive
