* Lumped coil with a Q of 7

* The DC resistance, Rs in parallel with Rp, is the coil's loss at the band's
* geometric centre (2 pi 5.73 GHz L / 14) whatever fq is, so the bias never
* moves with a sweep of fq. Rp then sets the Q to exactly 7 at fq, which must
* lie above 2.87 GHz. Two fixed-point steps solve both conditions to 1 ppm.
* Both loss resistors are ideal and free of temperature coefficient,
* because they stand for the coil's own loss and the PDK has no inductor model.
.subckt coil a b l=1n fq=5.73e9
.param dc_ohms={6.283185307*5.73e9*l/14}
.param reactance={6.283185307*fq*l}
.param rp_first={(dc_ohms*dc_ohms + reactance*reactance)/(reactance/7 - dc_ohms)}
.param rs_first={dc_ohms*rp_first/(rp_first - dc_ohms)}
.param rp_second={(rs_first*rs_first + reactance*reactance)/(reactance/7 - rs_first)}
.param rs_value={dc_ohms*rp_second/(rp_second - dc_ohms)}
.param rp_value={(rs_value*rs_value + reactance*reactance)/(reactance/7 - rs_value)}
lcoil a mid {l}
rseries mid b {rs_value}
rparallel a b {rp_value}
.ends coil
