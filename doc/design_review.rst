Design review
=============

The plan of this amplifier was reviewed before any circuit was drawn, by reading it against the requirements with hand calculations from the npn13G2 model card and the kit's corner libraries. A second reading of the plan found four more cases. The first cut was then reviewed from its netlists, benches and sign-off run, with short simulations at slow_hot, and its findings are in the second table. The drawn core was reviewed last, and its findings are in the third table with the redesign of the input stage that fixed them. Each case below gives the failing case as it stood in the plan, its severity, the fix or the reason for none, and the test or run of this project that covers it. A case marked open has no fix yet and stands on the pending list of the sign-off.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 29 20

   * - No.
     - Failing case in the plan
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Cp outside the transistor multiplies the noise of rb and re. With Ct near 1.4 pF and Q1 as one Nx = 8 device at 5.1 mA, Q1 alone gave a noise figure of 9.5 to 11 dB at 10.6 GHz and tt.
     - serious
     - Ct of 0.55 to 0.7 pF as in the Chebyshev prototype, and Q1 as 32 repeated Nx = 1 units, so that rb + re is small.
     - Row nf_max at every corner. The noise bench prints the largest device contributions at 10.6 GHz, and the S-parameter bench prints Ct at tt.
   * - 2
     - The terminal transconductance was half the budget (gm' = 0.10 S against Ic/VT = 0.2 S), so the ladder needed a negative Lg and S21 fell to about 4 dB at tt.
     - serious
     - Every stage is budgeted from gm' = gm/(1 + gm re). Q1 runs at 7 % of IKF in 32 units and Ls follows from wT,eff = gm'/Ct.
     - Rows s21_min and s11_max at every corner. The S-parameter bench prints gm' of Q1 and Q2 at tt.
   * - 3
     - A resonance of L_G2 and C_G with Q2's input (through a base-emitter MIM) put a loop pole inside the band and gave 19.6 dB of ripple at best.
     - serious
     - No base-emitter MIM at Q2. L_G2 and C_G resonate alone near 5.8 GHz and the reactance of L_LD1 is the interstage load.
     - Rows gain_ripple and mu_min at every corner.
   * - 4
     - A source resistor given temp= makes its noise at the circuit temperature in ngspice, so nf_max at slow_hot read 0.6 dB low, and the load's own noise was counted.
     - serious
     - The source resistor takes dtemp = 16.85 less the corner's temperature. The load is noiseless and the mixer stand-in's contributions are subtracted.
     - tests/test_noise.py: a matched 10 dB attenuator reads 10 log(1 + (L - 1) T/290) within 0.02 dB at 27 and 85 C, and the stand-in's noise is left out.
   * - 5
     - The DC drop of Ls in Q1's emitter and unequal self-heating of Q1 and Q_B made the supply current drift by -4.1 % from 27 to -20 C after trim.
     - serious
     - An rppd R_EB under each Q_B unit copies the Ls drop, Q2's base comes from a diode stack so that VCE1 follows VBE, and Q1 and Q_B are the same Nx = 1 units at the same current density.
     - Row icc_trim at -20, 27 and 85 C at every corner. The trim command prints the drift from 27 C (trim_drift_pct).
   * - 6
     - The trim window was centred too high, so a slow part at 0.8 times IREF ran out of codes.
     - serious
     - The nominal setting lands on code 6, and lna_ctrl is to reset to that code.
     - Row icc_trim at iref_scale 0.8, 1.0 and 1.2 at every corner. The trim prints the chosen code.
   * - 7
     - The kit draws HBT mismatch per instance, whatever Nx. A mirror of one Nx = 8 device against one Nx = 1 device has a ratio sigma of 14 %.
     - serious
     - Repeated Nx = 1 instances and no m=. With 32 Q1 and 16 Q_B units the ratio sigma is 3.1 % (case 9).
     - Rows icc_trim_mismatch and icc_trim_mismatch_iref.
   * - 8
     - rsil's +3100 ppm/K cancelled the corners' choice of load resistance, so the load's extremes (0.74 and 1.35 of nominal) were never simulated.
     - serious
     - Five corners, with slow_cold at rsil bcs and fast_hot at rsil wcs, 85 C and 2.4 V.
     - Every RF row at the five corners.
   * - 9
     - At the reference extremes the trim range covered less than one sigma of mirror mismatch. A slow part at 0.8 times IREF with the Q1 to Q_B ratio 7.5 % low reached only 94 % of target at code 15, and no row ran mismatch away from the nominal reference.
     - serious
     - 32 Q1 units and 16 Q_B units (ratio 2, sigma 3.1 %) and B = 17. In the sign-off run on the schematic a slow part (slow_cold) at 0.8 times IREF trims to code 12 and a fast part (fast_cold) at 1.2 times to code 2.
     - Row icc_trim_mismatch_iref: ten fixed seeds at iref_scale 0.8 and 1.2 at slow_cold and fast_cold, read at -20, 27 and 85 C.
   * - 10
     - The production trim code is lost at every reset or power cycle, because lna_ctrl resets to code 6. A slow part at 0.8 times IREF then runs at about 76 % of its target current.
     - serious
     - lna_ctrl is to take a 4-bit reset value from the chip's non-volatile trim store (code 6 when the store is blank). The register is not built yet.
     - Open: listed on the pending list until lna_ctrl and its reset test exist.
   * - 11
     - Every bench trimmed at the supply it then measured, so supply drift after trim was never seen. The budget left 0.7 % for it.
     - moderate
     - Every bench trims at 27 C and 2.5 V, then sets the corner's VCC and temperature. The DAC's sinks are hv NMOS with long channels, so the error after trim stays within 1.61 % at the 2.4 and 2.6 V corners (sign-off run, schematic).
     - Rows icc_trim and icc_trim_mismatch at corners of 2.4 and 2.6 V.
   * - 12
     - Stability was judged with coils whose Q is 4.8 at the interstage loop resonance, lossier than the specified 7, so a design that needed the extra loss would pass.
     - moderate
     - The S-parameter bench sweeps again with every coil's Q of 7 placed at the loop resonance, and mu_min is the lowest of the sweeps. The resonance lies at 12.4 GHz at tt on the extracted core (11.9 GHz at slow_hot, 13.1 GHz at fast_cold), found as the peak of Q2's base-emitter voltage for a current driven into Q1's collector.
     - Row mu_min at every corner. The bench prints both sweeps' least mu.

Smaller findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Case
     - Fix
   * - Trim quantisation is worst between codes 0 and 1.
     - With B = 17 it is 2.9 % at code 0 and falls with the code. A part at tt with the nominal reference lands on code 6, where it is 2.2 %.
   * - Cby of 10 pF is 5.1 ohm at 3.1 GHz against Q2's 1/gm' of about 10 ohm.
     - Cby was 20 pF in the first cut. It is now one 1.7 pF unit, with which Q2 works partly in common base in the lower band (finding 17).
   * - The VCE1 floor left out the Q2 base-current drop of a resistive divider.
     - The diode stack replaces the divider, with an rppd in the stack that lifts VCE1 to 0.85 V (supply bench at tt, schematic). The supply bench prints VCE1 and VCE2.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 29 20

   * - No.
     - Failing case in the first cut
     - Severity
     - Fix or reason for none
     - Covered by
   * - 13
     - Cin's bottom plate on Q1's base (finding 9 in Design review of the architecture, Review of the first cut). The Metal5 plate of the two Cin units (14.2 pF) put about 85 fF from b1 to ground. At slow_hot with iref_scale 1.2 it took S11 from -8.64 to -7.27 dB and the noise figure from 5.70 to 5.89 dB.
     - serious
     - Cin is two 63 um units with the plate on lg, and C_G and Cout have their plates on g2 and pk. The drawn array keeps b1 to c1 at 1.3 fF and c1 to e1 at 9 fF. The mirror was cut to 8 Q_B units and the target raised to 8.5 mA, so that Q1 runs at about 6.4 mA, and the ladder and interstage were centred again on the extracted core with the route resistance of the drawn core counted. The aim of S11 at -9.5 dB and a noise figure of 5.4 dB before drawing was not reached (see the README, Results).
     - Rows s11_max and nf_max on the extracted core at every corner.
   * - 14
     - VCE2 above 1.5 V with the bias partly on (finding 10 of the same section). VB2 came from VCC at every bias, so VCE2 reached 1.58 V in a sweep of IREF at 85 C and 2.6 V, and 1.72 V in the 100 ns power-up.
     - serious
     - One fold unit feeds a 3:2 NMOS mirror that pulls about 47 uA from the stack node in step with the bias, a 52 kohm bleed holds Q2's emitter with no bias, and a 150 kohm, 2.4 pF filter on the DAC's sink gates brings the bias on with a time constant of about 550 ns, so Q2's base follows the interstage node.
     - Row vce_bias: a sweep of the reference from zero to 1.2 times its setting and two power-ups (reference with VCC, and 1 us late), at 2.6 V, -20 and 85 C and both reference extremes, at every corner.

Smaller findings of the first cut
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Case
     - Fix and what covers it
   * - A sweep of the coils' frequency also scaled each coil's DC resistance, so Q1 ran 10 to 15 % low in the loop-resonance sweep.
     - The coil keeps its DC resistance at the 5.73 GHz value and sets its Q with the parallel resistor. tests/test_coil.py checks a Q of 7.0 at the chosen frequency and a DC resistance that does not move.
   * - The coil's Q is 5.9 at the band edges, and that loss flatters S11 and mu.
     - The S-parameter bench sweeps four times, with the Q of 7 at 5.73 GHz, 3.1 GHz, 10.6 GHz and the loop resonance, and every in-band figure and mu is the worst of the four.
   * - Magic extracts no inductance, so the emitter strap and ground return were missing from Ls.
     - Their inductance is estimated by formula from the drawn dimensions and placed in series with the Ls coil in lna_coils (netlist/lna_top.sp gives the formula and the dimensions).
   * - The pin loads in lna_top stand for routes outside the core.
     - They stay, and the routes inside the core come from its extraction.
   * - The sign-off extracts no wire resistance. In the first drawing a 2 by 2 via stack (about 5 ohm with the kit's extraction rules) stood in series with Q1's base, and Q2's base was tapped at one end of its Metal1 bar; with them the noise figure at slow_hot was 6.10 dB.
     - The b1 link is a field of 160 vias a level, Q2's base is tapped every second finger and its emitter has twice the vias. The resistance left in the b1, e1 and b2 routes is estimated from the drawn core and placed in lna_coils (netlist/lna_top.sp gives each sum). Rows nf_max, s11_max and s21_min at every corner include it. Magic's resistance extraction can't stand in, because it lands the 32 Q1 bases on one node at R_B1's head; that item is on the pending list.
   * - The macro had no VCC decoupling and every bench drove VCC from an ideal source.
     - The core has 10 pF of MIM from VCC to GND, and every bench feeds VCC through 1 nH, 0.1 ohm and an 80 fF pad. Rows mu_min and function are measured with it.

Review of the drawn core
------------------------

The drawn and signed-off core was reviewed from its netlists, benches, layout scripts and sign-off run, with short simulations on its extraction. The input stage was then redesigned and the core redrawn. Figures marked "study" come from runs of `signoff sim signoff/lna.toml sparam noise` on the extraction with the trim code held (the harness is described in doc/failures.md, Input stage re-centred for margin); the others name their run. Cases 15 and 16 are findings 11 and 12 of Design review of the architecture, Review of the drawn core, and case 17 is the first of its smaller findings (Q2's emitter path).

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 29 20

   * - No.
     - Failing case in the drawn core
     - Severity
     - Fix or reason for none
     - Covered by
   * - 15
     - The input's real part fell by half across the band. At lg, with Lg and L2 taken out and the core trimmed (extracted core), it read 32.9 / 23.3 / 16.7 / 16.1 ohm at 3.1 / 5.6 / 8.1 / 10.6 GHz at tt, 56 % from its mean at the ends, because Cin's bottom plate (about 72 fF) and the collector-base capacitance of 32 Q1 units, which the interstage multiplies, stood as shunts on Q1's base. A second-order ladder cannot match such a load, so S11 sat at its ripple floor, -8.10 dB at slow_cold, and missed -8 dB at the slow-HBT, fast-passive crossings (-7.46 dB).
     - serious
     - Cin stands at the pad, with its plate on RFIN where L2 and C2 absorb it. Q1 is 24 units at 0.26 mA each with Cp of 13.4 um carrying the capacitance the ladder needs. Cby is one 1.7 pF unit, so that Q2 works partly in common base in the lower band and the interstage gain on Q1's collector is flat and low. The ladder (L2 3.116 nH, C2 8.24 um, Lg 0.687 nH) and L_LD1 (0.80 nH) were centred on the extraction. The real part now reads 47.4 / 36.8 / 36.0 / 39.9 ohm at tt (24 % from its mean; the aim was 20 %, see doc/failures.md), and S11 is -11.3 dB or less at every corner in the study.
     - The input-impedance bench (bench/zin.sp, `make zin`, figures in the README); rows s11_max and s11_stretch at every corner; the crossing runs (doc/crossings.md).
   * - 16
     - Strap inductance in the wrong loop. 21 pH stood in series with Ls, though about 15 pH of it was the sheet that carries Cby's and C2's return, and the b1 route (about 20 pH) was not counted. With the strap in Ls cut to 6 pH and 20 pH on the b1 route, s11_max failed at slow_hot (-7.57 dB) and slow_cold (-7.97 dB).
     - serious
     - Each estimate of the redrawn core is its own element in lna_coils, in the loop whose current it carries: 3 pH in Q1's emitter path (lstrap_e1), 17 pH on the b1 route in the series arm (lstrap_b1), 1.5 pH in Q2's emitter path (lstrap_e2), 23 pH in Cby's return (lreturn_cby) and 8 pH in C2's return (lreturn_c2), each with its formula and drawn dimensions beside it, all scaled by strap_scale.
     - Project rows s11_straps (at most -8 dB) and nf_straps (at most 6 dB) at slow_hot and slow_cold with every estimate at 0.5 and 1.5 times; tests/test_straps.py checks that each estimate joins the nodes of its loop.
   * - 17
     - Q2's emitter path was not counted: about 0.5 ohm of route and 35 pH of strap and ground return. With Cby at 20 pF they resonate near 6 GHz, inside the band. Counted in a study of the design as signed off, they gave S11 of -3.6 dB and 4.6 dB of ripple at tt.
     - serious
     - The e2, cby and gby pins stand side by side, so the path is 0.2 ohm (rroute_e2) and 1.5 pH, with 23 pH in Cby's return. Cby is 1.7 pF, whose resonance with 1.5 times the estimates and the MIM 10 % high lies near 19 GHz (tests/test_straps.py).
     - tests/test_straps.py (test_cby_resonance_above_band, and Cby's plates on the pins of its estimates); rows s21_min, gain_ripple and s11_max with the estimates in place.

Smaller findings of the drawn core
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Case
     - Fix and what covers it
   * - Bias overhead: 1.6 mA of the 8.5 mA target ran in Q_B, 19 %.
     - Not removed. A mirror of 3 Q_B units ran out of trim codes with mismatch (icc_trim_mismatch_iref 6.26 %, doc/failures.md), so the mirror is 6 Q_B units, one for four Q1 units, still about 19 % of the current. The target is 8.2 mA, and the power at tt reads 20.55 mW in the study (row power).
   * - The trim's centre leans on the bench's 1 Mohm leak across IREF (4.4 % of IREF); a reference with a different output resistance moves it by about a code.
     - Not changed. The row icc_trim at 0.8 and 1.2 times IREF covers a shift of several codes.
   * - The function bench stopped during the trim sweep at slow corners (ngspice "timestep too small" at a rising clock edge of lna_ctrl, after a Q_B unit's self-heating node went to NaN), at slow_hot with 0.8 times IREF in one CI run and at slow_hot and slow_cold with 1.2 times in the next.
     - The function bench puts 1 Tohm from every node to ground (option rshunt), which moves its gain at tt by 0.0001 dB. Rows function and function_tt at every corner in both configurations.
   * - Any supply ramp and sequence was allowed, and neither IREF's drift nor the ground return was set, though a fast or IREF-first power-up takes VCE2 past 1.5 V.
     - Circuit unchanged; the README and the datasheet state all three.
