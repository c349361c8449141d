* level_shifter block bench: the en shifter driving the bias and idac en inputs

.option method=gear reltol=1e-4

Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}
Vshifter vdd_shifter 0 {vdd} ; the shifter's own supply, so its static current is read alone

* en from 1.2 V logic through 1 kohm with 100 ps edges
Vin drive 0 pwl(0 0 2n 0 2.1n {vddd} 7n {vddd} 7.1n 0)
Rin drive in 1k

Xdut in out out_b vddd vdd_shifter 0 level_shifter

* NEXT STAGE
* The en shifter's output drives the enable logic of bias and idac. Both run with iref
* between them at code 64, the tails and collector nodes held at their enabled levels.
Xbias out vdd 0 iref vb vqh vql vg pd bias
Xdac tail_i tail_q col_ip col_in col_qp col_qn iref out vdd 0 0 0 0 0 0 vdd 0 idac
Vtail_i tail_i 0 0.45
Vtail_q tail_q 0 0.45
Vcol_ip col_ip 0 1.15
Vcol_in col_in 0 1.15
Vcol_qp col_qp 0 1.15
Vcol_qn col_qn 0 1.15

* a vdd-domain inverter input with its wire on the unused output
Coutb out_b 0 20f

.tran 2p 12n

.control
set num_threads=1
save v(in) v(out) v(out_b) v(vdd) v(vddd) i(vshifter) i(vvddd)
run
meas tran vdd_level find v(vdd) at=1n
meas tran vddd_level find v(vddd) at=1n
let half_in = vddd_level/2
let half_out = vdd_level/2
meas tran rise_delay trig v(in) val=$&half_in rise=1 targ v(out) val=$&half_out rise=1
meas tran fall_delay trig v(in) val=$&half_in fall=1 targ v(out) val=$&half_out fall=1
meas tran rise_delay_b trig v(in) val=$&half_in rise=1 targ v(out_b) val=$&half_out fall=1
meas tran fall_delay_b trig v(in) val=$&half_in fall=1 targ v(out_b) val=$&half_out rise=1
meas tran out_high find v(out) at=6.9n
meas tran out_low find v(out) at=11.9n
meas tran out_b_high find v(out_b) at=11.9n
meas tran out_b_low find v(out_b) at=6.9n
meas tran ivdd_high avg i(vshifter) from=5n to=7n
meas tran ivdd_low avg i(vshifter) from=10n to=12n
meas tran ivddd_high avg i(vvddd) from=5n to=7n
meas tran ivddd_low avg i(vvddd) from=10n to=12n
let delay_max = max(max(rise_delay, fall_delay), max(rise_delay_b, fall_delay_b))
let static_ua = max(abs(ivdd_high), abs(ivdd_low)) * 1e6
let static_vddd_ua = max(abs(ivddd_high), abs(ivddd_low)) * 1e6
let swing_error = max(max(abs(vdd_level - out_high), abs(out_low)), max(abs(vdd_level - out_b_high), abs(out_b_low)))
let rise_ps = rise_delay * 1e12
let fall_ps = fall_delay * 1e12
let rise_b_ps = rise_delay_b * 1e12
let fall_b_ps = fall_delay_b * 1e12
let delay_max_ps = delay_max * 1e12
echo "ls_rise_delay_ps = $&rise_ps"
echo "ls_fall_delay_ps = $&fall_ps"
echo "ls_rise_delay_b_ps = $&rise_b_ps"
echo "ls_fall_delay_b_ps = $&fall_b_ps"
echo "ls_delay_max_ps = $&delay_max_ps"
echo "ls_swing_error_v = $&swing_error"
echo "ls_static_vdd_ua = $&static_ua"
echo "ls_static_vddd_ua = $&static_vddd_ua"
.endc
.end
