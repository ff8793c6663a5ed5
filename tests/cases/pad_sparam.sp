* Matched 6 dB attenuator, S-parameters

* T pad for Z0 = 50 ohm and K = 10^(6/20)
.param gain_factor={10**(6/20)}
.param series_ohms={50*(gain_factor - 1)/(gain_factor + 1)}
.param shunt_ohms={2*50*gain_factor/(gain_factor**2 - 1)}

vport1 in 0 dc 0 ac 1 portnum 1 z0 50
rseries1 in mid {series_ohms}
rshunt mid 0 {shunt_ohms}
rseries2 mid out {series_ohms}
vport2 out 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 200 0.1e9 20e9
let Rbase = 50
wrs2p sparam_nominal.s2p
.endc

.end
