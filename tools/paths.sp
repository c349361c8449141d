Phaser path responses against code, maximum gain, 25 to 31 GHz in 1 GHz steps
.param tone=0 en_delay=1
.include ../../spice/xfmr.sp
.include ../../spice/phaser.sp
.include ../../benches/fixture.inc
.include ../../benches/control_lines.inc
.include ../../benches/solver.inc

.control
set num_threads=1
set wr_singlescale
set appendwrite
let high = @vvddd[dc]
let code = first_code
let combination = 0
alter vhold dc = high
alter vmi dc = high

* Columns: for each code, aux in phase with Q +, aux in phase with Q -,
* aux inverted with Q +, aux inverted with Q -
while code <= last_code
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
    wrdata paths.dat real(v(rfout)) imag(v(rfout))
    destroy
    let combination = combination + 1
  end
  let code = code + 1
end
.endc
.end
