* Matched 10 dB attenuator, noise figure

* T pad for Z0 = 50 ohm and K = 10^(10/20), at the circuit temperature
.param gain_factor={10**(10/20)}
.param series_ohms={50*(gain_factor - 1)/(gain_factor + 1)}
.param shunt_ohms={2*50*gain_factor/(gain_factor**2 - 1)}
.param corner_temp=27

* Source and load as in the noise bench
vrf rfsource 0 dc 0 ac 1
rsource rfsource rfin r=50 dtemp={16.85 - corner_temp}
rseries1 rfin mid {series_ohms}
rshunt mid 0 {shunt_ohms}
rseries2 mid rfout {series_ohms}
rload rfout 0 r=50 noisy=0

* Next stage, whose noise the measurement leaves out
xnext rfout next_stage
.subckt next_stage in
rinput in 0 2k
.ends next_stage

.control
set corner_temp = $temp
alterparam corner_temp=$corner_temp
reset
noise v(rfout) vrf lin 76 3.1e9 10.6e9 1
setplot noise1
set filetype=ascii
write noise.raw
.endc

.end
