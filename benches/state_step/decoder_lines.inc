* Phaser control lines from the decoder, run in Icarus through d_cosim
* The deck drives load_in, rst_in, phase5_in to phase0_in and gain2_in to gain0_in
* with logic levels, and compiles decoder_cosim.vvp before the transient.

* DECODER
* d_cosim keeps no port order, so the decoder sits in a wrapper with one input
* vector {load, rst_n, phase, gain} and one output vector {idac, mi, mq, ai, aq, gsw}.
* The 10 ps bridge and d_cosim delays only order the events, because the RTL has none.
.model decoder_inputs adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model decoder_rtl d_cosim simulation="ivlng" sim_args=["decoder_cosim.vvp"] delay=10p
.model decoder_outputs dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p
Adecoder_inputs [load_in rst_in phase5_in phase4_in phase3_in phase2_in phase1_in phase0_in
+ gain2_in gain1_in gain0_in] [load rst_n phase5 phase4 phase3 phase2 phase1 phase0 gain2 gain1 gain0]
+ decoder_inputs
Adecoder [load rst_n phase5 phase4 phase3 phase2 phase1 phase0 gain2 gain1 gain0]
+ [idac6_bit idac5_bit idac4_bit idac3_bit idac2_bit idac1_bit idac0_bit mi_bit mq_bit ai_bit aq_bit
+ gsw6_bit gsw5_bit gsw4_bit gsw3_bit gsw2_bit gsw1_bit gsw0_bit] decoder_rtl
Adecoder_outputs [idac6_bit idac5_bit idac4_bit idac3_bit idac2_bit idac1_bit idac0_bit mi_bit mq_bit
+ ai_bit aq_bit gsw6_bit gsw5_bit gsw4_bit gsw3_bit gsw2_bit gsw1_bit gsw0_bit]
+ [d6_drive d5_drive d4_drive d3_drive d2_drive d1_drive d0_drive mi_drive mq_drive ai_drive aq_drive
+ g6_drive g5_drive g4_drive g3_drive g2_drive g1_drive g0_drive] decoder_outputs

* SERIES RESISTORS
Rd6 d6_drive idac6 1k
Rd5 d5_drive idac5 1k
Rd4 d4_drive idac4 1k
Rd3 d3_drive idac3 1k
Rd2 d2_drive idac2 1k
Rd1 d1_drive idac1 1k
Rd0 d0_drive idac0 1k
Rmi mi_drive mi 1k
Rmq mq_drive mq 1k
Rai ai_drive ai 1k
Raq aq_drive aq 1k
Rg6 g6_drive gsw6 1k
Rg5 g5_drive gsw5 1k
Rg4 g4_drive gsw4 1k
Rg3 g3_drive gsw3 1k
Rg2 g2_drive gsw2 1k
Rg1 g1_drive gsw1 1k
Rg0 g0_drive gsw0 1k
