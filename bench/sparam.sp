* LNA S-parameters and stability

.include $ROOT/netlist/coil.sp
.include $ROOT/netlist/lna_top.sp
.include $ROOT/bench/fixture.sp
.include $ROOT/bench/trim_pins.sp

* Ports
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
.include $ROOT/bench/trim.sp

* Interstage loop resonance, where the last sweep puts the coils' Q of 7
let loop_resonance = 12.4e9

* Sweep with the coils as drawn
sp lin 200 0.1e9 20e9
let Rbase = 50
wrs2p sparam_nominal.s2p

* Sweep again with Q = 7 at each band edge and at the loop resonance
* The coils keep their DC resistance, so the bias does not move.
alterparam coil_fq=3.1e9
reset
option temp=$corner_temp
sp lin 200 0.1e9 20e9
let Rbase = 50
wrs2p sparam_band_low.s2p

alterparam coil_fq=10.6e9
reset
option temp=$corner_temp
sp lin 200 0.1e9 20e9
let Rbase = 50
wrs2p sparam_band_high.s2p

alterparam coil_fq=$&loop_resonance
reset
option temp=$corner_temp
sp lin 200 0.1e9 20e9
let Rbase = 50
wrs2p sparam_loop.s2p
.endc

.end
