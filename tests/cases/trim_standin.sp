* Trim stand-in with a known supply current per code

.param standin_base=6.74m standin_step=0.2m

.subckt lna_top rfin rfout vcc gnd iref trim3 trim2 trim1 trim0

* Pin loads
riref iref gnd 44k
rrfin rfin gnd 1k
rrfout rfout gnd 1k

* Supply current of standin_base plus standin_step per code
* The current scales down below 1 V of VCC, so the ramp starts from zero.
bsupply vcc gnd i=({standin_base} + {standin_step}*(v(trim0,gnd) + 2*v(trim1,gnd) + 4*v(trim2,gnd) + 8*v(trim3,gnd))/{vddd})
+ *min(1, max(0, v(vcc,gnd)))

.ends lna_top
