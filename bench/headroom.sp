* LNA HBT headroom with the bias partly on

.include $ROOT/netlist/coil.sp
.include $ROOT/netlist/lna_top.sp
.include $ROOT/bench/fixture.sp
.include $ROOT/bench/trim_pins.sp

* RF ends
rsource rfin 0 r=50
rload rfout 0 r=50

.control
.include $ROOT/bench/trim.sp

* Sweep the bias from zero to 1.2 times its setting, code held
let iref_setting = @ireference[dc]
let iref_top = 1.2*iref_setting
let iref_step = iref_setting/200
.include $ROOT/bench/vce_nodes.sp
dc ireference 0 $&iref_top $&iref_step
.include $ROOT/bench/vce.sp
let vce_sweep_v = vecmax(vce_all)
let peak_index = 0
let point = 0
while point < length(vce_all)
  if vce_all[point] > vce_all[peak_index]
    let peak_index = point
  end
  let point = point + 1
end
let peak_iref_ua = peak_index*iref_step*1e6
set vce_sweep = "$&vce_sweep_v"
set peak_iref = "$&peak_iref_ua"
destroy all

* Power up with the reference present, then with it arriving 1 us late
set vce_powerup = "0"
foreach delay 0 1.1u
  alterparam iref_delay=$delay
  reset
  option temp=$corner_temp
  option method=gear
  .include $ROOT/bench/vce_nodes.sp
  tran 2n 6u 0 2n uic
  .include $ROOT/bench/vce.sp
  let vce_run = vecmax(vce_all)
  echo "power-up with the reference $delay s after the supply: largest VCE $&vce_run V"
  if vce_run > $vce_powerup
    set vce_powerup = "$&vce_run"
  end
  destroy all
end

* Worst of the sweep and both power-ups
let vce_sweep_v = $vce_sweep
let vce_sweep_iref_ua = $peak_iref
let vce_powerup_v = $vce_powerup
let vce_bias_max_v = vce_sweep_v
if vce_powerup_v > vce_sweep_v
  let vce_bias_max_v = vce_powerup_v
end
print vce_sweep_v vce_sweep_iref_ua vce_powerup_v vce_bias_max_v
.endc

.end
