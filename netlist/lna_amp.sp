* UWB LNA amplifier

.subckt lna_amp rfin rfout vcc gnd lg e1 c1 e2 g2 b2 c2 ld2 b1 stack

* Q1, 32 unit instances at 0.2 mA each (9 % of IKF)
* Units are repeated rather than multiplied so that each one draws its own
* mismatch, like the Q_B units of the mirror.
xq1_1 c1 b1 e1 gnd npn13G2 Nx=1
xq1_2 c1 b1 e1 gnd npn13G2 Nx=1
xq1_3 c1 b1 e1 gnd npn13G2 Nx=1
xq1_4 c1 b1 e1 gnd npn13G2 Nx=1
xq1_5 c1 b1 e1 gnd npn13G2 Nx=1
xq1_6 c1 b1 e1 gnd npn13G2 Nx=1
xq1_7 c1 b1 e1 gnd npn13G2 Nx=1
xq1_8 c1 b1 e1 gnd npn13G2 Nx=1
xq1_9 c1 b1 e1 gnd npn13G2 Nx=1
xq1_10 c1 b1 e1 gnd npn13G2 Nx=1
xq1_11 c1 b1 e1 gnd npn13G2 Nx=1
xq1_12 c1 b1 e1 gnd npn13G2 Nx=1
xq1_13 c1 b1 e1 gnd npn13G2 Nx=1
xq1_14 c1 b1 e1 gnd npn13G2 Nx=1
xq1_15 c1 b1 e1 gnd npn13G2 Nx=1
xq1_16 c1 b1 e1 gnd npn13G2 Nx=1
xq1_17 c1 b1 e1 gnd npn13G2 Nx=1
xq1_18 c1 b1 e1 gnd npn13G2 Nx=1
xq1_19 c1 b1 e1 gnd npn13G2 Nx=1
xq1_20 c1 b1 e1 gnd npn13G2 Nx=1
xq1_21 c1 b1 e1 gnd npn13G2 Nx=1
xq1_22 c1 b1 e1 gnd npn13G2 Nx=1
xq1_23 c1 b1 e1 gnd npn13G2 Nx=1
xq1_24 c1 b1 e1 gnd npn13G2 Nx=1
xq1_25 c1 b1 e1 gnd npn13G2 Nx=1
xq1_26 c1 b1 e1 gnd npn13G2 Nx=1
xq1_27 c1 b1 e1 gnd npn13G2 Nx=1
xq1_28 c1 b1 e1 gnd npn13G2 Nx=1
xq1_29 c1 b1 e1 gnd npn13G2 Nx=1
xq1_30 c1 b1 e1 gnd npn13G2 Nx=1
xq1_31 c1 b1 e1 gnd npn13G2 Nx=1
xq1_32 c1 b1 e1 gnd npn13G2 Nx=1

* Input ladder capacitors
xcp b1 e1 cap_cmim w=16.9u l=16.9u ; with the drawn 26 fF from b1 to e1 and Q1's own, Ct near 0.63 pF
* A MIM's Metal5 bottom plate has about 6 fF per pF to substrate, so every
* MIM in the signal path turns it to the side that can take it: Cin's to lg,
* C_G's to g2 and Cout's to pk.
xcin_1 b1 lg cap_cmim w=63u l=63u ; 12 pF in all, part of the ladder
xcin_2 b1 lg cap_cmim w=63u l=63u
xc2 rfin gnd cap_cmim w=12.25u l=12.25u ; shunt resonator with L2

* Q2, stacked on Q1 through L_LD1
xq2 c2 b2 e2 gnd npn13G2 Nx=8 ; input near 60 fF, so L_LD1 rather than Q2 sets the interstage
xcg c1 g2 cap_cmim w=40.75u l=40.75u ; series-resonant with L_G2 at 5.8 GHz
* Q2's emitter current also returns through Cby, so it is kept at 20 pF
* (3.1 GHz reactance 2.6 ohm against Q2's 1/gm' of 10 ohm).
xcby_1 e2 gnd cap_cmim w=66.55u l=66.55u
xcby_2 e2 gnd cap_cmim w=66.55u l=66.55u
xcby_3 e2 gnd cap_cmim w=66.55u l=66.55u

* Supply decoupling
* Two units, because the PDK allows a MIM of 5625 um2 at most. Together with
* the 1 nH bond wire they resonate near 1.6 GHz, below the band.
xcdec_1 vcc gnd cap_cmim w=58u l=58u
xcdec_2 vcc gnd cap_cmim w=58u l=58u

* Q2 load and peaking
xrld vcc ld2 gnd rsil w=4u l=47.60u ; R_LD, about 85 ohm, leaves VCE2 above 0.8 V at 1.35 times nominal and 2.4 V
* Q2's own collector node is only about 33 fF, which would make L_LD2 peak
* sharply. Cpk widens the peak, which sits near 9.6 GHz with L_LD2, and rolls
* the gain off above the band where the interstage still rises.
xcpk c2 gnd cap_cmim w=23.5u l=23.5u
* R_pk keeps the output away from a short where L_LD2 and Cpk resonate, which
* holds mu above 1.3. Cout is large to keep |S22| low at 0.1 GHz as well.
xrpk ld2 pk gnd rsil w=4u l=3.20u
xcout_1 rfout pk cap_cmim w=63.10u l=63.10u
xcout_2 rfout pk cap_cmim w=63.10u l=63.10u

* Q2 base bias from two stacked diodes
* VB2 must fall as the bias comes on, or VCE2 (VCC less the R_LD drop less
* VB2 - VBE2) rises above 1.5 V while the bias is partly on. The DAC sinks
* about 47 uA from the stack node in step with the bias, so VB2 falls by
* about 0.2 V from zero to full bias. Rstack sets VCE1 near 0.85 V at full bias and
* still lets VCE1 follow VBE, so Q1 and Q_B heat alike.
xrfeed vcc stack gnd rppd w=0.5u l=15u ; 8.0 kohm, 0.1 mA with no bias
xrstack stack d1 gnd rppd w=0.5u l=12u ; 6.4 kohm
xd1 d1 d1 d2 gnd npn13G2 Nx=1
xd2 d2 d2 gnd gnd npn13G2 Nx=1
xrb2 stack b2 gnd rppd w=0.5u l=7.50u ; R_B2, high against Q2's input near 6 GHz

* Q2 emitter bleed
* With no bias, Q2 would run as a follower on leakage alone and VCE1 would
* depend on it. 52 kohm gives Q2 about 25 uA there, so VCE1 stays near 1.3 V.
xrbleed e2 gnd gnd rppd w=0.5u l=100u

.ends lna_amp
