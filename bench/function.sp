* LNA transient gain at 6 GHz

.include $ROOT/netlist/coil.sp
.include $ROOT/netlist/lna_top.sp
.include $ROOT/bench/fixture.sp
.include $ROOT/bench/trim_register.sp

* 6 GHz tone of -40 dBm available from 50 ohm, starting after the bias settles
* The tone stays off during the trim sweep, whose steps it would shrink.
.param tone_frequency=6e9 tone_amplitude=6.325m tone_start=5.5u
vrf rfsource 0 dc 0 sin(0 {trim_run > 0.5 ? 0 : tone_amplitude} {tone_frequency} {tone_start})
rsource rfsource rfin r=50
rload rfout 0 r=50

* A shunt of 1 Tohm on every node
* Without it, runs at slow_hot and slow_cold stopped during the trim sweep at
* 19.125 us, a rising edge of lna_ctrl's clock, after a Q_B unit's
* self-heating node read NaN ("timestep too small"). The shunt draws at most
* 2.5 pA from a node at 2.5 V and moved the gain at tt by 0.0001 dB.
.option rshunt=1e12

* Time points every 3 ps while the tone runs
* Left to the truncation error alone, gear integration reads the gain about
* 0.07 dB low at 6 GHz. The pacing source sits on a node of its own.
vpace pace 0 pwl(0 0 3p 1 6p 0 r=0 td={trim_run > 0.5 ? 1 : tone_start})
rpace pace 0 1k

.control
.include $ROOT/bench/trim.sp

* Power up at the corner, reset loading the stored code, then apply the tone
let sine = @vrf[sin]
let tone_frequency = sine[2]
let window_end = sine[3] + 4n
let window_begin = window_end - 12/tone_frequency
save v(rfout) v(rfsource) v(trim3) v(trim2) v(trim1) v(trim0)
option method=gear
tran 1n $&window_end 0 1n uic

* Fundamental of the source and of the output over the last 12 cycles
let phase = 2*pi*tone_frequency*time
let source_in = v(rfsource)*cos(phase)
let source_quadrature = v(rfsource)*sin(phase)
let output_in = v(rfout)*cos(phase)
let output_quadrature = v(rfout)*sin(phase)
meas tran source_in_integral integ source_in from=$&window_begin to=$&window_end
meas tran source_quadrature_integral integ source_quadrature from=$&window_begin to=$&window_end
meas tran output_in_integral integ output_in from=$&window_begin to=$&window_end
meas tran output_quadrature_integral integ output_quadrature from=$&window_begin to=$&window_end
let source_amplitude = sqrt(source_in_integral^2 + source_quadrature_integral^2)
let output_amplitude = sqrt(output_in_integral^2 + output_quadrature_integral^2)
let tran_gain_db = 20*log10(2*output_amplitude/source_amplitude)
print tran_gain_db

* Check that the register's pins carry the chosen code
let logic_threshold = @vvddd[dc]/2
meas tran pin_level0 find v(trim0) at=$&window_end
meas tran pin_level1 find v(trim1) at=$&window_end
meas tran pin_level2 find v(trim2) at=$&window_end
meas tran pin_level3 find v(trim3) at=$&window_end
let pin_high = vector(4)
let pin_high[0] = pin_level0 gt logic_threshold
let pin_high[1] = pin_level1 gt logic_threshold
let pin_high[2] = pin_level2 gt logic_threshold
let pin_high[3] = pin_level3 gt logic_threshold
let pin_code = pin_high[0] + 2*pin_high[1] + 4*pin_high[2] + 8*pin_high[3]
print pin_code
if pin_code <> $trim_choice
  echo "Error: the TRIM pins carry code $&pin_code, not the chosen code $trim_choice"
  quit 1
end
.endc

.end
