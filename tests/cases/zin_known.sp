* Known impedances for the input-impedance measurement

* A series RC reads a flat 25 ohm, a parallel RC a real part that falls
* as R / (1 + (w R C)^2)
iprobe_series 0 series dc 0 ac 1
rseries series mid 25
cseries mid 0 1p
iprobe_parallel 0 parallel dc 0 ac 1
rparallel parallel 0 50
cparallel parallel 0 0.3p

.control
set wr_singlescale
set wr_vecnames
ac lin 76 3.1e9 10.6e9
let zin = v(series)
wrdata zin_hold0.data zin
let zin = v(parallel)
wrdata zin_hold1.data zin
.endc

.end
