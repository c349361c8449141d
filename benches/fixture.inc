* Phaser under test with its sources and load
* The deck sets en_delay and tone before including this.

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}

* RF SOURCE, 100 OHM DIFFERENTIAL, 1 V EMF FOR AC
Vsp sp 0 dc 0 ac 0.5 sin(0 {tone/2} 28e9)
Vsn sn 0 dc 0 ac 0.5 180 sin(0 {-tone/2} 28e9)
Rsp sp rfin_p 50
Rsn sn rfin_n 50
Rload rfout 0 50

* ENABLE, 1.2 V LOGIC THROUGH 1 KOHM WITH 100 PS EDGES
* The other 18 control lines are driven by control_lines.inc (analog levels)
* or by the decoder (state_step), which the deck includes next.
Vhold en_hold 0 dc 0
Ven en_drive en_hold pulse(0 {vddd} {en_delay} 100p 100p 30n 1)
Ren en_drive en 1k

Xdut rfin_p rfin_n rfout en idac6 idac5 idac4 idac3 idac2 idac1 idac0 mi mq ai aq
+ gsw6 gsw5 gsw4 gsw3 gsw2 gsw1 gsw0 vdd vddd 0 phaser
