Phaser collector bench: quad current of each vm_core collector node over IDAC codes 0 to 127
.param tone=0 en_delay=1
.include ../spice/xfmr.sp
.include ../spice/phaser.sp
.include fixture.inc

* Newton from scratch never converges on the whole circuit, so each operating point
* goes straight to gmin stepping; that saves about a third of its time.
.option noopiter

.control
set num_threads=1
let high = @vvddd[dc]
alter vhold dc = high
alter vmi dc = high
alter vmq dc = high
alter vai dc = high
alter vaq dc = high
compose codes values 0 1 2 3 7 8 15 16 31 32 48 63 64 65 79 95 96 111 112 119 120 124 125 126 127
let count = length(codes)
let index = 0
let lowest = vector(4) + 1
let highest = vector(4) * 0
let vce_lowest = 10

while index < count
  let code = codes[index]
  alter vd6 dc = floor(code / 64) * high
  alter vd5 dc = (floor(code / 32) - 2 * floor(code / 64)) * high
  alter vd4 dc = (floor(code / 16) - 2 * floor(code / 32)) * high
  alter vd3 dc = (floor(code / 8) - 2 * floor(code / 16)) * high
  alter vd2 dc = (floor(code / 4) - 2 * floor(code / 8)) * high
  alter vd1 dc = (floor(code / 2) - 2 * floor(code / 4)) * high
  alter vd0 dc = (code - 2 * floor(code / 2)) * high
  op

  * QUAD EMITTER CURRENT OF EACH COLLECTOR NODE
  let node = vector(4)
  let node[0] = -(@q.xdut.xvm.xmain_i1.qnpn13g2[ie] + @q.xdut.xvm.xmain_i2.qnpn13g2[ie] + @q.xdut.xvm.xaux_i1.qnpn13g2[ie] + @q.xdut.xvm.xaux_i2.qnpn13g2[ie])
  let node[1] = -(@q.xdut.xvm.xmain_i3.qnpn13g2[ie] + @q.xdut.xvm.xmain_i4.qnpn13g2[ie] + @q.xdut.xvm.xaux_i3.qnpn13g2[ie] + @q.xdut.xvm.xaux_i4.qnpn13g2[ie])
  let node[2] = -(@q.xdut.xvm.xmain_q1.qnpn13g2[ie] + @q.xdut.xvm.xmain_q2.qnpn13g2[ie] + @q.xdut.xvm.xaux_q1.qnpn13g2[ie] + @q.xdut.xvm.xaux_q2.qnpn13g2[ie])
  let node[3] = -(@q.xdut.xvm.xmain_q3.qnpn13g2[ie] + @q.xdut.xvm.xmain_q4.qnpn13g2[ie] + @q.xdut.xvm.xaux_q3.qnpn13g2[ie] + @q.xdut.xvm.xaux_q4.qnpn13g2[ie])
  let lowest = (node lt lowest) * node + (node ge lowest) * lowest
  let highest = (node gt highest) * node + (node le highest) * highest

  * LOWEST QUAD AND PAIR VCE; A PAIR WITH NO TAIL CURRENT IS LEFT OUT
  let quad_vce = min(v(xdut.vm_p), v(xdut.vm_n)) - max(max(v(xdut.col_ip), v(xdut.col_in)), max(v(xdut.col_qp), v(xdut.col_qn)))
  let vce_lowest = min(vce_lowest, quad_vce)
  if code > 0
    let vce_lowest = min(vce_lowest, min(v(xdut.col_ip), v(xdut.col_in)) - v(xdut.tail_i))
  end
  if code < 127
    let vce_lowest = min(vce_lowest, min(v(xdut.col_qp), v(xdut.col_qn)) - v(xdut.tail_q))
  end
  destroy
  let index = index + 1
end

let deviation = 100 * vecmax((highest - lowest) / (highest + lowest))
let mean_ua = 1e6 * mean(highest + lowest) / 2
echo "collector_current_deviation_pct = $&deviation"
echo "collector_current_ua = $&mean_ua"
echo "vce_lowest_v = $&vce_lowest"
.endc
.end
