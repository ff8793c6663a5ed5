* LNA supply current and HBT headroom

.include $ROOT/netlist/coil.sp
.include $ROOT/netlist/lna_top.sp
.include $ROOT/bench/fixture.sp
.include $ROOT/bench/trim_pins.sp

* RF ends
rsource rfin 0 r=50
rload rfout 0 r=50

.control
.include $ROOT/bench/trim.sp

* Power up at the corner with the code held
let settle_begin = 5.5u
let settle_end = 6u
let max_step = 5n
save i(vsupply) v(vcc)
.include $ROOT/bench/vce_nodes.sp
option method=gear
tran $&max_step $&settle_end 0 $&max_step uic

* Supply current and power after settling
let supply_power = -v(vcc)*i(vsupply)
meas tran supply_amps avg i(vsupply) from=$&settle_begin to=$&settle_end
meas tran supply_watts avg supply_power from=$&settle_begin to=$&settle_end
let icc_ma = -supply_amps*1e3
let power_mw = supply_watts*1e3

* Collector-emitter voltages after settling
.include $ROOT/bench/vce.sp
let vce_q1 = v(c1) - v(e1)
let vce_q2 = v(c2) - v(e2)
meas tran vce1_v avg vce_q1 from=$&settle_begin to=$&settle_end
meas tran vce2_v avg vce_q2 from=$&settle_begin to=$&settle_end
meas tran vce_max_v max vce_all from=$&settle_begin to=$&settle_end

print icc_ma power_mw
.endc

.end
