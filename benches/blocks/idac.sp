idac block bench: code sweep with held tails and collector nodes

.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}

* iref from the real bias cell, enabled
xbias vdd vdd 0 iref_bias vb vqh vql vg pd bias
viref iref_bias iref 0
venable en 0 {vdd}

* held tails and collector nodes
vtail_i tail_i 0 0.45
vtail_q tail_q 0 0.45
vcol_ip col_ip 0 1.15
vcol_in col_in 0 1.15
vcol_qp col_qp 0 1.15
vcol_qn col_qn 0 1.15

* CODE BITS
* 1.2 V logic levels through 1 kohm and the level shifters, as in the phaser
vbit6 bit6 0 0
vbit5 bit5 0 0
vbit4 bit4 0 0
vbit3 bit3 0 0
vbit2 bit2 0 0
vbit1 bit1 0 0
vbit0 bit0 0 0
rbit6 bit6 logic6 1k
rbit5 bit5 logic5 1k
rbit4 bit4 logic4 1k
rbit3 bit3 logic3 1k
rbit2 bit2 logic2 1k
rbit1 bit1 logic1 1k
rbit0 bit0 logic0 1k
xls6 logic6 d6 d6_b vddd vdd 0 level_shifter
xls5 logic5 d5 d5_b vddd vdd 0 level_shifter
xls4 logic4 d4 d4_b vddd vdd 0 level_shifter
xls3 logic3 d3 d3_b vddd vdd 0 level_shifter
xls2 logic2 d2 d2_b vddd vdd 0 level_shifter
xls1 logic1 d1 d1_b vddd vdd 0 level_shifter
xls0 logic0 d0 d0_b vddd vdd 0 level_shifter

x1 tail_i tail_q col_ip col_in col_qp col_qn iref en d6 d5 d4 d3 d2 d1 d0 vdd 0 idac

.control
set num_threads=1
let high = @vlogic[dc]
let error_max = 0
let margin_min = 10
let worst_code = -1
foreach low 0.45 0.6
  foreach code 0 1 63 64 126 127
    let n = $code
    let k = 0
    while k < 7
      let bit = floor(n / 2) * 2
      let b = n - bit
      let n = floor(n / 2)
      if k = 0
        alter vbit0 dc = b * high
      end
      if k = 1
        alter vbit1 dc = b * high
      end
      if k = 2
        alter vbit2 dc = b * high
      end
      if k = 3
        alter vbit3 dc = b * high
      end
      if k = 4
        alter vbit4 dc = b * high
      end
      if k = 5
        alter vbit5 dc = b * high
      end
      if k = 6
        alter vbit6 dc = b * high
      end
      let k = k + 1
    end

    * the path with less current sits higher
    if $code < 64
      alter vtail_i dc = $low
      alter vtail_q dc = 0.45
    else
      alter vtail_i dc = 0.45
      alter vtail_q dc = $low
    end

    op
    let tail_i = -i(vtail_i) * 1e6
    let tail_q = -i(vtail_q) * 1e6
    let comp_i = (-i(vcol_ip) - i(vcol_in)) * 1e6
    let comp_q = (-i(vcol_qp) - i(vcol_qn)) * 1e6
    * full scale is 254 units of iref/16
    let full_scale = 15.875 * i(viref) * 1e6
    let sum_i_error = abs(tail_i + comp_i - full_scale) / full_scale * 100
    let sum_q_error = abs(tail_q + comp_q - full_scale) / full_scale * 100
    if sum_i_error > error_max
      let error_max = sum_i_error
    end
    if sum_q_error > error_max
      let error_max = sum_q_error
    end
    if $low = 0.45
      echo "tail_i_ua_code$code = $&tail_i"
      echo "tail_q_ua_code$code = $&tail_q"
      echo "comp_i_ua_code$code = $&comp_i"
      echo "comp_q_ua_code$code = $&comp_q"
    end

    let margin = vector(11)
    let margin[0] = @n.x1.xtail_sink0.nsg13_hv_nmos[vds] - @n.x1.xtail_sink0.nsg13_hv_nmos[vdss]
    let margin[1] = @n.x1.xtail_sink1.nsg13_hv_nmos[vds] - @n.x1.xtail_sink1.nsg13_hv_nmos[vdss]
    let margin[2] = @n.x1.xtail_sink2.nsg13_hv_nmos[vds] - @n.x1.xtail_sink2.nsg13_hv_nmos[vdss]
    let margin[3] = @n.x1.xtail_sink3.nsg13_hv_nmos[vds] - @n.x1.xtail_sink3.nsg13_hv_nmos[vdss]
    let margin[4] = @n.x1.xtail_sink4.nsg13_hv_nmos[vds] - @n.x1.xtail_sink4.nsg13_hv_nmos[vdss]
    let margin[5] = @n.x1.xtail_sink5.nsg13_hv_nmos[vds] - @n.x1.xtail_sink5.nsg13_hv_nmos[vdss]
    let margin[6] = @n.x1.xtail_sink6.nsg13_hv_nmos[vds] - @n.x1.xtail_sink6.nsg13_hv_nmos[vdss]
    let margin[7] = @n.x1.xcomp_sink_p0.nsg13_hv_nmos[vds] - @n.x1.xcomp_sink_p0.nsg13_hv_nmos[vdss]
    let margin[8] = @n.x1.xcomp_sink_p6.nsg13_hv_nmos[vds] - @n.x1.xcomp_sink_p6.nsg13_hv_nmos[vdss]
    let margin[9] = @n.x1.xcomp_sink_n0.nsg13_hv_nmos[vds] - @n.x1.xcomp_sink_n0.nsg13_hv_nmos[vdss]
    let margin[10] = @n.x1.xcomp_sink_n6.nsg13_hv_nmos[vds] - @n.x1.xcomp_sink_n6.nsg13_hv_nmos[vdss]
    if vecmin(margin) < margin_min
      let margin_min = vecmin(margin)
    end
  end
  if $low = 0.45
    echo "col_sum_error_nominal_pct = $&error_max"
  end
end
echo "col_sum_error_pct = $&error_max"
echo "sink_margin_min_v = $&margin_min"
let supply = -i(vsupply) * 1e6
echo "vdd_current_ua = $&supply"
echo "gate_v = $&v(iref)"
echo "vcasc_v = $&v(x1.vcasc)"
echo "tail_node_v = $&v(x1.tail_node6)"
.endc
.end
