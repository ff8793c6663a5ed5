# leeward-uwb-lna

This is a hard-macro ultra-wideband low-noise amplifier for 3.1 to 10.6 GHz on IHP SG13G2, built from npn13G2 HBTs, for the receive path of a sensor-node chip. It is a two-stage current-reuse amplifier with a second-order Chebyshev ladder at its input, after the seed paper (Design and analysis of a UWB low-noise amplifier in the 0.18 um CMOS process, sections 2 and 3). A 4-bit current DAC sets its bias, and a production trim at 27 C picks the code whose supply current is nearest the target. You can use its benches in place of an ideal gain block in a receiver study: they give the real gain roll-off, input match, noise and the spread of bias current over process, supply, temperature and reference current.

The core is drawn from the kit's PCells by plain placement scripts, one for each netlist block, which layout/lna_core.py puts together. It passes DRC and LVS, and every transistor row is measured on its extracted netlist inside the lumped coils. A trim register on VDDD (lna_ctrl, SystemVerilog, through the stock OpenROAD flow) holds the code and loads it from the chip's trim store at reset, and a timed real-number model (lna_model) gives gain, noise and supply current against the code for system studies. The datasheet, doc/datasheet.md, gives every figure, the curves at the five corners, the trim procedure and yield, IIP3 and the model.

## Block diagram

```
                                   VCC
                                    |
                                  R_LD (rsil)
                                    |
                          ld2 ----- + ----- R_pk --- Cout --- RFOUT (50 ohm + mixer input)
                           |
                         L_LD2
                           |
                c2 ----- Q2 collector ----- Cpk --- GND
                         Q2 base --- b2 --- L_G2 --- g2 --- C_G ---+
                         Q2 emitter - e2 - cby --- Cby --- gby --- GND
                           |                                       |
                         L_LD1                                     |
                           |                                       |
                c1 ----- Q1 collector (24 units) ------------------+
RFIN --- Cin --- cin --- Lg --- lg = Q1 base (Cp to Q1 emitter)
  |                                 Q1 emitter --- e1 --- Ls --- GND
  +--- C2 --- gc2 --- GND
  +--- L2 --- GND

IREF --- lna_dac (TRIM[3:0], 17 + code units) --- PMOS fold x22/4 --- lna_mirror (6 Q_B units) --- R_B1 --- lg
VCC ---- Rfeed --- stack --- Rstack --- two npn13G2 diodes --- GND
                   stack --- R_B2 --- b2
                   stack --- lna_dac stack sink (about 47 uA at full bias, filtered with the bias)
e2 ----- R_bleed (52 kohm) --- GND
```

Q1's collector current flows through L_LD1 into Q2's emitter, so both stages share one current. In band the reactance of L_LD1 is Q1's load, and its voltage drives Q2's base through L_G2 and C_G, which resonate near 5.8 GHz. Cin, the DC block, stands at the pad, where L2 and C2 absorb its bottom plate, so that Q1's base sees no plate. Cby is small (1.7 pF), so that in the lower band Q2 works partly in common base and the interstage gain that Q1's collector-base capacitance carries back to its base stays flat and low. Q2's rsil load is series-peaked by L_LD2 with Cpk. The six coils (L2, Lg, Ls, L_LD1, L_G2, L_LD2) sit outside the core in lna_coils as lumped models with a Q of 7, together with the inductance of the drawn straps and ground returns, each in its own loop, and the resistance of the drawn routes to Q1's base and emitter and to Q2's base and emitter (see Extraction). Lower-case names are core pins where a coil, a strap or a MIM's return joins.

## Results

Every figure below comes from the whole sign-off run of signoff/lna.toml in CI (`.ci/run` on a clean clone of commit ea40709 with an empty HOME), which simulates every transistor row on the netlist that Magic extracts from the drawn core (build/signoff/lna/netlists/lna_core.spice), inside lna_coils. The sign-off's reports call that netlist "schematic" in their netlist column and say "met on the schematic"; the netlist they simulate is the extracted one, whose first line says so. The worst is over all five corners and every condition of the row. doc/datasheet.md has every row with its figure at tt.

| Row | Limit | Worst measured | Source | Status |
|---|---|---|---|---|
| S21, least in band | at least 10 dB | 13.20 dB, slow_hot | extracted core | met |
| S21 ripple in band | at most 3.5 dB | 3.00 dB, slow_hot | extracted core | met |
| Noise figure, worst in band (290 K source) | at most 6 dB | 3.91 dB, slow_hot | extracted core | met |
| S11, worst in band | at most -8 dB | -11.34 dB, fast_hot | extracted core | met |
| Edwards-Sinsky mu, 0.1 to 20 GHz | above 1 | 1.242, slow_cold | extracted core | met |
| Supply current after trim, error from target (with and without mismatch) | at most 5 % | 3.25 %, fast_cold at -20 C with mismatch | extracted core | met |
| Power from VCC after trim | at most 22 mW (tt only) | 20.87 mW, tt | extracted core | met |
| Largest HBT VCE at 2.6 V, settled and with the bias partly on | at most 1.5 V | 1.37 V, slow_hot at 85 C | extracted core | met |
| Transient gain at 6 GHz, lna_ctrl in the loop | at least 10 dB | 16.13 dB, slow_hot | extracted core and standard cells | met |
| Model gain at 6 GHz against the transistors | at most 1 dB | 0.27 dB, slow_hot | model | met |
| Trim register bench and reset test | 0 failures, 0 unknowns | 0 and 0 | Icarus | met |
| Trim register flow, slack at slow and fast with 5 % derate, routing | no negative slack, 0 violations | 15.10 ns setup, 0.262 ns hold, 0 violations | OpenROAD | met |
| Noise figure, band average (stretch) | at most 4.5 dB | 3.12 dB, slow_hot | extracted core | met |
| S11, worst in band (stretch) | at most -10 dB | -11.34 dB, fast_hot | extracted core | met |
| S11 and noise figure with every strap estimate at 0.5 and 1.5 times (project rows) | at most -8 dB and 6 dB | -12.01 dB and 3.91 dB, slow_hot | extracted core | met |

The drawn core itself is judged by `signoff run signoff/lna_core.toml`: zero DRC errors in the kit's deck, an LVS match of 146 devices and 21 ports, 1379 fF of extracted wiring, the transient gain at 6 GHz on the extraction (16.13 dB at worst, slow_hot), and the planted layout fault caught by LVS. Both verdicts are SIGNOFF PASS, and `make rules` finds no miss of LU.b or M1.f to M5.f (see Layout). What stays open is listed in `signoff/pending`, which CI prints: two faults of the sign-off command (marked 'tool:'), the input's real part, which misses its design aim of 20 % from its mean, and the IIP3 record's own consistency check. No row of the specification is open.

Margins. The redesign of the input stage aimed, on the extraction, at S11 of -10 dB or less at every corner and -9 dB at every crossing, a noise figure of 5.5 dB or less with a band average of 4.5 dB, S21 of 11 dB or more, 21 mW or less at tt, mu of 1.2 or more, and a trim error with mismatch of 3.5 % or less. Every one is met: S11 -11.34 dB at the corners and -11.46 dB at the crossings (doc/crossings.md), a noise figure of 3.91 dB (band average 3.12 dB), S21 13.20 dB at the corners and 13.59 dB at the crossings, 20.87 mW, mu 1.242 (1.235 at the crossings) and 3.25 % with mismatch at the reference extremes. The one aim missed is a real part at lg within 20 % of its mean at tt: it lies up to 24.3 % from it (see Input impedance). Before the redesign the same rows read -8.10 dB, 5.89 dB (band average 4.68 dB), 10.75 dB, 21.76 mW, 1.239 and 2.98 %. The gain ripple is the row with least room now (3.00 dB against 3.5 dB at slow_hot, 3.11 dB at the fast-HBT, slow-passive crossings): there the gain falls by about 3 dB from its peak near 5.5 GHz to 10.6 GHz (doc/s_parameters.png).

The crossings of the ranges that are not corners (slow HBTs with fast passives and the reverse, at both temperature and supply ends) were run once outside CI and are recorded in doc/crossings.md. Every row holds at every crossing.

![S-parameters at the five corners](doc/s_parameters.png)

## Input impedance

bench/zin.sp measures the impedance that the core presents at lg, where the ladder meets Q1's bases, on the extracted core. It trims as every bench does, then opens Lg and L2 in lna_coils, holds lg at DC through 1 Gohm, drives a 1 A AC current into lg with RFIN in 50 ohm, and reads v(lg). It runs twice, as built and with c1 held at AC ground by 1 uF, which removes the interstage's feedback through Q1's collector-base capacitance. meas/zin_post.py gives the real and imaginary parts at 3.1, 5.6, 8.1 and 10.6 GHz, the mean real part and the largest distance of the real part from that mean (r_spread_pct). `make zin` runs it at tt, slow_hot and fast_cold (signoff/records/records.toml, outside CI).

Real part at lg, 3.1 / 5.6 / 8.1 / 10.6 GHz, in ohm, with its spread from the mean:

| Corner | Before the redesign | After | After, c1 held at AC ground |
|---|---|---|---|
| tt | 32.9 / 23.3 / 16.7 / 16.1 (56 %) | 47.4 / 36.8 / 36.0 / 39.9 (24 %) | 53.6 / 47.9 / 45.2 / 42.7 (14 %) |
| slow_hot | 27.8 / 20.6 / 15.5 / 15.1 (48 %) | 42.5 / 30.1 / 28.2 / 31.3 (37 %) | 44.5 / 38.6 / 37.0 / 36.0 (16 %) |
| fast_cold | 38.4 / 25.5 / 17.8 / 17.3 (65 %) | 50.3 / 43.7 / 45.6 / 52.3 (13 %) | 66.7 / 59.7 / 54.7 / 49.5 (16 %) |

"Before" is `make zin` at commit d0c4e30, on the core as it was signed off before the redesign (32 Q1 units, Cin on Q1's base); "after" is `make zin` on the redrawn core at commit a143006. Both are on the extracted core. Before, the real part fell by half across the band, because Cin's bottom plate and the collector-base capacitance of 32 Q1 units, multiplied by an interstage gain that rose across the band, stood as shunts on Q1's base, and a second-order ladder matched that load no better than -8.1 dB. The redesign moved Cin to the pad, cut Q1 to 24 units at a higher current density with a smaller Cp, and made Cby small so that the interstage gain stays flat; the ladder and L_LD1 were then centred again on the extraction. The real part now stays within 24 % of its mean at tt. The aim was 20 %; doc/failures.md (Input stage re-centred for margin) has the attempts.

## Layout

![The drawn core](doc/lna_core.png)

The core is 397.9 by 164.5 um (65,470 um2 of drawn area in the sign-off's figure lna_core.area_um2). The layout scripts place the kit's PCells for every device of lna_core and join them with straight straps on named metals, with no router. There is one script for each block of netlist/, and layout/lna_core.py runs them, draws the joins between them and labels the ports. `make layout` writes build/gds/lna_core.gds, which is never committed. Every port is labelled on metal in the top cell with lna_core's port names.

The pins that meet a coil or a strap lie on the north edge, from west to east cin, lg, e1, c1, g2, gnd, gby, cby, e2, b2, c2 and ld2. rfin and gc2 are on the west edge beside Cin, rfout is on the east edge, and vcc, iref and the trim pins are on the south edge.

- Q1 and Q_B share one array of 3 rows of 12 units, each row dummy, two Q1, Q_B, four Q1, Q_B, two Q1, dummy, all in one orientation, so that the mirror sits among the units it copies and at their temperature. Each R_EB lies just above its Q_B.
- The DAC's reference diode and unit sinks form one array about a common centre with a ring of dummies, and the PMOS fold's 4 diodes, 22 output units and stack feed unit are interleaved in one row. Substrate ties run below and above the array and across it, in the channel under its top row, where no switch track runs, so that no part of a unit lies more than 20 um from a tie (LU.b).
- The lg pin is the top of a Metal3 trunk down the west side of the array, which feeds one Metal3 strap under each row, away from the c1 straps on Metal2. Q_B's base runs down the two Q_B columns on Metal5 rather than along the rows, so that lg sees little but e1 and the substrate. Cp sits under the array with its top plate on lg.
- Q1's emitters rise to a TopMetal2 sheet that runs to the e1 pin.
- Q2 sits against the north edge, and its emitter rises straight to the e2 pin. Cby's top plate runs up to the cby pin beside it, and its bottom plate rises along its west side to the gby pin through a field of TopVia1. The gnd pin, next to gby, runs down to a gnd spine on Metal5 and TopMetal2 under the second stage.
- Cin (two 63 um units) stands in its own column at the west edge, with its bottom plate on rfin and its top plate on the cin pin, and C2 hangs under it. C_G and Cout turn their bottom plates to g2 and pk.

| File | Draws |
|---|---|
| layout/lna_core.py | the floorplan, the places of the DAC and the supply decoupling, the joins between the blocks (bias, base, stack, vcc, the DAC's gnd), the pins on the south edge, the port labels |
| layout/lna_amp.py | the array of Q1 and Q_B units with its ties, straps and lg trunk, the ladder and coupling MIMs, Cin, Q2, its base stack, load, peaking and bleed, the gnd spine, the supply decoupling units |
| layout/lna_mirror.py | the Q_B hookups, R_EB, R_B1, the bias bus and trunk, the base drops |
| layout/lna_dac.py | the DAC in a cell of its own (trim_dac), together with the mirror's R_B0, cb0 and cbias |
| layout/drawing.py | the kit's PCell library, layer numbers and the helpers that every script uses (PCells, placement, boxes, wires, vias, MIMs) |

Device sizes, unit counts and the array's row pattern are constants at the top of the script that draws them. The amplifier's script does not depend on the DAC's, so you can redraw the amplifier without touching the DAC.

`make rules` (meas/layout_rules.py), which `make check` runs before the sign-off, measures two of the kit's rules on build/gds/lna_core.gds as their text reads, because the sign-off's DRC, the kit's KLayout deck, does not report every miss of them: LU.b, each part of N+Activ outside NWell within 20 um of a substrate tie (taken as p+ Activ outside NWell with a contact), and M1.f to M5.f, 0.6 um of space beside a line wider than 10 um over a run of more than 10 um. It reads the values from the kit's rule table and fails on any miss. It does not measure a space inside one joined shape. On the drawn core it finds no miss, and the largest distance from N+Activ to a tie is 17.87 um, at a trim switch west of the DAC array (`make rules` in the CI run of commit ea40709).

## Extraction

The sign-off extracts the drawn core with Magic and simulates the extracted netlist, with wire capacitance and no wire resistance (the sign-off's default, parasitics "c"). Magic extracts no inductance either.

- Strap inductance. Each strap that carries signal current is estimated from its drawn size as a straight bar, L = 0.2 l (ln(2 l/(w + t)) + 0.5 + 0.2235 (w + t)/l) nH with l, w and t in mm, and placed in lna_coils in the loop whose current it carries: 3 pH from Q1's emitters to the e1 pin, in series with Ls (lstrap_e1); 17 pH from the lg pin along the trunk and row straps to Q1's bases, in the series arm with Lg (lstrap_b1); 1.5 pH from Q2's emitter to Cby (lstrap_e2); 23 pH in Cby's return from its bottom plate to gnd (lreturn_cby); and 8 pH in C2's return (lreturn_c2). netlist/lna_top.sp gives the drawn dimensions beside each. The parameter strap_scale moves all five at once, and the project rows s11_straps and nf_straps run the slow corners with every estimate at half and at one and a half times.
- Route resistance. The routes that stand in series with the signal were estimated from the drawn core with the kit's Magic extraction rules (Metal2 to Metal5 0.088 ohm/sq, TopMetal2 0.011 ohm/sq, 9 ohm for each Via1 to Via4, 2.2 ohm for each TopVia1, 1.1 ohm for each TopVia2) and placed in lna_coils: 1.5 ohm from the lg pin to the 24 Q1 bases, 0.2 ohm from the Q1 emitters to the e1 pin, 1.2 ohm from the b2 pin to Q2's base and 0.2 ohm from Q2's emitter to Cby. The kit's settings for the digital flow give each via about a fifth of that resistance, so these estimates are on the high side. Not counted: the collector routes of Q1 and Q2, which stand in series with a current source.
- Magic's resistance extraction (parasitics "rc") was tried and can't stand in: it does not see the npn13G2 terminals, and in the earlier drawing the 32 Q1 bases landed on one node at R_B1's head, 19 ohm from Cin through the bias feed, which read as a noise figure of 8.3 dB. It was not tried again on the redrawn core. This stands as an open item in signoff/pending.

## Getting started

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off.
- ngspice 45, Magic and Netgen (which the sign-off uses for extraction and LVS), KLayout's Python module, and the IHP SG13G2 kit under `$PDK_ROOT`. The layout script runs under `$PYTHON_EXE`, or under python3 when that has the klayout module.
- Icarus Verilog and Yosys (with its built-in read_slang) for the trim register and the model, and the OpenROAD flow under `$FLOW_HOME` with its ihp-sg13g2 platform.
- Python 3 with the packages in `requirements.txt`, which both commands below install.

Two commands do all the set-up:

```
make tt       # draws the core, builds the trim register, simulates every bench at the typical corner and prints its rows
make check    # runs the tests, the layout rules and the whole sign-off of both configurations, as CI does (.ci/run)
```

`make layout` draws the core into build/gds/lna_core.gds, `make rules` measures LU.b and M1.f to M5.f on it (see Layout), and `make layout-png` also redraws doc/lna_core.png. `make rtl` compiles lna_ctrl for Icarus and synthesises it into kit standard cells (build/lna_ctrl.v and its SPICE netlist build/lna_ctrl.sp, written by rtl/cells_to_spice.py), and `make flow` takes it through the OpenROAD flow. `make trim` runs the production trim once at 27 C on the typical corner and prints the code and the current. `make plots` makes the datasheet's curves from runs at the five corners. Four records run outside CI, and the datasheet gives their results: `make iip3` (two-tone IIP3 at 6 GHz at tt), `make yield` (the trim on 100 mismatch samples at both reference extremes, about 20 minutes), `make zin` (the input impedance at lg at tt, slow_hot and fast_cold, see Input impedance) and `make crossings` (every bench once at each crossing of the specification's ranges that is not a corner, about an hour, see doc/crossings.md). The records use signoff/records/records.toml and signoff/crossings/crossings.toml, which include signoff/lna.toml.

There are two sign-off configurations. signoff/lna.toml holds every row of the specification and runs each on the extracted core. signoff/lna_core.toml judges the drawn core itself (DRC, LVS, extraction) with the function row on its extraction. Four faults are planted, each a patch in tests/faults that the sign-off applies to a copy of the project:

| Fault | Patch | Must fail |
|---|---|---|
| C_G sized in fF instead of pF, in the schematic and the layout script (1.14 um, the smallest MIM that the kit draws) | cg_in_femtofarads.patch | function_tt |
| The DAC's MSB built from four units instead of eight, in the schematic and the layout script | dac_msb_four_units.patch | icc_trim |
| Q2's base and emitter swapped in the layout script | q2_base_emitter_swapped.patch | LVS (signoff/lna_core.toml) |
| TRIM bit order reversed in lna_ctrl | trim_bits_reversed.patch | logic_bench |

The DAC fault leaves codes 0 to 7 alone and gives codes 8 to 15 four units fewer, so the current is no longer monotonic in the code. In a run of `signoff sim signoff/lna.toml trim model --corner tt` on a copy of the project at commit 10b334c with the patch applied, the model's current per code, fitted from codes 0 and 15, fell from 0.333 to 0.245 mA a code (code 15 from 10.95 to 9.63 mA), a part at tt with 0.8 times IREF reached only 7.70 mA at code 15 (6.0 % below the target at -20 C, 6.3 % at 85 C), and icc_trim failed at iref_scale 0.8 at all three temperatures. The model row still held there (0.47 dB at code 7), so icc_trim is the row that this fault fails.


On 8 cores the whole CI run (`.ci/run` on a clean clone of commit 10b334c with an empty HOME: the tests, the layout and the trim register, then the sign-off of both configurations) took 27 min 57 s. The tests took 38 s; signoff/lna.toml took about 21 minutes, of which its rows took 924 s and the reruns of its three planted faults 374 s; signoff/lna_core.toml took about 5.6 minutes, almost all of it the function row at ten conditions (332 s). The largest parts are the trim row at 195 runs (45 conditions and 150 mismatch samples) with the DAC fault's rerun, and the function bench with the register in standard cells in each configuration. The trim reads the settled current with 50 ns steps rather than 5 ns, which shortened one trim run by about 40 % at tt and moved the trimmed current by 0.002 % at tt.

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| RFIN | input | 0 V DC | RF input, 50 ohm, DC-grounded through L2 |
| RFOUT | output | 0 V DC | RF output, AC-coupled through Cout, drives 50 ohm and the mixer input |
| VCC | supply | 2.4 to 2.6 V | amplifier supply |
| GND | supply | 0 V | ground and substrate (see Supply, power-up and partial bias) |
| IREF | input | about 1.1 V | reference current, 25 uA nominal, constant over temperature, sourced into the pin, 20 % either way |
| TRIM[3:0] | input | 0 V or VDDD (1.08 to 1.32 V) | DAC code, static CMOS levels from lna_ctrl |

The IREF pin sits at the gate voltage of an hv NMOS diode, 1.04 to 1.15 V over the corners. The trim register's pins are in the datasheet.

## Bias and trim

The DAC output is proportional to 17 + code, so code 15 gives 1.88 times code 0 and one step is 4.3 % of the nominal setting. The PMOS fold multiplies it by 22/4 into the mirror, whose 6 Q_B units (one for four of Q1's 24) run at Q1's current density. The supply current target is 8.2 mA. By design about 6.2 mA of it runs in the Q1 and Q2 stack (0.26 mA a unit) and 1.6 mA in Q_B, and the rest in the fold, the DAC and the Q2 base stack. A part at tt with the nominal reference trims to code 7.

The trim works as production does. At 27 C and VCC = 2.5 V it powers the amplifier up, waits 5 us for the bias, steps TRIM through the 16 codes every 1.5 us, averages the supply current over the second half of each step and keeps the code nearest the target. The steps are long because a code change kicks the DAC's filtered gate node (see below) and the kick dies away with its 550 ns. It then holds that code at the corner's supply and temperature. Every bench holds IREF constant over temperature, and the supply current follows IREF in proportion, so the trimmed code holds from -20 to 85 C only with a reference that does not drift. If the target lies outside the currents of codes 0 and 15, it says so and keeps the end code.

## Supply, power-up and partial bias

VCC reaches the core through the fixture's bond wire (1 nH, 0.1 ohm) and an 80 fF pad, and the core holds 10 pF of MIM from VCC to GND, which resonates with the bond wire near 1.6 GHz, below the band. Every bench ramps VCC in 100 ns.

Q2's base stack is fed from VCC, so it is on before the bias. To keep VCE2 within 1.5 V while the bias is only partly on, the DAC sinks about 47 uA from the stack node in step with the bias, a 52 kohm bleed holds Q2's emitter when there is no bias, and the DAC's sink gates follow the reference through a 150 kohm, 2.4 pF filter, so that the bias comes on in about 550 ns and Q2's base follows the interstage node. The row vce_bias holds the largest VCE of any HBT at 2.6 V, -20 and 85 C, both reference extremes and every corner, over a sweep of IREF from zero to 1.2 times its setting and two power-ups, with IREF arriving together with VCC and 1.1 us after it (headroom bench).

VCC must rise from zero in 100 ns or more, with IREF arriving together with VCC or after it. After VCC and IREF go off, both must stay off for at least the bias filter's 550 ns before they return. A faster rise, a rise with IREF already present, or a quicker return can take Q2's VCE above 1.5 V. With a fast rise, c2 follows VCC at once, while e2, which carries Cby, C_G and Q1's collector, is charged only through Q2 as a follower from the stack's feed. With IREF already present, or back within a few hundred ns, the bias filter is still charged, so the bias arrives with VCC instead of in its 550 ns and drags b2 down. The headroom bench runs only a 100 ns rise from zero with a discharged filter, IREF arriving with VCC or 1.1 us after it. No row runs a faster rise, IREF before VCC or a power cycle.

GND must be the return of the RF source, the load and the supply, as on every bench, where all three join the macro's GND at one node. Inductance between them adds to Ls (0.176 nH) and degrades S11 and the gain ripple. ngspice ties every node named gnd to ground, in a subcircuit as well, so an inductor in series with the gnd port of lna_top, lna_coils or lna_core has no effect in a simulation. A study that models the ground path must rename the gnd ports of those subcircuits and of the blocks inside lna_core.

## Blocks

| Block | File | Contents |
|---|---|---|
| lna_top | netlist/lna_top.sp | lna_coils and lna_core together, for a receiver study |
| lna_coils | netlist/lna_top.sp | six coils, strap inductance, estimated route resistance, pin loads for routes outside the core |
| lna_core | netlist/lna_core.sp | lna_amp, lna_mirror and lna_dac wired together (the cell that is signed off) |
| lna_amp | netlist/lna_amp.sp | Q1 units, Q2, ladder and coupling MIMs, load, peaking, Q2 base stack |
| lna_mirror | netlist/lna_mirror.sp | Q_B units, R_EB, R_B0, R_B1, bias decoupling |
| lna_dac | netlist/lna_dac.sp | hv NMOS reference and sinks, lv switches, hv PMOS fold, gate filter, stack sink |
| coil | netlist/coil.sp | lumped coil with a Q of 7 at a chosen frequency and a fixed DC resistance |
| lna_ctrl | rtl/lna_ctrl.sv | trim register on VDDD, written over a clocked strobe, loading the chip's trim store at reset (code 6 when the store is blank) |
| lna_model | model/lna_model.sv | timed real-number model of gain, input noise density and supply current against code |

## Benches

| Bench | Kind | Figures |
|---|---|---|
| sparam | deck, .sp 0.1 to 20 GHz four times, with the coils' Q of 7 at 5.73 GHz, 3.1 GHz, 10.6 GHz and the loop resonance (12.4 GHz at tt), mu from the touchstone files with scikit-rf; every figure is the worst of the four | s21_min_db, ripple_db, s11_max_db, mu_min |
| noise | deck, .noise with the source at 290 K through dtemp, load and mixer stand-in left out | nf_max_db, nf_avg_db |
| supply | deck, transient power-up, current and VCE after settling | power_mw, vce_max_v |
| headroom | deck, IREF swept from zero to 1.2 times its setting, and power-ups with IREF arriving with VCC and 1.1 us later | vce_sweep_v, vce_powerup_v, vce_bias_max_v |
| trim | command `python3 meas/trim.py`, the production trim | trim_err_pct, trim_code, trim_drift_pct |
| function | deck, power-up, reset and the trim's writes through lna_ctrl in standard cells, then a second power-up that loads the chosen code from the store, and a -40 dBm 6 GHz tone from 50 ohm | tran_gain_db, pin_code |
| model | command `python3 meas/model.py`: the trim, then codes 0 and 15 and the trimmed code on the transistors (settling, gain, noise), the model in Icarus at the trimmed code | gain_err_db, icc_err_pct, noise_err_db |
| logic | command `python3 meas/logic.py`, no corners: the self-checking bench of lna_ctrl around lna_model and the reset test, each on the RTL and on the synthesised cells | failures, unknown_outputs |
| flow | command `bash flow/run.sh`, no corners: the stock OpenROAD flow for ihp-sg13g2, slack at the slow and fast Liberty with a 5 % derate | setup_slack_ns, hold_slack_ns, route_violations |

Every bench that biases the amplifier runs the shared trim of `bench/trim.sp` first. Each instantiates the extracted lna_core and lna_coils (bench/fixture.sp). VCC comes through the bond wire and pad, IREF comes from a current source with 1 Mohm and 1 pF across it, and RFOUT is loaded with 50 ohm and a copy of Q2 on its own supply. The function bench drives the trim pins from lna_ctrl as its netlist of kit standard cells, clocked at 2 MHz (bench/trim_register.sp). The other benches drive them from sources through sg13g2_buf_1 cells on VDDD (bench/trim_pins.sp), because their AC and noise analyses start from an operating point, which leaves a latch undefined.

The records run outside CI: iip3 (bench/iip3.sp with meas/iip3.py), yield (meas/trim_yield.py, summarised by meas/yield_summary.py), zin (bench/zin.sp with meas/zin_post.py, the input impedance at lg as built and with c1 held at AC ground) and codes (bench/codes.sp, the current against code at three temperatures for the datasheet).

The tests in `tests/` check the project's own measurement code: mu against attenuators and a hand-computed two-port, the noise figure of a matched attenuator at 27 and 85 C against 10 log(1 + (L - 1) T/290), the trim's choice of code on a stand-in with a known current per code, the coil model's Q of 7.0 at its chosen frequency with a DC resistance that does not move with it, the model bench's settling times, noise density and parameters against known signals, the model's equations in Icarus at a known code, the logic benches' counts, the cell netlister, the yield summary, the IIP3 extrapolation, the input-impedance reduction against a known RC at lg, the layout rules on small drawn cases with known distances to a tie and known spaces, in both orders and with unreadable inputs, and the place of each strap estimate in lna_coils with Cby's self-resonance above the band.

## Documents

- doc/datasheet.md: the IP's pins, operating conditions, every row, the curves, the trim procedure and yield, IIP3 and the model.
- doc/design_review.rst: the cases found in the plan, their fixes and what covers them.
- doc/failures.md: each design failure met on the way, with its cause and fix.
- doc/crossings.md: the crossing runs outside CI, with their commands and figures.
- doc/lna_core.png: the drawn core, made by doc/plot_layout.py (`make layout-png`).
