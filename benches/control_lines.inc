* Phaser control lines from analog levels, 1.2 V logic through 1 kohm
* The deck sets each level with alter (dc or pwl).

* SOURCES
Vd6 d6_drive 0 dc 0
Vd5 d5_drive 0 dc 0
Vd4 d4_drive 0 dc 0
Vd3 d3_drive 0 dc 0
Vd2 d2_drive 0 dc 0
Vd1 d1_drive 0 dc 0
Vd0 d0_drive 0 dc 0
Vmi mi_drive 0 dc 0
Vmq mq_drive 0 dc 0
Vai ai_drive 0 dc 0
Vaq aq_drive 0 dc 0
Vg6 g6_drive 0 dc 0
Vg5 g5_drive 0 dc 0
Vg4 g4_drive 0 dc 0
Vg3 g3_drive 0 dc 0
Vg2 g2_drive 0 dc 0
Vg1 g1_drive 0 dc 0
Vg0 g0_drive 0 dc 0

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
