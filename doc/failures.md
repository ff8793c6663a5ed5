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

**Wrong device models without PDK set.** ngspice loaded the wrong OSDI paths when PDK was not set to ihp-sg13g2, because the kit's .spiceinit builds the paths from it. Scratch runs now go through a wrapper that sets it.

## Benches and trim

**The trim ran at the corner's temperature.** ngspice's `reset` applies the deck's `.temp` line again, so an `option temp=27` given before it was lost. The shared trim code now sets the temperature after every `reset`.

**The chosen code was lost.** `destroy all` after the sweep deleted the vector that held the code. The code is now carried in a control-language variable across the reset.

**The function bench ran for over ten minutes.** The 6 GHz tone started during the trim sweep and forced picosecond steps through all 16 codes. The tone and the pacing source are held off while the sweep runs.

**The transient gain read 0.07 dB low.** With the step left to gear integration's truncation control, the fundamental at 6 GHz came out low. A pacing source on a node of its own now forces a 3 ps step while the tone runs.

**The mixer stand-in drew 5.71 mA against Q2's 5.06 mA.** Its feed resistor was too short. It was lengthened so that the copy runs at Q2's current density within 10 % over the corners.

**A dead supply failed without saying why.** The trim stopped ngspice with a non-zero exit, and the trim command reported only the exit code. It now reports the simulator's own error line first.
