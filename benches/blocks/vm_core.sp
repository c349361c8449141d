vm_core block bench: polyphase filter and vector modulator with ideal bias and DACs

* RF SOURCE
* 100 ohm differential, 1 V differential tone
vrf_p source_p 0 dc 0 ac 0.5
vrf_n source_n 0 dc 0 ac 0.5 180
rsource_p source_p rfin_p 50
rsource_n source_n rfin_n 50

* BIAS RAILS
* vb is one replica VBE at 62.5 uA a unit above a 0.45 V tail
vtail_ref tail_ref 0 dc 0.45
ireplica 0 replica dc 62.5u
xreplica replica replica tail_ref 0 npn13G2 Nx=1
evb vb 0 replica 0 1
bvqh vqh 0 v=v(vb)+0.70
bvql vql 0 v=v(vb)-0.03

* QUAD BASES
* 1 selects vqh on the _p base; the _n base takes the other rail
vsel_mi sel_mi 0 dc 1
vsel_ai sel_ai 0 dc 1
vsel_mq sel_mq 0 dc 1
vsel_aq sel_aq 0 dc 1
bbmi_p bmi_p 0 v=v(vql)+v(sel_mi)*(v(vqh)-v(vql))
bbmi_n bmi_n 0 v=v(vqh)-v(sel_mi)*(v(vqh)-v(vql))
bbai_p bai_p 0 v=v(vql)+v(sel_ai)*(v(vqh)-v(vql))
bbai_n bai_n 0 v=v(vqh)-v(sel_ai)*(v(vqh)-v(vql))
bbmq_p bmq_p 0 v=v(vql)+v(sel_mq)*(v(vqh)-v(vql))
bbmq_n bmq_n 0 v=v(vqh)-v(sel_mq)*(v(vqh)-v(vql))
bbaq_p baq_p 0 v=v(vql)+v(sel_aq)*(v(vqh)-v(vql))
bbaq_n baq_n 0 v=v(vqh)-v(sel_aq)*(v(vqh)-v(vql))

* DAC STAND-INS
* tail n/127 mA, complement (127-n)/127 x 0.5 mA on each I node and n/127 x 0.5 mA on each Q node
vcode code 0 dc 127
btail_i tail_i 0 i=v(code)/127*1m
btail_q tail_q 0 i=(127-v(code))/127*1m
bcol_ip col_ip 0 i=(127-v(code))/127*0.5m
bcol_in col_in 0 i=(127-v(code))/127*0.5m
bcol_qp col_qp 0 i=v(code)/127*0.5m
bcol_qn col_qn 0 i=v(code)/127*0.5m
iprobe col_ip 0 dc 0 ac 0

* OUTPUT LOAD
* stands in for the interstage transformer and gain stage sources
rload_p out_p hold_p 25
rload_n out_n hold_n 25
vhold_p hold_p 0 dc 1.85
vhold_n hold_n 0 dc 1.85

* Without a start near the rails the first iteration is singular and the
* operating point falls back to gmin stepping.
.nodeset v(replica)=1.2 v(vb)=1.2 v(tail_i)=0.45 v(tail_q)=0.45 v(col_ip)=1.15 v(col_in)=1.15 v(col_qp)=1.15 v(col_qn)=1.15

xppf rfin_p rfin_n vb ip in qp qn 0 ppf
xcore ip in qp qn tail_i tail_q col_ip col_in col_qp col_qn bmi_p bmi_n bai_p bai_n bmq_p bmq_n baq_p baq_n out_p out_n 0 vm_core

.control
set num_threads=1
define min2(a, b) (a + b - abs(a - b))/2
define max2(a, b) (a + b + abs(a - b))/2
save v(out_p) v(out_n) v(ip) v(in) v(qp) v(qn) v(tail_i) v(tail_q) v(col_ip) v(col_in) v(col_qp) v(col_qn) v(vb) v(vqh)
save @q.xcore.xpair_ip.qnpn13g2[ic] @q.xcore.xmain_i1.qnpn13g2[ic] @q.xcore.xaux_i1.qnpn13g2[ic] @q.xcore.xmain_q1.qnpn13g2[ic]

* DC LEVELS
set vce_min = 10
foreach code 0 64 127
  alter vcode dc = $code
  op

  * A path at code 0 has no tail current and its tail floats up to the bases,
  * so that pair is left out of the lowest VCE.
  let vce = min2(v(out_p), v(out_n)) - max2(max2(v(col_ip), v(col_in)), max2(v(col_qp), v(col_qn)))
  if $code > 0
    let vce = min2(vce, min2(v(col_ip), v(col_in)) - v(tail_i))
  end
  if $code < 127
    let vce = min2(vce, min2(v(col_qp), v(col_qn)) - v(tail_q))
  end
  if vce < $vce_min
    set vce_min = "$&vce"
  end
  let main_ua = @q.xcore.xmain_i1.qnpn13g2[ic]*1e6
  let aux_ua = @q.xcore.xaux_i1.qnpn13g2[ic]*1e6
  let pair_ua = @q.xcore.xpair_ip.qnpn13g2[ic]*1e6
  set main_ua_$code = "$&main_ua"
  set aux_ua_$code = "$&aux_ua"
  if $code = 64
    let tail = v(tail_i)
    let col = v(col_ip)
    let vbv = v(vb)
    let vqhv = v(vqh)
    let out = v(out_p)
    echo "vb_v = $&vbv"
    echo "vqh_v = $&vqhv"
    echo "tail_v = $&tail"
    echo "col_v = $&col"
    echo "out_v = $&out"
    echo "pair_ic_code64_ua = $&pair_ua"
  end
  if $code = 127
    let tail = v(tail_i)
    echo "tail_full_v = $&tail"
    echo "pair_ic_code127_ua = $&pair_ua"
  end
end
echo "vce_min_v = $vce_min"
echo "main_quad_ic_ua = $main_ua_64"
echo "aux_quad_ic_ua = $aux_ua_64"
let spread = (max2($main_ua_0, max2($main_ua_64, $main_ua_127)) - min2($main_ua_0, min2($main_ua_64, $main_ua_127))) / $main_ua_64 * 100
echo "main_quad_spread_pct = $&spread"
let spread = (max2($aux_ua_0, max2($aux_ua_64, $aux_ua_127)) - min2($aux_ua_0, min2($aux_ua_64, $aux_ua_127))) / $aux_ua_64 * 100
echo "aux_quad_spread_pct = $&spread"

* CODE SWEEP
* 25, 28 and 31 GHz; main and auxiliary quads in phase
foreach code 0 32 64 96 127
  alter vcode dc = $code
  ac lin 3 25g 31g
  let out = v(out_p) - v(out_n)
  let gain = db(out)
  let phase = 180/pi*cph(out)
  let band_i = v(ip) - v(in)
  let band_q = v(qp) - v(qn)
  let balance_db = db(band_q/band_i)
  let balance_deg = 180/pi*cph(band_q/band_i) + 90
  let value = gain[1]
  echo "gain_db_code$code = $&value"
  let value = phase[1]
  echo "phase_deg_code$code = $&value"
  let value = balance_db[1]
  echo "ppf_q_over_i_db_code$code = $&value"
  let value = balance_deg[1]
  echo "ppf_phase_error_deg_code$code = $&value"
  if $code = 64
    let value = db(band_i[1])
    echo "ppf_i_db = $&value"
    let value = balance_db[0]
    echo "ppf_q_over_i_25ghz_db = $&value"
    let value = balance_deg[0]
    echo "ppf_phase_error_25ghz_deg = $&value"
    let value = balance_db[2]
    echo "ppf_q_over_i_31ghz_db = $&value"
    let value = balance_deg[2]
    echo "ppf_phase_error_31ghz_deg = $&value"
  end
  if $code = 0
    let value = gain[0]
    set gain_q_25 = "$&value"
    let value = gain[1]
    set gain_q_28 = "$&value"
    let value = gain[2]
    set gain_q_31 = "$&value"
    let value = phase[0]
    set phase_q_25 = "$&value"
    let value = phase[1]
    set phase_q_28 = "$&value"
    let value = phase[2]
    set phase_q_31 = "$&value"
  end
  if $code = 127
    let value = gain[0]
    set gain_i_25 = "$&value"
    let value = gain[1]
    set gain_i_28 = "$&value"
    let value = gain[2]
    set gain_i_31 = "$&value"
    let value = phase[0]
    set phase_i_25 = "$&value"
    let value = phase[1]
    set phase_i_28 = "$&value"
    let value = phase[2]
    set phase_i_31 = "$&value"
  end
end

* I AGAINST Q
* I path alone (code 127) against Q path alone (code 0); Q must lag by 90 deg
let ratio = $gain_i_25 - $gain_q_25
let error = $phase_i_25 - $phase_q_25 - 90
let error = error - 360*floor((error + 180)/360)
echo "i_over_q_25ghz_db = $&ratio"
echo "iq_phase_error_25ghz_deg = $&error"
let ratio = $gain_i_28 - $gain_q_28
let error = $phase_i_28 - $phase_q_28 - 90
let error = error - 360*floor((error + 180)/360)
echo "i_over_q_db = $&ratio"
echo "iq_phase_error_deg = $&error"
let ratio = $gain_i_31 - $gain_q_31
let error = $phase_i_31 - $phase_q_31 - 90
let error = error - 360*floor((error + 180)/360)
echo "i_over_q_31ghz_db = $&ratio"
echo "iq_phase_error_31ghz_deg = $&error"

* AUXILIARY QUAD AND MAIN POLARITY
* code 127; aux inverted against aux in phase, expected 6/8
alter vsel_ai dc = 0
ac lin 1 28g 28g
let out = v(out_p) - v(out_n)
let ratio = mag(out) / 10^($gain_i_28/20)
let value = ratio
echo "aux_ratio = $&value"
alter vsel_mi dc = 0
alter vsel_ai dc = 1
ac lin 1 28g 28g
let out = v(out_p) - v(out_n)
let step = 180/pi*cph(out) - $phase_i_28
let step = step - 360*floor(step/360)
let value = step
echo "main_invert_phase_deg = $&value"
alter vsel_mi dc = 1

* COLLECTOR NODE
* RF off, 1 A into col_ip; the node admittance gives its capacitance and the quad pole
alter vrf_p acmag = 0
alter vrf_n acmag = 0
alter iprobe acmag = 1
set cap_max = 0
set pole_min = 1000
foreach code 0 64 127
  alter vcode dc = $code
  ac lin 1 28g 28g
  let admittance = -1/v(col_ip)
  let cap = imag(admittance)/(2*pi*real(frequency))*1e15
  let pole = real(admittance)/(2*pi*cap*1e-15)/1e9
  if cap > $cap_max
    set cap_max = "$&cap"
  end
  if pole < $pole_min
    set pole_min = "$&pole"
  end
end
echo "col_node_cap_ff = $cap_max"
echo "col_node_pole_ghz = $pole_min"
.endc
.end
