* UWB LNA top level with coils

.param coil_fq=5.73e9
.param strap_scale=1

* Coils, straps and pin loads around the core
.subckt lna_coils rfin rfout gnd cin lg e1 c1 e2 cby gby gc2 g2 b2 c2 ld2
xl2 rfin gnd coil l=3.116n fq={coil_fq} ; L2, shunt resonator with C2 and Cin's plate
xlg cin lgr coil l=0.687n fq={coil_fq} ; Lg, series arm with Ls and Ct
xls e1s gnd coil l=0.176n fq={coil_fq} ; Ls, real input part wT Ls
xlld1 c1 e2 coil l=0.80n fq={coil_fq} ; L_LD1, interstage load
xlg2 g2 b2r coil l=0.404n fq={coil_fq} ; L_G2, with C_G near 5.8 GHz
xlld2 c2 ld2 coil l=0.425n fq={coil_fq} ; L_LD2, load peaking

* Strap inductance, which Magic does not extract
* Each strap sits in the loop whose current it carries. Each piece is a
* straight bar, L = 0.2 l (ln(2 l/(w + t)) + 0.5 + 0.2235 (w + t)/l) nH with
* l, w and t in mm, and a piece that carries a share of the current counts
* with the square of that share. strap_scale moves every estimate at once.
* Q1's emitters to the e1 pin: the TopMetal2 sheet, 68.4 um wide and 3 um
* thick, 16 um from the mean row to its drop, 2.2 pH, and the drop and pin
* about 1 pH more.
lstrap_e1 e1 e1r {3p*strap_scale}
* The lg pin to Q1's bases: the Metal3 trunk (3 um wide, 0.49 um thick,
* 10.1 um to the first row with all of the current, then 10.5 um with two
* thirds and 10.5 um with one third) 7.5 pH, and the three 1.16 um row straps
* (a 16 um lead and 53.6 um fed along its length, each with a third of the
* current) 9.3 pH.
lstrap_b1 lgr lgb {17p*strap_scale}
* Q2's emitter to Cby: the TopMetal1 strap from the emitter stacks to the e2
* pin (17.3 um wide, 4 um long) 0.6 pH, and the bridge of the same width
* across the 2 um gap to the cby pin 0.9 pH.
lstrap_e2 e2 e2r {1.5p*strap_scale}
* Cby's return: the TopMetal1 strip from its bottom plate to the gby pin
* (6 um wide, 35.8 um long) 19.6 pH, and the plate and the bridge to gnd
* about 3 pH.
lreturn_cby gby gnd {23p*strap_scale}
* C2's return: its bottom plate is the gc2 pin, on the west edge beside rfin,
* about 20 um from the pad's ground through a strap 8 um wide, 8 pH.
lreturn_c2 gc2 gnd {8p*strap_scale}

* Wire resistance of the RF routes inside the core, which the extraction leaves
* out (see the README, Extraction). Each is estimated from the drawn core with
* the kit's extraction rules: Metal2 to Metal5 0.088 ohm/sq, TopMetal2
* 0.011 ohm/sq, Via1 to Via4 9 ohm, TopVia1 2.2 ohm and TopVia2 1.1 ohm a via.
* A strap that feeds units along its length counts each piece with the square
* of the share of current that it carries.
* Q1 emitters to the e1 pin: the via stacks of 24 units (12 Via2, Via3 and
* Via4, 4 TopVia1 and one TopVia2 each) and the sheet with its 31 TopVia2.
rroute_e1 e1r e1s 0.2
* The lg pin to Q1's bases: the trunk 0.47, the row straps 0.82 and the
* 4 Via1 and 4 Via2 of each unit over 24 units 0.19.
rroute_b1 lgb lg 1.5
* L_G2 to Q2's base: the 4 um Metal3 riser, the 2.1 um strap and four taps of
* 8 Via1 and 8 Via2.
rroute_b2 b2r b2 1.2
* Q2's emitter to Cby: 96 Via2, 270 Via3 and Via4 and 68 TopVia1, and the
* TopMetal1 strap and bridge.
rroute_e2 e2r cby 0.2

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
