* pol_drive block bench

.option method=gear reltol=1e-4

Vvdd vdd 0 {vdd}

* RAILS
* vql is one replica VBE at 62.5 uA above 0.45 V and vqh is 0.7 V higher, as the bias block
* makes them; both fall to 0 at 12 ns as in power-down
Vtail tail 0 0.45
Vreplica replica_supply 0 {vdd}
Ireplica replica_supply vbe 62.5u
Xqreplica vbe vbe tail 0 npn13G2 Nx=1
Vscale scale 0 pwl(0 1 12n 1 14n 0)
Bvql vql 0 v=v(vbe)*v(scale)
Bvqh vqh 0 v=(v(vbe)+0.7)*v(scale)

* BITS
* mi and ai toggle with 0.1 ns edges, mq and aq stay put
Vmi mi 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0)
Vai ai 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 7n 0 7.1n {vdd})
Vmq mq 0 {vdd}
Vaq aq 0 0

Xdut mi mq ai aq vqh vql bmi_p bmi_n bai_p bai_n bmq_p bmq_n baq_p baq_n vdd 0 pol_drive

* QUAD BASE LOADS
* base current of 2 uA, stopped with the rails
Cbmi_p bmi_p 0 150f
Cbmi_n bmi_n 0 150f
Cbmq_p bmq_p 0 150f
Cbmq_n bmq_n 0 150f
Cbai_p bai_p 0 50f
Cbai_n bai_n 0 50f
Cbaq_p baq_p 0 50f
Cbaq_n baq_n 0 50f
Ibmi_p bmi_p 0 pwl(0 2u 12n 2u 14n 0)
Ibmi_n bmi_n 0 pwl(0 2u 12n 2u 14n 0)
Ibmq_p bmq_p 0 pwl(0 2u 12n 2u 14n 0)
Ibmq_n bmq_n 0 pwl(0 2u 12n 2u 14n 0)
Ibai_p bai_p 0 pwl(0 2u 12n 2u 14n 0)
Ibai_n bai_n 0 pwl(0 2u 12n 2u 14n 0)
Ibaq_p baq_p 0 pwl(0 2u 12n 2u 14n 0)
Ibaq_n baq_n 0 pwl(0 2u 12n 2u 14n 0)

.tran 2p 24n

.control
set num_threads=1
run
meas tran vdd_level find v(vdd) at=1n
meas tran vqh_level find v(vqh) at=1n
meas tran vql_level find v(vql) at=1n
let half_in = vdd_level/2
let half_base = (vqh_level + vql_level)/2
let high_band = vqh_level - 0.01
let low_band = vql_level + 0.01

* delays to mid-swing
meas tran bmi_p_rise trig v(mi) val=$&half_in rise=1 targ v(bmi_p) val=$&half_base rise=1
meas tran bmi_n_fall trig v(mi) val=$&half_in rise=1 targ v(bmi_n) val=$&half_base fall=1
meas tran bmi_p_fall trig v(mi) val=$&half_in fall=1 targ v(bmi_p) val=$&half_base fall=1 td=6n
meas tran bmi_n_rise trig v(mi) val=$&half_in fall=1 targ v(bmi_n) val=$&half_base rise=1 td=6n
meas tran bai_p_fall trig v(ai) val=$&half_in fall=1 targ v(bai_p) val=$&half_base fall=1
meas tran bai_p_rise trig v(ai) val=$&half_in rise=1 targ v(bai_p) val=$&half_base rise=1 td=6n

* settling to within 10 mV of the rail, from the bit and from the start of the base swing
meas tran bmi_p_settle_rise trig v(mi) val=$&half_in rise=1 targ v(bmi_p) val=$&high_band rise=1
meas tran bmi_n_settle_fall trig v(mi) val=$&half_in rise=1 targ v(bmi_n) val=$&low_band fall=1
meas tran bmi_p_settle_fall trig v(mi) val=$&half_in fall=1 targ v(bmi_p) val=$&low_band fall=1 td=6n
meas tran bmi_n_settle_rise trig v(mi) val=$&half_in fall=1 targ v(bmi_n) val=$&high_band rise=1 td=6n
meas tran bai_p_settle_fall trig v(ai) val=$&half_in fall=1 targ v(bai_p) val=$&low_band fall=1
meas tran bai_p_settle_rise trig v(ai) val=$&half_in rise=1 targ v(bai_p) val=$&high_band rise=1 td=6n

let start_rise = vql_level + 0.07
let start_fall = vqh_level - 0.07
meas tran bmi_p_base_rise trig v(bmi_p) val=$&start_rise rise=1 targ v(bmi_p) val=$&high_band rise=1
meas tran bmi_n_base_fall trig v(bmi_n) val=$&start_fall fall=1 targ v(bmi_n) val=$&low_band fall=1
meas tran bmi_p_base_fall trig v(bmi_p) val=$&start_fall fall=1 td=6n targ v(bmi_p) val=$&low_band fall=1 td=6n
meas tran bmi_n_base_rise trig v(bmi_n) val=$&start_rise rise=1 td=6n targ v(bmi_n) val=$&high_band rise=1 td=6n
meas tran bai_p_base_fall trig v(bai_p) val=$&start_fall fall=1 targ v(bai_p) val=$&low_band fall=1
meas tran bai_p_base_rise trig v(bai_p) val=$&start_rise rise=1 td=6n targ v(bai_p) val=$&high_band rise=1 td=6n

* levels before the second edge
meas tran bmi_p_high find v(bmi_p) at=6.9n
meas tran bmi_n_low find v(bmi_n) at=6.9n
meas tran bmq_p_high find v(bmq_p) at=6.9n
meas tran baq_p_low find v(baq_p) at=6.9n

* static current from vdd and rail current, both states
meas tran ivdd_one avg i(vvdd) from=5n to=7n
meas tran ivdd_zero avg i(vvdd) from=10n to=12n
meas tran ivqh_zero avg i(bvqh) from=10n to=12n

* power-down: every base node after the rails have fallen
meas tran pd_bmi_p find v(bmi_p) at=24n
meas tran pd_bmi_n find v(bmi_n) at=24n
meas tran pd_bmq_p find v(bmq_p) at=24n
meas tran pd_bmq_n find v(bmq_n) at=24n
meas tran pd_bai_p find v(bai_p) at=24n
meas tran pd_bai_n find v(bai_n) at=24n
meas tran pd_baq_p find v(baq_p) at=24n
meas tran pd_baq_n find v(baq_n) at=24n
meas tran ivdd_pd avg i(vvdd) from=20n to=24n

let delay_max = max(max(max(bmi_p_rise, bmi_n_fall), max(bmi_p_fall, bmi_n_rise)), max(bai_p_fall, bai_p_rise)) * 1e12
let settle_max = max(max(max(bmi_p_settle_rise, bmi_n_settle_fall), max(bmi_p_settle_fall, bmi_n_settle_rise)), max(bai_p_settle_fall, bai_p_settle_rise)) * 1e12
let base_settle_max = max(max(max(bmi_p_base_rise, bmi_n_base_fall), max(bmi_p_base_fall, bmi_n_base_rise)), max(bai_p_base_fall, bai_p_base_rise)) * 1e12
let skew = max(abs(bmi_p_rise - bmi_n_fall), abs(bmi_p_fall - bmi_n_rise)) * 1e12
let high_error = max(abs(vqh_level - bmi_p_high), abs(vqh_level - bmq_p_high)) * 1e3
let low_error = max(abs(bmi_n_low - vql_level), abs(baq_p_low - vql_level)) * 1e3
let static_ua = max(abs(ivdd_one), abs(ivdd_zero)) * 1e6
let rail_ua = -ivqh_zero * 1e6
let pd_max = max(max(max(pd_bmi_p, pd_bmi_n), max(pd_bmq_p, pd_bmq_n)), max(max(pd_bai_p, pd_bai_n), max(pd_baq_p, pd_baq_n)))
let pd_ua = abs(ivdd_pd) * 1e6
echo "pol_delay_max_ps = $&delay_max"
echo "pol_settle_max_ps = $&settle_max"
echo "pol_base_settle_max_ps = $&base_settle_max"
echo "pol_skew_ps = $&skew"
echo "pol_high_error_mv = $&high_error"
echo "pol_low_error_mv = $&low_error"
echo "pol_static_vdd_ua = $&static_ua"
echo "pol_vqh_current_ua = $&rail_ua"
echo "pol_powerdown_base_max_v = $&pd_max"
echo "pol_powerdown_vdd_ua = $&pd_ua"
.endc
.end
