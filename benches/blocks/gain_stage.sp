* gain_stage block bench

.option method=gear reltol=1e-4
.include ../../spice/xfmr.sp

Vvdd vdd 0 {vdd}

* VG FROM A REPLICA
* isolated hv NMOS at 6 uA/um, L = 0.6 um, source at 1.85 V
Vreplica_supply replica_supply 0 {vdd}
Vreplica_source replica_source 0 1.85
Ireplica replica_supply replica_gate 120u
Xmreplica replica_gate replica_gate replica_source replica_source sg13_hv_nmos w=20u l=0.6u ng=4 m=1 as=4.24p ad=3.8p ps=25.36u pd=21.52u
Vvg_scale vg_scale 0 1
Bvg vg 0 v=v(replica_gate)*v(vg_scale)

Vpd pd 0 0

* vb, the catch reference of the gate lines, at the bias cell's tt level (bias block
* bench at tt, 1.195 V) at every corner, like vg here; the ties hold the off lines at ct
* whatever vb is, and the whole-circuit benches run vb from the bias cell at each corner.
Vvb vb 0 1.195

* GAIN WORD
Vg6 g6 0 0
Vg5 g5 0 0
Vg4 g4 0 0
Vg3 g3 0 0
Vg2 g2 0 0
Vg1 g1 0 0
Vg0 g0 0 0

* MODULATOR
* Norton source with the quads' output admittance at 28 GHz and tt, 4.5 kohm and 63 fF
* between vm_p and vm_n, measured on the whole circuit (extracted vm_core) with the
* transformers open. The capacitance goes to ground on each side, and each side sinks
* the 1.2 mA of the stack through the interstage windings.
Isource_p vm_p 0 dc 1.2m ac 0.5
Isource_n vm_n 0 dc 1.2m ac 0.5 180
Rsource vm_p vm_n 4.5k
Csource_p vm_p 0 126f
Csource_n vm_n 0 126f

* TRANSFORMERS AND LOAD
Xinter vm_p vm_n ct src_p src_n ct interstage
Xdut src_p src_n ct vg vb pd g6 g5 g4 g3 g2 g1 g0 out_p out_n vdd 0 gain_stage
Xout out_p out_n vdd rfout 0 out_ct output_transformer
Rload rfout 0 50

.control
set num_threads=1
set units=degrees

op
let vdd_level = v(vdd)
let vg_level = v(vg)
let src_level = v(src_p)
let vds = v(out_p) - v(src_p)
let vgs = v(vg) - v(src_p)
echo "gs_vg_v = $&vg_level"
echo "gs_src_v = $&src_level"
echo "gs_vds_v = $&vds"
echo "gs_vgs_v = $&vgs"
set vdd_value = $&vdd_level

* GAIN STATES AT 28 GHZ
setplot const
let gains = vector(8)
let phases = vector(8)
let state = 0
while state < 8
  let bit = 0
  while bit < 7
    if bit < state
      alter vg$&bit dc = $vdd_value
    else
      alter vg$&bit dc = 0
    end
    let bit = bit + 1
  end
  ac lin 1 28e9 28e9
  let gain_db = db(v(rfout))
  let phase_deg = ph(v(rfout))
  set gain_value = $&gain_db
  set phase_value = $&phase_deg
  setplot const
  let gains[state] = $gain_value
  let phases[state] = $phase_value
  let state = state + 1
end
let steps = gains - gains[0] + vector(8)
let step_error = vecmax(abs(steps))
let phase_relative = phases - phases[0]
let phase_wrapped = phase_relative - 360 * floor((phase_relative + 180) / 360)
let phase_spread = vecmax(phase_wrapped) - vecmin(phase_wrapped)
let gain0 = gains[0]
print gains phases steps
echo "gs_gain_state0_db = $&gain0"
echo "gain_step_error_db = $&step_error"
echo "phase_spread_deg = $&phase_spread"

* POWER-DOWN
* vg low, pd high, modulator off
alter vpd dc = $vdd_value
alter vvg_scale dc = 0
alter isource_p dc = 0
alter isource_n dc = 0
alter vg0 dc = 0
alter vg1 dc = 0
alter vg2 dc = 0
alter vg3 dc = 0
alter vg4 dc = 0
alter vg5 dc = 0
alter vg6 dc = 0
op
let pd_src = v(src_p)
let pd_vds = v(out_p) - v(src_p)
let pd_vdg = v(out_p) - v(xdut.gate_out0)
let pd_vdd_ua = -i(vvdd) * 1e6
print v(pd) v(vg) v(ct) v(xdut.hold) v(src_p)
echo "gs_powerdown_src_v = $&pd_src"
echo "gs_powerdown_vds_max_v = $&pd_vds"
echo "gs_powerdown_vdg_max_v = $&pd_vdg"
echo "gs_powerdown_vdd_ua = $&pd_vdd_ua"
.endc
.end
