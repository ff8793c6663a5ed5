* Lumped coil with a Q of 7

* Both loss resistors are ideal and free of temperature coefficient,
* because they stand for the coil's own loss and the PDK has no inductor model.
.subckt coil a b l=1n fq=5.73e9
.param reactance={6.283185307*fq*l}
lcoil a mid {l}
rseries mid b {reactance/14}
rparallel a b {14*reactance}
.ends coil
