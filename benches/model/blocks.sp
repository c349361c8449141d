Phaser model bench: the blocks at their own ports in the whole circuit, then the 64 states
.param tone=0 en_delay=1
.include ../../spice/xfmr.sp
.include ../../spice/phaser.sp
.include ../fixture.inc
.include ../control_lines.inc
.include ../state_table.inc
.include ../seeds/solver.inc
.include ../seeds/phaser.inc
.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set appendwrite
let high = @vvddd[dc]
alter vhold dc = high

* MAXIMUM GAIN
foreach bit 0 1 2 3 4 5 6
  alter vg$bit dc = 0
end

* FILTER OUTPUTS AND PATH RESPONSES AT THE FIT CODES
* For each code: aux in phase with Q +, aux in phase with Q -, aux inverted with Q +,
* aux inverted with Q -, all with the I main quad positive.
compose fit_codes values 0 32 64 96 127
alter vmi dc = high
let index = 0
while index < length(fit_codes)
  let code = fit_codes[index]
  alter vd6 dc = floor(code / 64) * high
  alter vd5 dc = (floor(code / 32) - 2 * floor(code / 64)) * high
  alter vd4 dc = (floor(code / 16) - 2 * floor(code / 32)) * high
  alter vd3 dc = (floor(code / 8) - 2 * floor(code / 16)) * high
  alter vd2 dc = (floor(code / 4) - 2 * floor(code / 8)) * high
  alter vd1 dc = (floor(code / 2) - 2 * floor(code / 4)) * high
  alter vd0 dc = (code - 2 * floor(code / 2)) * high
  let combination = 0
  while combination < 4
    let aux_same = 1 - floor(combination / 2)
    let q_sign = 1 - (combination - 2 * floor(combination / 2))
    alter vai dc = aux_same * high
    alter vmq dc = q_sign * high
    alter vaq dc = (aux_same * q_sign + (1 - aux_same) * (1 - q_sign)) * high
    ac lin 7 25e9 31e9
    let base_i = v(xdut.ip) - v(xdut.in)
    let base_q = v(xdut.qp) - v(xdut.qn)
    wrdata paths.dat real(v(rfout)) imag(v(rfout))
    wrdata base_i.dat real(base_i) imag(base_i)
    wrdata base_q.dat real(base_q) imag(base_q)
    destroy
    let combination = combination + 1
  end
  let index = index + 1
end

* PHASE STATE 0
alter vd6 dc = table_d6[0] * high
alter vd5 dc = table_d5[0] * high
alter vd4 dc = table_d4[0] * high
alter vd3 dc = table_d3[0] * high
alter vd2 dc = table_d2[0] * high
alter vd1 dc = table_d1[0] * high
alter vd0 dc = table_d0[0] * high
alter vmi dc = table_mi[0] * high
alter vmq dc = table_mq[0] * high
alter vai dc = table_ai[0] * high
alter vaq dc = table_aq[0] * high

* GAIN STEERING AT PHASE STATE 0
* Each table row is copied first because ngspice drops an index written straight after
* a substituted name.
let gain = 1
while gain < 8
  foreach bit 0 1 2 3 4 5 6
    let row = table_g$bit
    let level = row[gain] * high
    alter vg$bit dc = $&level
  end
  ac lin 7 25e9 31e9
  wrdata steering.dat real(v(rfout)) imag(v(rfout))
  destroy
  let gain = gain + 1
end
foreach bit 0 1 2 3 4 5 6
  alter vg$bit dc = 0
end

* WHOLE CIRCUIT, 64 PHASE STATES AT MAXIMUM GAIN
let state = 0
while state < 64
  alter vd6 dc = table_d6[state] * high
  alter vd5 dc = table_d5[state] * high
  alter vd4 dc = table_d4[state] * high
  alter vd3 dc = table_d3[state] * high
  alter vd2 dc = table_d2[state] * high
  alter vd1 dc = table_d1[state] * high
  alter vd0 dc = table_d0[state] * high
  alter vmi dc = table_mi[state] * high
  alter vmq dc = table_mq[state] * high
  alter vai dc = table_ai[state] * high
  alter vaq dc = table_aq[state] * high
  ac lin 7 25e9 31e9
  wrdata states.dat real(v(rfout)) imag(v(rfout))
  destroy
  let state = state + 1
end
.endc
.end
