vm_core block bench: polyphase filter and vector modulator among the real bias, IDAC, polarity drivers and gain stage

.include ../../spice/xfmr.sp

* RF SOURCE
* 100 ohm differential, 1 V differential tone
vrf_p source_p 0 dc 0 ac 0.5
vrf_n source_n 0 dc 0 ac 0.5 180
rsource_p source_p rfin_p 50
rsource_n source_n rfin_n 50

* SUPPLIES
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}

* CONTROL LINES
* 1.2 V logic through 1 kohm into the level shifters, as in the whole phaser
vhigh high 0 {vddd}
ren high en 1k
vmi mi_drive 0 dc {vddd}
vmq mq_drive 0 dc {vddd}
vai ai_drive 0 dc {vddd}
vaq aq_drive 0 dc {vddd}
rmi mi_drive mi 1k
rmq mq_drive mq 1k
rai ai_drive ai 1k
raq aq_drive aq 1k
vd6 d6_drive 0 dc 0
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
* The real bias, IDAC and polarity drivers feed the core, and the interstage
* transformer into the gain stage loads it, as in the whole phaser.
xbias en_h vdd 0 iref vb vqh vql vg pd bias
xidac tail_i tail_q dac_ip dac_in dac_qp dac_qn iref en_h d6 d5 d4 d3 d2 d1 d0 vdd 0 idac
* ammeters between the complement DAC and the collector nodes
vsense_ip col_ip dac_ip dc 0
vsense_in col_in dac_in dc 0
vsense_qp col_qp dac_qp dc 0
vsense_qn col_qn dac_qn dc 0
xpol mi_h mq_h ai_h aq_h vqh vql bmi_p bmi_n bai_p bai_n bmq_p bmq_n baq_p baq_n vdd 0 pol_drive
xinter out_p out_n ct gs_p gs_n ct interstage
xgain gs_p gs_n ct vg vb pd g g g g g g g go_p go_n vdd 0 gain_stage
xout go_p go_n vdd rfout 0 out_ct output_transformer
rload rfout 0 50
iprobe col_ip 0 dc 0 ac 0

xppf rfin_p rfin_n vb ip in qp qn 0 ppf
xcore ip in qp qn tail_i tail_q col_ip col_in col_qp col_qn bmi_p bmi_n bai_p bai_n bmq_p bmq_n baq_p baq_n out_p out_n 0 vm_core

.include ../seeds/solver.inc
.include ../seeds/vm_core.inc

.control
set num_threads=1
let high = @vlogic[dc]
define min2(a, b) (a + b - abs(a - b))/2
define max2(a, b) (a + b + abs(a - b))/2
save v(out_p) v(out_n) v(ip) v(in) v(qp) v(qn) v(tail_i) v(tail_q) v(col_ip) v(col_in) v(col_qp) v(col_qn) v(vb) v(vqh) v(rfout)
save i(vsense_ip) i(vsense_in) i(vsense_qp) i(vsense_qn) @q.xcore.xaux_i1.qnpn13g2[ic]
save @q.xcore.xpair_ip.qnpn13g2[ic] @q.xcore.xpair_in.qnpn13g2[ic] @q.xcore.xpair_qp.qnpn13g2[ic] @q.xcore.xpair_qn.qnpn13g2[ic]

* QUAD CURRENT AND HEADROOM OVER EVERY CODE
* Each collector node's quad current is its pair's collector current plus the
* complement DAC's current, so no quad unit needs a probe (the extracted core
* renames the main units).
let lowest = vector(4) + 1
let highest = vector(4) * 0
let total = vector(4) * 0
let vce_lowest = 10
let code = 0
while code < 128
  alter vd6 dc = floor(code / 64) * high
  alter vd5 dc = (floor(code / 32) - 2 * floor(code / 64)) * high
  alter vd4 dc = (floor(code / 16) - 2 * floor(code / 32)) * high
  alter vd3 dc = (floor(code / 8) - 2 * floor(code / 16)) * high
  alter vd2 dc = (floor(code / 4) - 2 * floor(code / 8)) * high
  alter vd1 dc = (floor(code / 2) - 2 * floor(code / 4)) * high
  alter vd0 dc = (code - 2 * floor(code / 2)) * high
  op
  let node = vector(4) * 0
  let node[0] = @q.xcore.xpair_ip.qnpn13g2[ic] + i(vsense_ip)
  let node[1] = @q.xcore.xpair_in.qnpn13g2[ic] + i(vsense_in)
  let node[2] = @q.xcore.xpair_qp.qnpn13g2[ic] + i(vsense_qp)
  let node[3] = @q.xcore.xpair_qn.qnpn13g2[ic] + i(vsense_qn)
  let lowest = (node lt lowest) * node + (node ge lowest) * lowest
  let highest = (node gt highest) * node + (node le highest) * highest
  let total = total + node

  * A path at code 0 has no tail current and its tail floats up to the bases,
  * so that pair is left out of the lowest VCE.
  let vce = min2(v(out_p), v(out_n)) - max2(max2(v(col_ip), v(col_in)), max2(v(col_qp), v(col_qn)))
  if code > 0
    let vce = min2(vce, min2(v(col_ip), v(col_in)) - v(tail_i))
  end
  if code < 127
    let vce = min2(vce, min2(v(col_qp), v(col_qn)) - v(tail_q))
  end
  let vce_lowest = min2(vce_lowest, vce)
  if code = 64
    let value = v(vb)
    echo "vb_v = $&value"
    let value = v(vqh)
    echo "vqh_v = $&value"
    let value = v(tail_i)
    echo "tail_v = $&value"
    let value = v(col_ip)
    echo "col_v = $&value"
    let value = v(out_p)
    echo "out_v = $&value"
    let value = @q.xcore.xaux_i1.qnpn13g2[ic] * 1e6
    echo "aux_unit_ic_ua = $&value"
  end
  if code = 127
    let value = v(tail_i)
    echo "tail_full_v = $&value"
  end
  destroy
  let code = code + 1
end
let codes_run = code
let deviation = 100 * vecmax((highest - lowest) / (highest + lowest))
let mean_ua = 1e6 * mean(total) / codes_run
echo "codes_run = $&codes_run"
echo "collector_current_deviation_pct = $&deviation"
echo "collector_current_ua = $&mean_ua"
echo "vce_lowest_v = $&vce_lowest"

* CODE SWEEP
* 25, 28 and 31 GHz; main and auxiliary quads in phase
foreach code 0 32 64 96 127
  let code = $code
  alter vd6 dc = floor(code / 64) * high
  alter vd5 dc = (floor(code / 32) - 2 * floor(code / 64)) * high
  alter vd4 dc = (floor(code / 16) - 2 * floor(code / 32)) * high
  alter vd3 dc = (floor(code / 8) - 2 * floor(code / 16)) * high
  alter vd2 dc = (floor(code / 4) - 2 * floor(code / 8)) * high
  alter vd1 dc = (floor(code / 2) - 2 * floor(code / 4)) * high
  alter vd0 dc = (code - 2 * floor(code / 2)) * high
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
alter vai dc = 0
ac lin 1 28g 28g
let out = v(out_p) - v(out_n)
let ratio = mag(out) / 10^($gain_i_28/20)
let value = ratio
echo "aux_ratio = $&value"
alter vmi dc = 0
alter vai dc = high
ac lin 1 28g 28g
let out = v(out_p) - v(out_n)
let step = 180/pi*cph(out) - $phase_i_28
let step = step - 360*floor(step/360)
let value = step
echo "main_invert_phase_deg = $&value"
alter vmi dc = high

* COLLECTOR NODE
* RF off, 1 A into col_ip; the node admittance gives its capacitance and the quad pole
alter vrf_p acmag = 0
alter vrf_n acmag = 0
alter iprobe acmag = 1
set cap_max = 0
set pole_min = 1000
foreach code 0 64 127
  let code = $code
  alter vd6 dc = floor(code / 64) * high
  alter vd5 dc = (floor(code / 32) - 2 * floor(code / 64)) * high
  alter vd4 dc = (floor(code / 16) - 2 * floor(code / 32)) * high
  alter vd3 dc = (floor(code / 8) - 2 * floor(code / 16)) * high
  alter vd2 dc = (floor(code / 4) - 2 * floor(code / 8)) * high
  alter vd1 dc = (floor(code / 2) - 2 * floor(code / 4)) * high
  alter vd0 dc = (code - 2 * floor(code / 2)) * high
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
