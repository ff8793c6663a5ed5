* LNA production trim

* Target supply current
let trim_target = 8.2e-3

* Code sweep timing
* A code change kicks the DAC's filtered gate node through the switched sinks,
* and the kick dies away with the filter's 550 ns. Steps of 1.5 us read the
* current within about 0.15 %, and the bias has settled 5 us after power-up.
let trim_start = 5u
let trim_step = 1.5u
let trim_stop = trim_start + 16*trim_step
let trim_max_step = trim_step/40

* Keep the corner temperature
set corner_temp = $temp

* Sweep the codes at 27 C and 2.5 V
alterparam trim_run=1
alterparam trim_start=$&trim_start
alterparam trim_step=$&trim_step
reset
option temp=27
option method=gear
save i(vsupply)
tran $&trim_max_step $&trim_stop 0 $&trim_max_step uic

* Average the current over the second half of every step
* A failed measure keeps its old value, so the current is cleared first and
* any code left at zero stops ngspice with a non-zero exit.
let trim_current = vector(16)
let code = 0
while code < 16
  let window_end = trim_start + (code + 1)*trim_step
  let window_begin = window_end - trim_step/2
  let trim_sample = 0
  meas tran trim_sample avg i(vsupply) from=$&window_begin to=$&window_end
  let trim_current[code] = -trim_sample
  let code = code + 1
end
let trim_lowest = vecmin(trim_current)
if trim_lowest <= 0
  echo "Error: the trim measured no supply current for at least one code"
  quit 1
end

* Pick the nearest code
let trim_error = abs(trim_current - trim_target)
let trim_code = 0
let code = 1
while code < 16
  if trim_error[code] < trim_error[trim_code]
    let trim_code = code
  end
  let code = code + 1
end

* Report the choice
let trim_icc_ma = trim_current[trim_code]*1e3
let trim_target_ma = trim_target*1e3
let trim_end_low = trim_current[0]*1e3
let trim_end_high = trim_current[15]*1e3
if trim_end_low > trim_end_high
  let trim_end_low = trim_current[15]*1e3
  let trim_end_high = trim_current[0]*1e3
end
if trim_target_ma < trim_end_low
  echo "trim out of range: target $&trim_target_ma mA is below the DAC range ($&trim_end_low to $&trim_end_high mA), end code $&trim_code kept"
end
if trim_target_ma > trim_end_high
  echo "trim out of range: target $&trim_target_ma mA is above the DAC range ($&trim_end_low to $&trim_end_high mA), end code $&trim_code kept"
end
print trim_code trim_icc_ma trim_target_ma
set trim_choice = "$&trim_code"
destroy all
delete all

* Hold the code and return to the corner
alterparam trim_run=0
alterparam trim_code=$trim_choice
alterparam corner_temp=$corner_temp
reset
option temp=$corner_temp
