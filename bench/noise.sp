* LNA noise figure

.include $ROOT/netlist/coil.sp
.include $ROOT/netlist/lna_top.sp
.include $ROOT/bench/fixture.sp
.include $ROOT/bench/trim_pins.sp

* Source at 290 K and a noiseless load
* ngspice makes a resistor's noise at the circuit temperature even when it is
* given temp=, so the source takes dtemp instead.
vrf rfsource 0 dc 0 ac 1
rsource rfsource rfin r=50 dtemp={16.85 - corner_temp}
rload rfout 0 r=50 noisy=0

.control
.include $ROOT/bench/trim.sp

* Noise densities of every device over the band
noise v(rfout) vrf lin 76 3.1e9 10.6e9 1
setplot noise1
set filetype=ascii
write noise.raw
.endc

.end
