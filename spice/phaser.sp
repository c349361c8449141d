* Phaser top level: level shifters, bias, polyphase filter, vector modulator,
* IDAC, polarity drivers, interstage transformer, gain stage, output transformer
.subckt phaser rfin_p rfin_n rfout en idac6 idac5 idac4 idac3 idac2 idac1 idac0
+ mi mq ai aq gsw6 gsw5 gsw4 gsw3 gsw2 gsw1 gsw0 vdd vddd vss

* LEVEL SHIFTERS
xshift_en en en_h en_hb vddd vdd vss level_shifter
xshift_d6 idac6 d6 d6_b vddd vdd vss level_shifter
xshift_d5 idac5 d5 d5_b vddd vdd vss level_shifter
xshift_d4 idac4 d4 d4_b vddd vdd vss level_shifter
xshift_d3 idac3 d3 d3_b vddd vdd vss level_shifter
xshift_d2 idac2 d2 d2_b vddd vdd vss level_shifter
xshift_d1 idac1 d1 d1_b vddd vdd vss level_shifter
xshift_d0 idac0 d0 d0_b vddd vdd vss level_shifter
xshift_mi mi mi_h mi_hb vddd vdd vss level_shifter
xshift_mq mq mq_h mq_hb vddd vdd vss level_shifter
xshift_ai ai ai_h ai_hb vddd vdd vss level_shifter
xshift_aq aq aq_h aq_hb vddd vdd vss level_shifter
xshift_g6 gsw6 g6 g6_b vddd vdd vss level_shifter
xshift_g5 gsw5 g5 g5_b vddd vdd vss level_shifter
xshift_g4 gsw4 g4 g4_b vddd vdd vss level_shifter
xshift_g3 gsw3 g3 g3_b vddd vdd vss level_shifter
xshift_g2 gsw2 g2 g2_b vddd vdd vss level_shifter
xshift_g1 gsw1 g1 g1_b vddd vdd vss level_shifter
xshift_g0 gsw0 g0 g0_b vddd vdd vss level_shifter

* BIAS AND CURRENTS
xbias en_h vdd vss iref vb vqh vql vg pd bias
xidac tail_i tail_q col_ip col_in col_qp col_qn iref en_h d6 d5 d4 d3 d2 d1 d0 vdd vss idac

* VECTOR MODULATOR
xppf rfin_p rfin_n vb ip in qp qn vss ppf
xpol mi_h mq_h ai_h aq_h vqh vql bmi_p bmi_n bai_p bai_n bmq_p bmq_n baq_p baq_n vdd vss pol_drive
xvm ip in qp qn tail_i tail_q col_ip col_in col_qp col_qn bmi_p bmi_n bai_p bai_n bmq_p bmq_n
+ baq_p baq_n vm_p vm_n vss vm_core

* GAIN STAGE AND TRANSFORMERS
* Both centre taps of the interstage transformer join at ct, which carries the stack's DC.
* The values were searched on a linear model of the whole circuit with the extracted
* vm_core, for the highest peak gain with the gain spread within 1.75 dB over 25 to
* 31 GHz at every corner.
xinter vm_p vm_n ct gs_p gs_n ct interstage
xgs gs_p gs_n ct vg vb pd g6 g5 g4 g3 g2 g1 g0 go_p go_n vdd vss gain_stage
xout go_p go_n vdd rfout vss out_ct output_transformer
.ends phaser
