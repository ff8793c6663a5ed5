* One coil driven by a 1 A test current

xcoil a 0 coil l={coil_l} fq={coil_fq}
itest 0 a dc 1m ac 1
.csparam test_frequency={test_at}

.control
op
let dc_ohms = v(a)/1m
print dc_ohms
ac lin 1 $&test_frequency $&test_frequency
let quality = imag(v(a))/real(v(a))
print quality
.endc

.end
