* UWB LNA top level with coils

.param coil_fq=5.73e9
.param strap_scale=1

* Coils, straps and pin loads around the core
.subckt lna_coils rfin rfout gnd cin lg e1 c1 e2 cby gby gc2 g2 b2 c2 ld2
xl2 rfin gnd coil l=3.62n fq={coil_fq} ; L2, shunt resonator with C2 and Cin's plate
xlg cin lgr coil l=0.697n fq={coil_fq} ; Lg, series arm with Ls and Ct
xls e1s gnd coil l=0.176n fq={coil_fq} ; Ls, real input part wT Ls
xlld1 c1 e2 coil l=0.76n fq={coil_fq} ; L_LD1, interstage load
xlg2 g2 b2r coil l=0.404n fq={coil_fq} ; L_G2, with C_G near 5.8 GHz
xlld2 c2 ld2 coil l=0.425n fq={coil_fq} ; L_LD2, load peaking

* Strap inductance, which Magic does not extract
* Each strap sits in the loop whose current it carries. Each piece is a
* straight bar, L = 0.2 l (ln(2 l/(w + t)) + 0.5 + 0.2235 (w + t)/l) nH with
* l, w and t in mm, and strap_scale moves every estimate at once.
lstrap_e1 e1 e1r {6p*strap_scale}
lstrap_b1 lgr lgb {15p*strap_scale}
lstrap_e2 e2 e2r {10p*strap_scale}
lreturn_cby gby gnd {10p*strap_scale}
lreturn_c2 gc2 gnd {5p*strap_scale}

* Wire resistance of the RF routes inside the core, which the extraction leaves
* out (see the README, Extraction). Each is estimated from the drawn core with
* the kit's extraction rules: Metal2 to Metal5 0.088 ohm/sq, TopMetal2
* 0.011 ohm/sq, Via1 to Via4 9 ohm, TopVia1 2.2 ohm and TopVia2 1.1 ohm a via.
* A strap that feeds units along its length counts each piece with the square
* of the share of current that it carries.
rroute_e1 e1r e1s 0.2
rroute_b1 lgb lg 1.35
rroute_b2 b2r b2 2.1
rroute_e2 e2r cby 0.3

* Pin loads
* Each core pin that meets a coil or a strap gets 20 fF for its route outside
* the core and the coil's terminal, and rfin and rfout 30 fF for their longer
* pad routes. The capacitance of the routes inside the core comes from its
* extraction, and their resistance is estimated above.
cwire_rfin rfin gnd 30f
cwire_rfout rfout gnd 30f
cwire_cin cin gnd 20f
cwire_lg lg gnd 20f
cwire_e1 e1 gnd 20f
cwire_c1 c1 gnd 20f
cwire_e2 e2 gnd 20f
cwire_g2 g2 gnd 20f
cwire_b2 b2 gnd 20f
cwire_c2 c2 gnd 20f
cwire_ld2 ld2 gnd 20f
.ends lna_coils

* Macro with its coils
* Benches place lna_core and lna_coils themselves, so that probes inside the
* core still find their nets in its extracted netlist.
.subckt lna_top rfin rfout vcc gnd iref trim3 trim2 trim1 trim0
xcore rfin rfout vcc gnd iref trim3 trim2 trim1 trim0
+ cin lg e1 c1 e2 cby gby gc2 g2 b2 c2 ld2 lna_core
xcoils rfin rfout gnd cin lg e1 c1 e2 cby gby gc2 g2 b2 c2 ld2 lna_coils
.ends lna_top
