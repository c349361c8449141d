bias block bench: wake-up and power-down into idac at code 64

.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* en from 1.2 V logic through 1 kohm with 100 ps edges and the en level shifter
vlogic vddd 0 {vddd}
venable en_drive 0 pulse(0 {vddd} 5n 100p 100p 30n 100n)
ren en_drive en_logic 1k
xshift en_logic en en_b vddd vdd 0 level_shifter

* code 64
vcode_high d6 0 {vdd}
vd0 d0 0 0
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0

* vb feeds the real polyphase filter, whose 1 pF input couplings charge through it, with
* the pair bases (45 fF each at code 127) on its outputs
vsource_p source_p 0 0
vsource_n source_n 0 0
rsource_p source_p rfin_p 50
rsource_n source_n rfin_n 50
xppf rfin_p rfin_n vb ip in qp qn 0 ppf
cbase_ip ip 0 45f
cbase_in in 0 45f
cbase_qp qp 0 45f
cbase_qn qn 0 45f
rload_vb vb 0 400k ; base current of the pairs

* stand-in loads: quad bases, pol_drive, gain-stage gates
cload_vqh vqh 0 1p
cload_vql vql 0 0.5p
cload_vg vg 0 0.6p
rload_vqh vqh 0 300k

* Gain-stage gate kick: off in the wake-up run; in the second run 0.52 pC leaves vg in
* 1 ns, 45 ns after en rises. That is the charge that the gain stage's gate drivers draw
* from vg when all seven segments switch (0.52 pC at tt, gain stage alone with vg held
* by an ideal source and the gain lines switched in 100 ps either way; a scratch bench,
* not kept).
ikick vg 0 pulse(0 0 50n 100p 100p 1n 200n)

* held tails and collector nodes
vtail_i tail_i 0 0.45
vtail_q tail_q 0 0.45
vcol_ip col_ip 0 1.15
vcol_in col_in 0 1.15
vcol_qp col_qp 0 1.15
vcol_qn col_qn 0 1.15

xbias en vdd 0 iref_bias vb vqh vql vg pd bias
viref iref_bias iref 0
xdac tail_i tail_q col_ip col_in col_qp col_qn iref en d6 d5 d4 d3 d2 d1 d0 vdd 0 idac

.control
set num_threads=1
save v(vb) v(vqh) v(vql) v(vg) v(pd) i(viref) i(vsupply) i(vtail_i)
tran 10p 50n

let t_final = 33n
let t_start = 5n
meas tran vb_v find v(vb) at=33n
meas tran vqh_v find v(vqh) at=33n
meas tran vql_v find v(vql) at=33n
meas tran vg_v find v(vg) at=33n
meas tran pd_enabled_v find v(pd) at=33n
meas tran pd_off_v find v(pd) at=45n
meas tran iref_a find i(viref) at=33n
meas tran tail_i_a find i(vtail_i) at=33n
meas tran powerdown_a avg i(vsupply) from=2n to=4.5n
meas tran enabled_a avg i(vsupply) from=30n to=33n
meas tran rails_off_v max v(vqh) from=45n to=50n

let window = (time gt t_start) * (time lt t_final)
let bad_vb = (abs(v(vb) - vb_v) gt 0.01 * vb_v) * window * time
let bad_vqh = (abs(v(vqh) - vqh_v) gt 0.01 * vqh_v) * window * time
let bad_vql = (abs(v(vql) - vql_v) gt 0.01 * vql_v) * window * time
let bad_vg = (abs(v(vg) - vg_v) gt 0.01 * vg_v) * window * time
let bad_iref = (abs(i(viref) - iref_a) gt 0.01 * abs(iref_a)) * window * time
let bad_tail = (abs(i(vtail_i) - tail_i_a) gt 0.01 * abs(tail_i_a)) * window * time
let settle_vb = (vecmax(bad_vb) - t_start) * 1e9
let settle_vqh = (vecmax(bad_vqh) - t_start) * 1e9
let settle_vql = (vecmax(bad_vql) - t_start) * 1e9
let settle_vg = (vecmax(bad_vg) - t_start) * 1e9
let rails_settle = vecmax(settle_vb)
if settle_vqh gt rails_settle
  let rails_settle = settle_vqh
end
if settle_vql gt rails_settle
  let rails_settle = settle_vql
end
if settle_vg gt rails_settle
  let rails_settle = settle_vg
end
let iref_settle = (vecmax(bad_iref) - t_start) * 1e9
let tail_settle = (vecmax(bad_tail) - t_start) * 1e9
let iref_ua = iref_a * 1e6
let tail_i_ua = -tail_i_a * 1e6
let powerdown_ua = -powerdown_a * 1e6
let enabled_ma = -enabled_a * 1e3

echo "vb_v = $&vb_v"
echo "vqh_v = $&vqh_v"
echo "vql_v = $&vql_v"
echo "vg_v = $&vg_v"
echo "pd_enabled_v = $&pd_enabled_v"
echo "pd_off_v = $&pd_off_v"
echo "iref_ua = $&iref_ua"
echo "tail_i_ua = $&tail_i_ua"
echo "vb_settle_ns = $&settle_vb"
echo "vqh_settle_ns = $&settle_vqh"
echo "vql_settle_ns = $&settle_vql"
echo "vg_settle_ns = $&settle_vg"
echo "rails_settle_ns = $&rails_settle"
echo "iref_settle_ns = $&iref_settle"
echo "tail_settle_ns = $&tail_settle"
echo "rails_off_v = $&rails_off_v"
echo "powerdown_current_ua = $&powerdown_ua"
echo "enabled_current_ma = $&enabled_ma"

* KICK RUN
* en held high from 5 ns, the kick at 50 ns, vg judged against its level just before it
let vddd_level = @vlogic[dc]
alter @venable[pulse] = [ 0 $&vddd_level 5n 100p 100p 90n 200n ]
alter @ikick[pulse] = [ 0 0.52m 50n 100p 100p 1n 200n ]
tran 10p 70n
meas tran vg_before find v(vg) at=49.9n
meas tran vg_low min v(vg) from=50n to=60n
let after_kick = time gt 51.1n
let bad_kick = (abs(v(vg) - vg_before) gt 0.005 * vg_before) * after_kick * time
let kick_settle = (vecmax(bad_kick) - 51.1n) * 1e9
if kick_settle lt 0
  let kick_settle = 0
end
if vecmax(bad_kick) ge 69.9n
  echo "kick run: vg not back within 0.5% by the end of the run"
  let kick_settle = 1000
end
let overshoot = vecmax((v(vg) - vg_before) * after_kick) * 1e3
let vg_dip_mv = (vg_before - vg_low) * 1e3
echo "vg_kick_dip_mv = $&vg_dip_mv"
echo "vg_kick_settle_ns = $&kick_settle"
echo "vg_kick_overshoot_mv = $&overshoot"
.endc
.end
