* Largest HBT collector-emitter voltage

* Q1 units, Q2, the diode stack and the Q_B units, point by point in the
* current plot. Save the nodes with vce_nodes.sp before the analysis.
* A Q_B emitter sits on its R_EB, at or above ground, so the bias node bounds
* every Q_B unit's VCE. Those emitter nets are alike, so the extracted netlist
* gives them no schematic names.
let vce_all = max(v(c1) - v(e1), v(c2) - v(e2))
let vce_all = max(vce_all, v(xcore.xamp.d1) - v(xcore.xamp.d2))
let vce_all = max(vce_all, v(xcore.xamp.d2))
let vce_all = max(vce_all, v(xcore.bias))
