* LNA trim pins from sources

* Code change
* Outside the sweep the pins hold trim_code and, when trim_change is set, move
* to trim_next at that time. The default trim_next equals trim_code.
.param trim_next={trim_code} trim_change=0
.param next_bit0={trim_next - 2*floor(trim_next/2)}
.param next_bit1={floor(trim_next/2) - 2*floor(trim_next/4)}
.param next_bit2={floor(trim_next/4) - 2*floor(trim_next/8)}
.param next_bit3={floor(trim_next/8) - 2*floor(trim_next/16)}

* Trim pins
* While trim_run is set, bit n toggles every 2^n steps, so the code counts
* up from 0 to 15.
vdrive0 drive0 0 pulse({trim_run > 0.5 ? 0 : vddd*trim_bit0} {trim_run > 0.5 ? vddd : vddd*next_bit0}
+ {trim_run > 0.5 ? trim_start + trim_step : trim_change} {trim_edge} {trim_edge}
+ {trim_run > 0.5 ? trim_step - trim_edge : 1} {trim_run > 0.5 ? 2*trim_step : 2})
vdrive1 drive1 0 pulse({trim_run > 0.5 ? 0 : vddd*trim_bit1} {trim_run > 0.5 ? vddd : vddd*next_bit1}
+ {trim_run > 0.5 ? trim_start + 2*trim_step : trim_change} {trim_edge} {trim_edge}
+ {trim_run > 0.5 ? 2*trim_step - trim_edge : 1} {trim_run > 0.5 ? 4*trim_step : 2})
vdrive2 drive2 0 pulse({trim_run > 0.5 ? 0 : vddd*trim_bit2} {trim_run > 0.5 ? vddd : vddd*next_bit2}
+ {trim_run > 0.5 ? trim_start + 4*trim_step : trim_change} {trim_edge} {trim_edge}
+ {trim_run > 0.5 ? 4*trim_step - trim_edge : 1} {trim_run > 0.5 ? 8*trim_step : 2})
vdrive3 drive3 0 pulse({trim_run > 0.5 ? 0 : vddd*trim_bit3} {trim_run > 0.5 ? vddd : vddd*next_bit3}
+ {trim_run > 0.5 ? trim_start + 8*trim_step : trim_change} {trim_edge} {trim_edge}
+ {trim_run > 0.5 ? 8*trim_step - trim_edge : 1} {trim_run > 0.5 ? 16*trim_step : 2})
xbuffer0 trim0 drive0 vddd 0 sg13g2_buf_1
xbuffer1 trim1 drive1 vddd 0 sg13g2_buf_1
xbuffer2 trim2 drive2 vddd 0 sg13g2_buf_1
xbuffer3 trim3 drive3 vddd 0 sg13g2_buf_1
