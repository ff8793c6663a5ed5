* LNA supply current against trim code

.include $ROOT/netlist/coil.sp
.include $ROOT/netlist/lna_top.sp
.include $ROOT/bench/fixture.sp
.include $ROOT/bench/trim_pins.sp
rsource rfin 0 r=50
rload rfout 0 r=50

.control
* Sweep timing of the production trim
let sweep_start = 5u
let sweep_step = 1.5u
let sweep_stop = sweep_start + 16*sweep_step
let sweep_max_step = sweep_step/40
alterparam trim_run=1
alterparam trim_start=$&sweep_start
alterparam trim_step=$&sweep_step

* Step the codes at each temperature, VCC at 2.5 V
foreach temperature -20 27 85
  reset
  option temp=$temperature
  option method=gear
  save i(vsupply)
  tran $&sweep_max_step $&sweep_stop 0 $&sweep_max_step uic
  let code = 0
  while code < 16
    let window_end = sweep_start + (code + 1)*sweep_step
    let window_begin = window_end - sweep_step/2
    let sample = 0
    meas tran sample avg i(vsupply) from=$&window_begin to=$&window_end
    let current_ma = -sample*1e3
    echo "code_current $temperature $&code $&current_ma"
    let code = code + 1
  end
  destroy all
end
.endc

.end
