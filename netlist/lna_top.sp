* UWB LNA top level with coils

.param coil_fq=5.73e9

* Coils and pin loads around the core
.subckt lna_coils rfin rfout gnd lg e1 c1 e2 g2 b2 c2 ld2
xl2 rfin gnd coil l=2.89n fq={coil_fq} ; L2, shunt resonator
xlg rfin lgr coil l=0.826n fq={coil_fq} ; Lg, series arm with Ls and Ct
xls e1s gnd coil l=0.235n fq={coil_fq} ; Ls, real input part wT Ls, with the strap below
* Strap inductance in series with Ls, which Magic does not extract
* Each piece is a straight bar, L = 0.2 l (ln(2 l/(w + t)) + 0.5 + 0.2235 (w + t)/l) nH
* with l, w and t in mm. The e1 sheet (TopMetal2, 75 um wide, 3 um thick, 23 um
* from the mean Q1 row to the pin) gives 3 pH. The ground return from the Cby
* plates to the gnd pin (TopMetal1, 28 um wide, 2 um thick, 44 um long) gives
* 15 pH, and the spread in the Metal5 plates about 3 pH more.
lstrap e1 e1r 21p
* Wire resistance of the RF routes inside the core, which the extraction leaves
* out (see the README, Extraction). Each is estimated from the drawn core with
* the kit's extraction rules: Metal2 to Metal5 0.088 ohm/sq, TopMetal2
* 0.011 ohm/sq, Via1 to Via4 9 ohm, TopVia1 2.2 ohm and TopVia2 1.1 ohm a via.
* A strap that feeds units along its length counts each piece with the square
* of the share of current that it carries.
* Q1 emitters to the e1 pin: 5.0 ohm of vias a unit over 32 units, 0.16, and the
* TopMetal2 sheet and its TopVia2 row, 0.04.
rroute_e1 e1r e1s 0.2
* Cin's plate to the Q1 bases, placed in the series arm beside Cin: the via
* field (160 Via3, 160 Via4, 32 TopVia1) 0.18, the 4.4 um Metal3 trunk 0.36,
* the four 1.16 um Metal3 row straps 0.67, and 4.5 ohm of vias a unit over 32
* units, 0.14.
rroute_b1 lgr lg 1.35
* L_G2 to Q2's base: the 4 um Metal3 riser from the pin 0.90, the 2.1 um strap
* 0.60, and four taps of 8 vias on two levels 0.56.
rroute_b2 b2r b2 2.1
xlld1 c1 e2 coil l=0.504n fq={coil_fq} ; L_LD1, interstage load
xlg2 g2 b2r coil l=0.302n fq={coil_fq} ; L_G2, with C_G near 5.8 GHz
xlld2 c2 ld2 coil l=0.32n fq={coil_fq} ; L_LD2, load peaking

* Pin loads
* Each core pin that meets a coil gets 20 fF for its route outside the core
* and the coil's terminal, and rfin and rfout 30 fF for their longer pad
* routes. The capacitance of the routes inside the core comes from its
* extraction, and their resistance is estimated above.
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
.ends lna_coils

* Macro with its coils
* Benches place lna_core and lna_coils themselves, so that probes inside the
* core still find their nets in its extracted netlist.
.subckt lna_top rfin rfout vcc gnd iref trim3 trim2 trim1 trim0
xcore rfin rfout vcc gnd iref trim3 trim2 trim1 trim0
+ lg e1 c1 e2 g2 b2 c2 ld2 lna_core
xcoils rfin rfout gnd lg e1 c1 e2 g2 b2 c2 ld2 lna_coils
.ends lna_top
