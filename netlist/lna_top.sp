* UWB LNA top level with coils

.param coil_fq=5.73e9

.subckt lna_top rfin rfout vcc gnd iref trim3 trim2 trim1 trim0
xcore rfin rfout vcc gnd iref trim3 trim2 trim1 trim0
+ lg e1 c1 e2 g2 b2 c2 ld2 lna_core

* Coils
xl2 rfin gnd coil l=3.01n fq={coil_fq} ; L2, shunt resonator
xlg rfin lg coil l=0.72n fq={coil_fq} ; Lg, series arm with Ls and Ct
xls e1 gnd coil l=0.22n fq={coil_fq} ; Ls, real input part wT Ls
xlld1 c1 e2 coil l=0.59n fq={coil_fq} ; L_LD1, interstage load
xlg2 g2 b2 coil l=0.33n fq={coil_fq} ; L_G2, with C_G near 5.8 GHz
xlld2 c2 ld2 coil l=0.37n fq={coil_fq} ; L_LD2, load peaking

* Wire loads
* Each core pin that meets a coil gets 20 fF for its route and the coil's
* terminal, and rfin and rfout 30 fF for their longer pad routes. These go
* once the core is extracted.
cwire_rfin rfin gnd 30f
cwire_rfout rfout gnd 30f
cwire_lg lg gnd 20f
cwire_e1 e1 gnd 20f
cwire_c1 c1 gnd 20f
cwire_e2 e2 gnd 20f
cwire_g2 g2 gnd 20f
cwire_b2 b2 gnd 20f
cwire_c2 c2 gnd 20f
cwire_ld2 ld2 gnd 20f

.ends lna_top
