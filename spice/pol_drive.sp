.subckt pol_drive mi mq ai aq vqh vql bmi_p bmi_n bai_p bai_n bmq_p bmq_n baq_p baq_n vdd vss

* L is 0.6 um throughout: every gate swings to vdd, and the rails fall to 0 in power-down.

* The last two predriver stages pull up through a third of their pull-down's width, so a
* rail inverter's gate rises about four times slower than it falls (1 ns and 0.25 ns with
* ff devices at -40 C). A fast rising gate turns its PMOS off before the channel charge
* can flow back into vqh, the base that leaves vqh is kicked 0.8 V above vqh's level, and
* the quad's emitters follow: with 12 um and 6 um pull-ups an HBT pair saw 1.55 V on a
* half turn with ff devices at -40 C and 3.465 V. The low threshold of the third stage
* also lets the falling gate lead, so the new high base is on vqh before the old one
* leaves it.

* I MAIN QUAD
* predrivers, about 14 fF on the level shifter
xmi_first_p mi_b mi vdd vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmi_first_n mi_b mi vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmi_second_p mi_buf mi_b vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak pull-up, slow rising gate
xmi_second_n mi_buf mi_b vss vss sg13_hv_nmos w=6u l=0.6u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmi_third_p mi_buf_b mi_buf vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmi_third_n mi_buf_b mi_buf vss vss sg13_hv_nmos w=6u l=0.6u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* rail inverters, about 0.5 kohm into 150 fF
* PMOS bulk on vqh: on vdd it would lift the threshold by 1.4 V of back bias
xmi_high_p bmi_p mi_buf_b vqh vqh sg13_hv_pmos w=32u l=0.6u ng=8 m=1 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xmi_low_p bmi_p mi_buf_b vql vss sg13_hv_nmos w=10u l=0.6u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmi_high_n bmi_n mi_buf vqh vqh sg13_hv_pmos w=32u l=0.6u ng=8 m=1 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xmi_low_n bmi_n mi_buf vql vss sg13_hv_nmos w=10u l=0.6u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* Q MAIN QUAD
* predrivers
xmq_first_p mq_b mq vdd vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmq_first_n mq_b mq vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq_second_p mq_buf mq_b vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak pull-up, slow rising gate
xmq_second_n mq_buf mq_b vss vss sg13_hv_nmos w=6u l=0.6u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmq_third_p mq_buf_b mq_buf vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq_third_n mq_buf_b mq_buf vss vss sg13_hv_nmos w=6u l=0.6u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* rail inverters, about 0.5 kohm into 150 fF
xmq_high_p bmq_p mq_buf_b vqh vqh sg13_hv_pmos w=32u l=0.6u ng=8 m=1 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xmq_low_p bmq_p mq_buf_b vql vss sg13_hv_nmos w=10u l=0.6u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmq_high_n bmq_n mq_buf vqh vqh sg13_hv_pmos w=32u l=0.6u ng=8 m=1 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xmq_low_n bmq_n mq_buf vql vss sg13_hv_nmos w=10u l=0.6u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* I AUX QUAD
* predrivers
xai_first_p ai_b ai vdd vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xai_first_n ai_b ai vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xai_second_p ai_buf ai_b vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak pull-up, slow rising gate
xai_second_n ai_buf ai_b vss vss sg13_hv_nmos w=3u l=0.6u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xai_third_p ai_buf_b ai_buf vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xai_third_n ai_buf_b ai_buf vss vss sg13_hv_nmos w=3u l=0.6u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* rail inverters, about 1.3 kohm into 50 fF
xai_high_p bai_p ai_buf_b vqh vqh sg13_hv_pmos w=12u l=0.6u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xai_low_p bai_p ai_buf_b vql vss sg13_hv_nmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xai_high_n bai_n ai_buf vqh vqh sg13_hv_pmos w=12u l=0.6u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xai_low_n bai_n ai_buf vql vss sg13_hv_nmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Q AUX QUAD
* predrivers
xaq_first_p aq_b aq vdd vdd sg13_hv_pmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xaq_first_n aq_b aq vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xaq_second_p aq_buf aq_b vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak pull-up, slow rising gate
xaq_second_n aq_buf aq_b vss vss sg13_hv_nmos w=3u l=0.6u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xaq_third_p aq_buf_b aq_buf vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaq_third_n aq_buf_b aq_buf vss vss sg13_hv_nmos w=3u l=0.6u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* rail inverters, about 1.3 kohm into 50 fF
xaq_high_p baq_p aq_buf_b vqh vqh sg13_hv_pmos w=12u l=0.6u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xaq_low_p baq_p aq_buf_b vql vss sg13_hv_nmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xaq_high_n baq_n aq_buf vqh vqh sg13_hv_pmos w=12u l=0.6u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xaq_low_n baq_n aq_buf vql vss sg13_hv_nmos w=4u l=0.6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* WIRE ESTIMATES
xwire_bmi_p bmi_p vss cparasitic c=10f
xwire_bmi_n bmi_n vss cparasitic c=10f
xwire_bmq_p bmq_p vss cparasitic c=10f
xwire_bmq_n bmq_n vss cparasitic c=10f
xwire_bai_p bai_p vss cparasitic c=5f
xwire_bai_n bai_n vss cparasitic c=5f
xwire_baq_p baq_p vss cparasitic c=5f
xwire_baq_n baq_n vss cparasitic c=5f

.ends pol_drive
