* LNA two-tone IIP3 at 6 GHz

.include $ROOT/netlist/coil.sp
.include $ROOT/netlist/lna_top.sp
.include $ROOT/bench/fixture.sp
.include $ROOT/bench/trim_pins.sp

* Drive two equal tones at 5.98 and 6.02 GHz from 50 ohm
* tone_power is the available power of each tone in dBm. The tones stay off
* during the trim sweep, whose steps they would shrink.
.param tone_low=5.98e9 tone_high=6.02e9 tone_start=5.5u tone_power=-45
.param tone_amplitude={trim_run > 0.5 ? 0 : sqrt(0.4)*pwr(10, tone_power/20)}
vlow rfsource tone_mid dc 0 sin(0 {tone_amplitude} {tone_low} {tone_start})
vhigh tone_mid 0 dc 0 sin(0 {tone_amplitude} {tone_high} {tone_start})
rsource rfsource rfin r=50
rload rfout 0 r=50

* Pace the time points every 3 ps over the window
* Left to the truncation error alone, gear integration reads the gain low at
* 6 GHz. The pacing source sits on a node of its own, and the control section
* moves its start to the window.
.param pace_start=1
vpace pace 0 pwl(0 0 3p 1 6p 0 r=0 td={pace_start})
rpace pace 0 1k

.control
.include $ROOT/bench/trim.sp

* Place a 50 ns window 40 ns after the tones start
* Both tones and both third-order products (5.94 and 6.06 GHz) are multiples
* of 20 MHz, so each falls on whole cycles of the window. The start-up residue
* in the output has fallen more than 35 dB below the products by then.
let sine = @vlow[sin]
let tone_settle = 40n
let tone_window = 50n
let window_begin = sine[3] + tone_settle
let window_end = window_begin + tone_window

* Start the pacing and the record 30 ps early
* The first point written can fall a fraction of a step after the start, and
* the post script takes the last 50 ns.
let record_begin = window_begin - 30p

* Write one time column and the vector names
* Times are written to 15 digits, because the default nine resolve only 10 fs
* at 5.5 us.
set wr_singlescale
set wr_vecnames
set numdgt=15

* Power up once for each tone power and write the window
* The gain of 18.4 dB at tt was already 0.5 dB compressed at -30 dBm a tone
* (a run at -40, -35 and -30 dBm), so the highest level is -35 dBm.
foreach level 45 40 35
  alterparam tone_power=-$level
  alterparam pace_start=$&record_begin
  reset
  option temp=$corner_temp
  option method=gear
  save v(rfout) v(rfsource)
  tran 1n $&window_end $&record_begin 1n uic
  set tone_file = "iip3_minus{$level}.data"
  wrdata $tone_file v(rfout) v(rfsource)
  destroy all
end
.endc

.end
