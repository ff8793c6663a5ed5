* LNA S-parameters and stability

.include $ROOT/netlist/coil.sp
.include $ROOT/netlist/lna_top.sp
.include $ROOT/bench/fixture.sp

* Ports
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
.include $ROOT/bench/trim.sp

* Interstage loop resonance, where the second sweep puts the coils' Q of 7
let loop_resonance = 12.85e9

* Budget figures from the operating point
* gm' = gm/(1 + gm re) per unit, summed over the 32 Q1 units. gm is the VBIC
* instance's intrinsic transconductance and re is the model card's emitter
* resistance at 27 C, so the figures hold at tt only. Ct is Cp plus cbe and
* cbeo of every Q1 unit (cbe includes the diffusion capacitance).
op
let gm1_eff = 0
let ct_f = @c.xdut.xcore.xamp.xcp.c1[capacitance]
let unit = 1
while unit <= 32
  let gm_unit = @q.xdut.xcore.xamp.xq1_{$&unit}.qnpn13g2[gm]
  let re_unit = @xdut.xcore.xamp.xq1_{$&unit}:npn13g2_nx_vbic[re]
  let gm1_eff = gm1_eff + gm_unit/(1 + gm_unit*re_unit)
  let ct_f = ct_f + @q.xdut.xcore.xamp.xq1_{$&unit}.qnpn13g2[cbe]
  let ct_f = ct_f + @xdut.xcore.xamp.xq1_{$&unit}:npn13g2_nx_vbic[cbeo]
  let unit = unit + 1
end
let gm_q2 = @q.xdut.xcore.xamp.xq2.qnpn13g2[gm]
let re_q2 = @xdut.xcore.xamp.xq2:npn13g2_nx_vbic[re]
let gm2_eff = gm_q2/(1 + gm_q2*re_q2)
let ct_pf = ct_f*1e12
print gm1_eff gm2_eff ct_pf

* Sweep with the coils as drawn
sp lin 200 0.1e9 20e9
let Rbase = 50
wrs2p sparam_nominal.s2p

* Sweep with Q = 7 at the loop resonance
alterparam coil_fq=$&loop_resonance
reset
option temp=$corner_temp
sp lin 200 0.1e9 20e9
let Rbase = 50
wrs2p sparam_loop.s2p
.endc

.end
