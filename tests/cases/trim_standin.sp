* Trim stand-in with a known supply current per code

.param standin_base=6.74m standin_step=0.2m

.subckt lna_core rfin rfout vcc gnd iref trim3 trim2 trim1 trim0 cin lg e1 c1 e2 cby gby gc2 g2 b2 c2 ld2

* Pin loads
riref iref gnd 44k
rrfin rfin gnd 1k
rrfout rfout gnd 1k

* Supply current of standin_base plus standin_step per code
* The current scales down below 1 V of VCC, so the ramp starts from zero.
bsupply vcc gnd i=({standin_base} + {standin_step}*(v(trim0,gnd) + 2*v(trim1,gnd) + 4*v(trim2,gnd) + 8*v(trim3,gnd))/{vddd})
+ *min(1, max(0, v(vcc,gnd)))

.ends lna_core

* No coils
.subckt lna_coils rfin rfout gnd cin lg e1 c1 e2 cby gby gc2 g2 b2 c2 ld2
.ends lna_coils
