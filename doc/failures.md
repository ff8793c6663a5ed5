# Design failures

Each failure met while building the first cut, with its cause and the fix that is now in the design. Figures come from schematic simulations at the corner named.

## Amplifier

**Output instability with values like the reference paper's.** With L_LD2 1.5 nH, L_G2 1.5 nH and C_G 0.5 pF, mu fell to 0.45 and S22 rose above 0 dB at 9.2 GHz. Q2 driven through an inductive base shows a negative output conductance where its collector node is at high impedance. L_LD2 is now small (0.37 nH) with Cpk (0.71 pF) at Q2's collector, and R_pk sits in series towards the output.

**Gain rose by about 20 dB from 3.1 to 9 GHz.** L_LD1 resonates with the capacitance at Q1's collector near 12 to 14 GHz. A resistor across L_LD1 flattened the gain but added 0.16 to 0.25 to the noise factor at 10.6 GHz, and one in series with L_G2 about 0.1. Cpk with L_LD2 and R_LD rolls the gain off above the band with no added noise.

**mu stopped at about 1.2.** The L_LD2 and Cpk branch shorts the output node at its resonance, and at 0.1 GHz Cout with R_LD sets S22. R_pk of 7.9 ohm and Cout of 12 pF bring mu to 1.30 or more at every corner.

**S11 of -7.6 dB at 3.1 GHz at fast_cold.** Q1's input resistance (wT Ls) rises about 20 % at -20 C and the MIMs are 10 % low at bcs. The ladder was synthesised again with the corners in view (L2 3.01 nH, C2 0.20 pF, Lg 0.72 nH, Cp 0.53 pF, Cin 14.2 pF).

**Noise figure of 5.94 dB at slow_hot.** With Lg at 0.91 nH and Cp at 0.45 pF, the coil loss of the larger Lg dominated at 10.6 GHz. The same synthesis brought it to 5.69 dB.

**VCE1 of 0.69 V with a plain two-diode stack.** The diodes at 0.1 mA sit well below Q2's VBE at 0.64 mA per emitter. Rstack (rppd, 1.5 kohm) in the stack lifts VB2 by 0.16 V, so VCE1 is 0.84 V and still follows VBE.

**Operating point failed from a cold start for one sizing.** With Cpk at 0.6 pF and L_LD2 at 0.49 nH the S-parameter deck reported a singular matrix and a NaN self-heating temperature, and gmin and source stepping both failed. The sizing that was kept converges in every deck.

**No pi in parameter expressions.** ngspice without a compatibility mode does not know pi in .param expressions, so the coil model writes 2 pi as a number.

## Bias mirror and trim DAC

**lv NMOS sinks with an hv cascode.** The first DAC used lv NMOS sinks under an hv cascode. At these currents an lv NMOS has an output slope of 15 to 25 %/V even at L = 8 um, and a cascode whose source follows VCC or the code cost about 0.6 % per 0.2 V. The sinks are now hv NMOS 4u/4u units (about 1.5 %/V) with the lv switches in their sources.

**Code 6 landed 3.4 % low.** The 1 Mohm across the reference source leaks 4.4 % of IREF at the 1.1 V pin, so the first cut gave 4.93 mA at code 6 and code 7 was nearest. The fold gain was raised from 9 to 9.25 (37 output units on 4).

**R_B0 noise reached Q1's base.** The diode loop of the mirror copies the noise of R_B0 onto the bias node (8 nV/rtHz at 1 GHz against 6.6 nV/rtHz of R_B1 itself). A 1 pF cap_cmim across R_B0 brings it to 0.6 nV/rtHz.

**Part of the DAC array lay beyond a substrate tie's reach, and cgate's plate stood too near cb0's.** The ties below and above the DAC array were 40.8 um apart, so a strip along the middle row was 20.4 um from both, where LU.b allows 20 um, and cgate's bottom plate stood 0.3 um from cb0's over a 19 um run, where two plates wider than 10 um need 0.6 um (M5.f). The sign-off's DRC, the kit's KLayout deck, reported neither. A third tie now crosses the array in the channel under its top row, the two plates are 0.8 um apart, and `make rules` measures both rules as their text reads.

**Wrong device models without PDK set.** ngspice loaded the wrong OSDI paths when PDK was not set to ihp-sg13g2, because the kit's .spiceinit builds the paths from it. Scratch runs now go through a wrapper that sets it.

## Benches and trim

**The trim ran at the corner's temperature.** ngspice's `reset` applies the deck's `.temp` line again, so an `option temp=27` given before it was lost. The shared trim code now sets the temperature after every `reset`.

**The chosen code was lost.** `destroy all` after the sweep deleted the vector that held the code. The code is now carried in a control-language variable across the reset.

**The function bench ran for over ten minutes.** The 6 GHz tone started during the trim sweep and forced picosecond steps through all 16 codes. The tone and the pacing source are held off while the sweep runs.

**The transient gain read 0.07 dB low.** With the step left to gear integration's truncation control, the fundamental at 6 GHz came out low. A pacing source on a node of its own now forces a 3 ps step while the tone runs.

**The mixer stand-in drew 5.71 mA against Q2's 5.06 mA.** Its feed resistor was too short. It was lengthened so that the copy runs at Q2's current density within 10 % over the corners.

**The IIP3 record failed its own check on the redesigned core.** With 18.4 dB of gain at tt, the tones at -40, -35 and -30 dBm drove the output 0.5 dB into compression at the top level, and the fitted lines crossed at -16.0 dBm against -13.0 dBm from the lowest level, 3 dB apart where the script allows 1 dB (`make iip3`). The levels moved 5 dB down, to -45, -40 and -35 dBm; the two figures are then -14.3 and -12.9 dBm, still 1.35 dB apart, because the products grow by 3.04 and 3.11 dB/dB. The check stands as it is and the record's miss is on the pending list.

**A fault copy's layout build failed on the kit's temporary file.** In a CI run (`.ci/run` on a clean clone of commit 58f375d), the fault cg_in_femtofarads stopped in `make layout` with FileNotFoundError on /tmp/pnpMPA_code_pre.py: the kit's PCell library writes and then deletes that file under a fixed name in the temporary folder, and another fault copy was building its layout at the same time. The Makefile now runs the layout scripts with TMPDIR in the build's own build/tmp, so each copy has its own files. The drawn geometry is unchanged (KLayout's LayoutDiff against the GDS of that run).

**A dead supply failed without saying why.** The trim stopped ngspice with a non-zero exit, and the trim command reported only the exit code. It now reports the simulator's own error line first.

## Review of the first cut and the drawn core

**VCE2 of 1.58 V with the bias partly on.** VB2 came from VCC and was always on, while the R_LD drop vanished at low current, so VCE2 peaked at 1.58 V (slow models, 85 C, 2.6 V) between zero and full bias. Four stack sinks on the reference gate pulled VB2 down by about 0.2 V as the reference arrived, and a 52 kohm bleed from e2 to ground gave Q2 a defined current with no bias. The DC sweep then peaked at 1.34 V.

**VCE2 of 1.71 V when the reference arrived.** With the sweep fixed, a power-up with IREF arriving 1 us after VCC still reached 1.71 V. Q1's current came on within about 50 ns and discharged Cby, and C_G dragged b2 down with c1, so Q2 stayed off while e2 fell and c2 stayed at VCC. Feeding the stack sink from one fold unit, so that VB2 follows the bias itself, did not help on its own. The sinks' gates now follow the reference diode through a 150 kohm, 2.4 pF filter (about 550 ns), so Q2's base can follow the interstage node. The largest VCE is then 1.40 V.

**Trim read 1.9 % low with the gate filter.** A code change kicks the filtered gate node through the switched sinks' gate-source capacitance, and the kick died away slower than the 300 ns trim step. The trim now steps every 1.5 us and starts 5 us after power-up, and reads the current within 0.3 %.

**A sweep of the coils' Q moved the bias.** The coil model scaled its series resistance with the frequency where Q = 7, so the loop-resonance sweep ran Q1 10 to 15 % below its trimmed current. The model now keeps its DC resistance at the 5.73 GHz value and sets the Q with the parallel resistor alone.

**Input match lost 1.5 dB to Cin's bottom plate and the layout.** Cin's Metal5 plate put about 85 fF on b1, and the first drawing added 57 fF of route on b1, 8 fF from b1 to c1 and 30 fF from c1 to e1. The coupling from b1 to c1 adds to Q1's Miller capacitance and cost 0.5 dB of S11 on its own. Cin is now two 48.9 um units with the plate on lg, and the ladder and interstage were centred again with the extracted loads.

**Noise and match would not both close with half of the supply current in the mirror.** With Q_B at half of Q1's units, 2.55 of the 8 mA ran in the mirror. Q_B is now 8 units (a quarter of Q1's), the fold has 23 output units, and the target is 8.3 mA, so Q1 runs at 6.3 mA. At slow_hot the noise figure fell from 5.65 to 5.40 dB on the schematic and S21 rose by 1.7 dB.

**The noise figure rose to 6.10 dB once the wire resistance was counted.** The sign-off extracts capacitance only. With the route resistance of the drawn core estimated by hand, the noise figure at slow_hot went from 5.82 to 6.10 dB. Most of it came from a 2 by 2 via stack (about 5 ohm with the kit's 9 ohm Via3 and Via4) between Cin's plate and the b1 trunk, in series with Q1's base, and the rest from Q2's base, tapped at one end of its 7 ohm Metal1 bar. The b1 link is now a field of 160 vias a level, Q2's base is tapped every second finger, and its emitter stacks have twice the vias. Doubling the b1 row straps on Metal4 saved 0.3 ohm but added 20 fF to b1 and lost 0.28 dB of S11, so it was taken out again. The resistance that is left (1.35 ohm at b1, 0.2 ohm at e1, 2.1 ohm at b2) is placed in lna_coils, the target was raised to 8.5 mA, Cp cut to 16.9 um and the Ls coil to 0.235 nH, and R_EB resized to copy the new emitter drop.

**A target of 8.7 mA took the power to 22.12 mW.** The trim lands within half a code of the target, up to 2.9 % above it at code 0, so 8.7 mA at 2.5 V left no room under 22 mW (tt, iref_scale 0.8). The target is 8.5 mA.

**Magic's resistance extraction put Q1's bases at the wrong node.** With parasitics = "rc" the extractor does not see the npn13G2 terminals, and the 32 Q1 bases were joined at R_B1's head, 19 ohm from Cin through the bias feed, so the noise figure read 8.3 dB. The core is signed off with capacitance only and the hand estimate of the route resistance (see the README, Extraction).

## Trim logic and model

**The register in Icarus ran only once per deck.** With lna_ctrl as a d_cosim instance, the trim sweep at 27 C ran, but after `reset` the tone's transient stopped with "This VVP simulation has already run and can not be reused", so the register's outputs were unknown. Every bench runs two transients (the trim, then its analysis), so the function bench now simulates lna_ctrl as its netlist of kit standard cells, synthesised by Yosys at the typical corner (make rtl).

**A 50 MHz bench clock made the function bench four times slower.** With the standard-cell register clocked at 20 ns, every clock edge forced time steps through the trim sweep, and one function run took 17 minutes at tt. The bench clock is 2 MHz (the register is timed at 50 MHz), and a run takes under 3 minutes, less than with the source-driven pins.

**The model reported a settled current before it had moved.** The model's update and its code-change process ran in the same time step, so at power-up `settled` was computed against a target of zero and came out true, and the model bench read 5.93 mA for 8.65 mA. The change process now clears `settled` itself, and a zero target never counts as settled.

**A comparison in the control language wrote a file.** `let pin_high = pin_level > threshold` in a .control block redirects the output to a file named after the right-hand side. The function bench uses `gt`.

**The register's edges stopped the function bench at the slow corners.** With lna_ctrl in standard cells, the trim sweep stopped with 'timestep too small' at slow_hot and slow_cold, at different clock or data edges from one run to the next, after "The temperature limiting function received NaN" from the self-heating of the Q2 copy's reference unit in the mixer stand-in. Moving the clock edges off the step boundaries, slower clock edges, a transient iteration limit of 100, a shunt conductance on every node and a smaller or larger time step only moved the failure. With the stand-in replaced by a resistor the same run passed, so the reference unit now runs without self-heating (selft=0), which moves the gain at 6 GHz by 0.003 dB, and every corner runs. The core redrawn with six Q_B units brought the same NaN back in the copy itself, 1.1 us into the code 15 step of the sweep at slow_hot and slow_cold with the reference current 20 % high, where nothing in the circuit moves faster than the settling bias. The copy runs without self-heating too, which moves the gain at 6 GHz by 0.01 dB. On the redrawn core with the coils re-centred, the NaN moved into a Q_B unit, which must keep its self-heating: CI stopped the function bench at 19.125 us, a rising clock edge in the code 9 step, at slow_hot with 0.8 times IREF, and in the next run, with the sweep's largest step halved, at slow_hot and slow_cold with 1.2 times IREF in signoff/lna_core.toml, whose standard cells are extracted. On those decks, a transient iteration limit of 50 and a gmin of 1e-10 still stopped at the same point, while a 1 Tohm shunt on every node (option rshunt=1e12) ran every one of them with the step back at 37.5 ns, as did trapezoidal integration in the sweep. The function bench carries that shunt, which moves its gain at tt by 0.0001 dB, and every condition of both configurations ran in CI with it. The shunt conductance tried first had only moved the failure, so this fix rests on those runs and not on a known cause.

## Input stage re-centred for margin

The attempts below were simulated on the schematic of each variant with the drawn core's extracted wire capacitance added by hand (lg 71 fF of Cin's plate, b1 53 fF, c1 59 fF, e1 53 fF and the smaller couplings), the strap estimates placed per loop, and `layout = ""` in a copy of signoff/lna.toml, by `signoff sim signoff/lna.toml sparam noise --corner C` at the five corners. Values between those runs were searched on the same decks with the trim code held. The figures are the worst over the five corners.

**Q2's emitter path resonated inside the band.** With the path from Q2's emitter to Cby and Cby's ground return counted (35 pH in all, 0.5 ohm) and Cby at 20 pF, the design as signed off read S11 of -3.6 dB and 4.6 dB of ripple at tt. Cby and the path resonate near 6 GHz, so above it Q2's emitter is inductive, the inductance adds to L_LD1, the interstage resonance falls into the band and the Miller capacitance on Q1's base grows with it. Even 10 pH in all took S11 from -8.2 to -7.1 dB. The fix is the small Cby below, with the e2, cby and gby pins drawn side by side.

**Cin at the pad with 32 Q1 units reached only -9.3 dB.** Cin's plate moved to rfin raised the real part at 3.1 GHz by 8 ohm, but the slope from Q1's collector-base capacitance remained (49 down to 23 ohm with no wire load on the base). A search over Cp, Ls, Lg, L2, C2, L_LD1, Cby, C_G, L_G2, Cpk and L_LD2 stopped at S11 of -9.26 dB with a noise figure of 5.86 dB, or -9.09 dB with 5.68 dB, and S21 of 10.7 dB. Fewer Q1 units are the fix.

**16 Q1 units with a large Cp were flat but noisy.** With 16 units at 0.4 mA and Cp of 28 um the real part was flat within 6 % (24 ohm at tt), but the noise figure was 8.3 dB at tt, with the Q1 array 69 % of the output noise at 10.6 GHz. The collector shot noise referred to the input grows with Ct, which was 1.2 to 1.4 pF. The design uses 24 units and Cp of 13.4 um.

**A large Cby defeated the small-Cby interstage.** With the other values of the design, Cby of 30, 45 and 66 um (three units) raised S21 at tt from 14.7 to 18.5, 19.4 and 19.9 dB but took S11 from -13.5 to -8.4, -6.3 and -5.2 dB, because Q2's emitter then holds at ground in the lower band and Q1 sees the full interstage gain. Cby is one 33.6 um unit (1.7 pF).

**The mirror of 3 Q_B units ran out of codes with mismatch.** With Q_B at one unit for eight Q1 units and the fold at 13/4, a fast part at 1.2 times IREF with a seed 3.6 sigma high already drew 8.59 mA at code 0, and icc_trim_mismatch_iref read 6.26 % (fails). With the fold at 12/4 the row read 4.18 % and a slow seed at 0.8 times IREF ran out at code 15 (`signoff sim signoff/lna.toml trim` on the schematic). The mirror is 6 Q_B units on a 22/4 fold (3.53 %; 3.61 % with 23/4).

**The power aim needed a lower target.** At 8.5 mA the power at tt was 21.76 mW. The target is 8.2 mA, which gives 20.7 mW on the schematic with the trim's rounding.

**The real part at lg stayed 24 % from its mean at tt.** The aim was 20 %. As built it was 56 % (32.9 down to 16.1 ohm). With Cin at the pad and 32 Q1 units it ran from 49 down to 23 ohm in the study. With 16 units and Cp of 28 um it was flat within 6 %, but the noise figure was 8.3 dB. With the design's 24 units the input-impedance bench reads 47.4 / 36.8 / 36.0 / 39.9 ohm at 3.1 / 5.6 / 8.1 / 10.6 GHz at tt on the extraction, 24.3 % from the mean of 38.1 ohm (`make zin`; slow_hot 37.3 %, fast_cold 12.9 %). With c1 held at AC ground the same bench reads 14.4 %, so what is left is the interstage's feedback through Q1's collector-base capacitance, which lowers the real part most in mid-band. S11 is -11.3 dB or less at every corner, so the design keeps the 24 units.
