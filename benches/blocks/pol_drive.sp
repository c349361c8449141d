pol_drive block bench: the polarity drivers between their level shifters and the drawn core's quad bases, among the real bias, IDAC and gain stage

.include ../../spice/xfmr.sp

* RF SOURCE
* no tone; the differential source impedance of the phaser's input
vrf_p source_p 0 dc 0
vrf_n source_n 0 dc 0
rsource_p source_p rfin_p 50
rsource_n source_n rfin_n 50

* SUPPLIES
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}

* CONTROL LINES
* 1.2 V logic through 1 kohm into the level shifters, as in the whole phaser. IDAC code
* 64; mi and ai toggle at 2 ns and back at 32 ns, mq and aq stay put, and en falls at
* 62 ns for power-down. Each edge gets 30 ns because a base can only follow its rail
* back, and the slowest comes within 10 mV 12.7 to 17.8 ns after its bit (signoff sim
* at the four corners, schematic blocks around the extracted core). With edges 5 ns
* apart, the next edge or the power-down pulled every base through its band first.
venable en_drive 0 pwl(0 {vddd} 62n {vddd} 62.1n 0)
ren en_drive en 1k
vmi mi_drive 0 pwl(0 0 2n 0 2.1n {vddd} 32n {vddd} 32.1n 0)
vmq mq_drive 0 dc {vddd}
vai ai_drive 0 pwl(0 {vddd} 2n {vddd} 2.1n 0 32n 0 32.1n {vddd})
vaq aq_drive 0 dc 0
rmi mi_drive mi 1k
rmq mq_drive mq 1k
rai ai_drive ai 1k
raq aq_drive aq 1k
vd6 d6_drive 0 dc {vddd}
vd5 d5_drive 0 dc 0
vd4 d4_drive 0 dc 0
vd3 d3_drive 0 dc 0
vd2 d2_drive 0 dc 0
vd1 d1_drive 0 dc 0
vd0 d0_drive 0 dc 0
rd6 d6_drive idac6 1k
rd5 d5_drive idac5 1k
rd4 d4_drive idac4 1k
rd3 d3_drive idac3 1k
rd2 d2_drive idac2 1k
rd1 d1_drive idac1 1k
rd0 d0_drive idac0 1k
rg gsw 0 1k
xshift_en en en_h en_hb vddd vdd 0 level_shifter
xshift_d6 idac6 d6 d6_b vddd vdd 0 level_shifter
xshift_d5 idac5 d5 d5_b vddd vdd 0 level_shifter
xshift_d4 idac4 d4 d4_b vddd vdd 0 level_shifter
xshift_d3 idac3 d3 d3_b vddd vdd 0 level_shifter
xshift_d2 idac2 d2 d2_b vddd vdd 0 level_shifter
xshift_d1 idac1 d1 d1_b vddd vdd 0 level_shifter
xshift_d0 idac0 d0 d0_b vddd vdd 0 level_shifter
xshift_mi mi mi_h mi_hb vddd vdd 0 level_shifter
xshift_mq mq mq_h mq_hb vddd vdd 0 level_shifter
xshift_ai ai ai_h ai_hb vddd vdd 0 level_shifter
xshift_aq aq aq_h aq_hb vddd vdd 0 level_shifter
xshift_g gsw g g_b vddd vdd 0 level_shifter

* NEIGHBOURS
* The real bias and IDAC feed the core, and the interstage transformer into the gain
* stage loads it, as in the whole phaser.
xbias en_h vdd 0 iref vb vqh vql vg pd bias
xidac tail_i tail_q col_ip col_in col_qp col_qn iref en_h d6 d5 d4 d3 d2 d1 d0 vdd 0 idac
xdut mi_h mq_h ai_h aq_h vqh_pol vql bmi_p bmi_n bai_p bai_n bmq_p bmq_n baq_p baq_n vdd_pol 0 pol_drive
vsupply_pol vdd_pol 0 {vdd} ; the drivers' own supply, so their current is read alone
vsense_vqh vqh vqh_pol dc 0
xinter out_p out_n ct gs_p gs_n ct interstage
xgain gs_p gs_n ct vg vb pd g g g g g g g go_p go_n vdd 0 gain_stage
xout go_p go_n vdd rfout 0 out_ct output_transformer
rload rfout 0 50

xppf rfin_p rfin_n vb ip in qp qn 0 ppf
xcore ip in qp qn tail_i tail_q col_ip col_in col_qp col_qn bmi_p bmi_n bai_p bai_n bmq_p bmq_n baq_p baq_n out_p out_n 0 vm_core

.option method=gear reltol=1e-4
* KLU gives the same figures as the default solver here for less CPU
.option klu
.include ../solver.inc

.control
set num_threads=1
save v(mi_h) v(ai_h) v(vdd) v(vqh) v(vql) v(bmi_p) v(bmi_n) v(bmq_p) v(bmq_n) v(bai_p) v(bai_n) v(baq_p) v(baq_n) i(vsupply_pol) i(vsense_vqh)
* 10 ps steps, because no tone runs here; the edges are held by the truncation error
tran 10p 74n 0 10p
meas tran vdd_level find v(vdd) at=1n
meas tran vqh_level find v(vqh) at=1n
meas tran vql_level find v(vql) at=1n
let half_in = vdd_level/2
let half_base = (vqh_level + vql_level)/2
let high_band = vqh_level - 0.01
let low_band = vql_level + 0.01

* delays to mid-swing
meas tran bmi_p_rise trig v(mi_h) val=$&half_in rise=1 targ v(bmi_p) val=$&half_base rise=1
meas tran bmi_n_fall trig v(mi_h) val=$&half_in rise=1 targ v(bmi_n) val=$&half_base fall=1
meas tran bmi_p_fall trig v(mi_h) val=$&half_in fall=1 targ v(bmi_p) val=$&half_base fall=1 td=31n
meas tran bmi_n_rise trig v(mi_h) val=$&half_in fall=1 targ v(bmi_n) val=$&half_base rise=1 td=31n
meas tran bai_p_fall trig v(ai_h) val=$&half_in fall=1 targ v(bai_p) val=$&half_base fall=1
meas tran bai_p_rise trig v(ai_h) val=$&half_in rise=1 targ v(bai_p) val=$&half_base rise=1 td=31n

* settling to within 10 mV of the rail, from the bit and from the start of the base swing
meas tran bmi_p_settle_rise trig v(mi_h) val=$&half_in rise=1 targ v(bmi_p) val=$&high_band rise=1
meas tran bmi_n_settle_fall trig v(mi_h) val=$&half_in rise=1 targ v(bmi_n) val=$&low_band fall=1
meas tran bmi_p_settle_fall trig v(mi_h) val=$&half_in fall=1 targ v(bmi_p) val=$&low_band fall=1 td=31n
meas tran bmi_n_settle_rise trig v(mi_h) val=$&half_in fall=1 targ v(bmi_n) val=$&high_band rise=1 td=31n
meas tran bai_p_settle_fall trig v(ai_h) val=$&half_in fall=1 targ v(bai_p) val=$&low_band fall=1
meas tran bai_p_settle_rise trig v(ai_h) val=$&half_in rise=1 targ v(bai_p) val=$&high_band rise=1 td=31n

let start_rise = vql_level + 0.07
let start_fall = vqh_level - 0.07
meas tran bmi_p_base_rise trig v(bmi_p) val=$&start_rise rise=1 targ v(bmi_p) val=$&high_band rise=1
meas tran bmi_n_base_fall trig v(bmi_n) val=$&start_fall fall=1 targ v(bmi_n) val=$&low_band fall=1
meas tran bmi_p_base_fall trig v(bmi_p) val=$&start_fall fall=1 td=31n targ v(bmi_p) val=$&low_band fall=1 td=31n
meas tran bmi_n_base_rise trig v(bmi_n) val=$&start_rise rise=1 td=31n targ v(bmi_n) val=$&high_band rise=1 td=31n
meas tran bai_p_base_fall trig v(bai_p) val=$&start_fall fall=1 targ v(bai_p) val=$&low_band fall=1
meas tran bai_p_base_rise trig v(bai_p) val=$&start_rise rise=1 td=31n targ v(bai_p) val=$&high_band rise=1 td=31n

* levels before the second edge and before power-down
meas tran bmi_p_high find v(bmi_p) at=31.9n
meas tran bmi_n_low find v(bmi_n) at=31.9n
meas tran bmq_p_high find v(bmq_p) at=31.9n
meas tran baq_p_low find v(baq_p) at=31.9n
meas tran bai_p_low find v(bai_p) at=31.9n
meas tran bmi_p_low find v(bmi_p) at=61.9n
meas tran bmi_n_high find v(bmi_n) at=61.9n
meas tran bai_p_high find v(bai_p) at=61.9n

* rails disturbed by the base charge
meas tran vql_peak max v(vql) from=2n to=32n
meas tran vqh_dip min v(vqh) from=2n to=32n

* static current from vdd and rail current, both states
meas tran ivdd_one avg i(vsupply_pol) from=30n to=32n
meas tran ivdd_zero avg i(vsupply_pol) from=60n to=62n
meas tran ivqh_zero avg i(vsense_vqh) from=60n to=62n

* power-down: every base node after the rails have fallen
meas tran pd_bmi_p find v(bmi_p) at=74n
meas tran pd_bmi_n find v(bmi_n) at=74n
meas tran pd_bmq_p find v(bmq_p) at=74n
meas tran pd_bmq_n find v(bmq_n) at=74n
meas tran pd_bai_p find v(bai_p) at=74n
meas tran pd_bai_n find v(bai_n) at=74n
meas tran pd_baq_p find v(baq_p) at=74n
meas tran pd_baq_n find v(baq_n) at=74n
meas tran ivdd_pd avg i(vsupply_pol) from=70n to=74n

let delay_max = max(max(max(bmi_p_rise, bmi_n_fall), max(bmi_p_fall, bmi_n_rise)), max(bai_p_fall, bai_p_rise)) * 1e12
let settle_max = max(max(max(bmi_p_settle_rise, bmi_n_settle_fall), max(bmi_p_settle_fall, bmi_n_settle_rise)), max(bai_p_settle_fall, bai_p_settle_rise)) * 1e12
let base_settle_max = max(max(max(bmi_p_base_rise, bmi_n_base_fall), max(bmi_p_base_fall, bmi_n_base_rise)), max(bai_p_base_fall, bai_p_base_rise)) * 1e12
let skew = max(abs(bmi_p_rise - bmi_n_fall), abs(bmi_p_fall - bmi_n_rise)) * 1e12
let high_error = max(abs(vqh_level - bmi_p_high), abs(vqh_level - bmq_p_high)) * 1e3
let low_error = max(abs(bmi_n_low - vql_level), abs(baq_p_low - vql_level)) * 1e3
let static_ua = max(abs(ivdd_one), abs(ivdd_zero)) * 1e6
let rail_ua = ivqh_zero * 1e6
let pd_max = max(max(max(pd_bmi_p, pd_bmi_n), max(pd_bmq_p, pd_bmq_n)), max(max(pd_bai_p, pd_bai_n), max(pd_baq_p, pd_baq_n)))
let pd_ua = abs(ivdd_pd) * 1e6
let window_end_high = max(max(abs(vqh_level - bmi_p_high), abs(vqh_level - bmi_n_high)), abs(vqh_level - bai_p_high))
let window_end_low = max(max(abs(bmi_n_low - vql_level), abs(bai_p_low - vql_level)), abs(bmi_p_low - vql_level))
let window_end_mv = max(window_end_high, window_end_low) * 1e3
echo "pol_delay_max_ps = $&delay_max"
echo "pol_window_end_error_mv = $&window_end_mv"
* A base still outside its band when the next edge comes has no settle time.
if window_end_mv gt 10
  echo "pol_drive: a quad base is not within 10 mV of its rail at the end of its window, so no settle time"
else
  echo "pol_settle_max_ps = $&settle_max"
  echo "pol_base_settle_max_ps = $&base_settle_max"
end
echo "pol_skew_ps = $&skew"
echo "pol_high_error_mv = $&high_error"
echo "pol_low_error_mv = $&low_error"
echo "pol_static_vdd_ua = $&static_ua"
echo "pol_vqh_current_ua = $&rail_ua"
echo "pol_powerdown_base_max_v = $&pd_max"
echo "pol_powerdown_vdd_ua = $&pd_ua"
let vql_rise = (vql_peak - vql_level) * 1e3
let vqh_fall = (vqh_level - vqh_dip) * 1e3
echo "pol_vql_rise_mv = $&vql_rise"
echo "pol_vqh_dip_mv = $&vqh_fall"
.endc
.end
