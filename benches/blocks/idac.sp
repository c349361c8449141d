idac block bench: code sweep with held tails and collector nodes

.param vdd=3.3
.param tail_low=0.45
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
iref_source vdd iref 63u
venable en 0 {vdd}

* held tails and collector nodes
vtail_i tail_i 0 0.45
vtail_q tail_q 0 0.45
vcol_ip col_ip 0 1.15
vcol_in col_in 0 1.15
vcol_qp col_qp 0 1.15
vcol_qn col_qn 0 1.15

* code bits, 0 or vdd
vbit6 bit6 0 0
vbit5 bit5 0 0
vbit4 bit4 0 0
vbit3 bit3 0 0
vbit2 bit2 0 0
vbit1 bit1 0 0
vbit0 bit0 0 0
ed6 d6 0 bit6 0 {vdd}
ed5 d5 0 bit5 0 {vdd}
ed4 d4 0 bit4 0 {vdd}
ed3 d3 0 bit3 0 {vdd}
ed2 d2 0 bit2 0 {vdd}
ed1 d1 0 bit1 0 {vdd}
ed0 d0 0 bit0 0 {vdd}

x1 tail_i tail_q col_ip col_in col_qp col_qn iref en d6 d5 d4 d3 d2 d1 d0 vdd 0 idac

.control
set num_threads=1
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
        alter vbit0 dc = b
      end
      if k = 1
        alter vbit1 dc = b
      end
      if k = 2
        alter vbit2 dc = b
      end
      if k = 3
        alter vbit3 dc = b
      end
      if k = 4
        alter vbit4 dc = b
      end
      if k = 5
        alter vbit5 dc = b
      end
      if k = 6
        alter vbit6 dc = b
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
    let sum_i_error = abs(tail_i + comp_i - 1000) / 10
    let sum_q_error = abs(tail_q + comp_q - 1000) / 10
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
