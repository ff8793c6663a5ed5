* UWB LNA amplifier

.subckt lna_amp rfin rfout vcc gnd lg e1 c1 e2 g2 b2 c2 ld2 b1

* Q1, 32 unit instances at 0.16 mA each (7% of IKF)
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
xcp b1 e1 cap_cmim w=18.70u l=18.70u ; with Q1's own 0.14 pF, Ct is 0.67 pF before Miller
xcin_1 lg b1 cap_cmim w=68.65u l=68.65u ; DC block, 20 times Ct
xcin_2 lg b1 cap_cmim w=68.65u l=68.65u
xc2 rfin gnd cap_cmim w=11.55u l=11.55u ; shunt resonator with L2

* Q2, stacked on Q1 through L_LD1
xq2 c2 b2 e2 gnd npn13G2 Nx=8 ; input near 60 fF, so L_LD1 rather than Q2 sets the interstage
xcg g2 c1 cap_cmim w=38.95u l=38.95u ; series-resonant with L_G2 at 5.8 GHz
* Q2's emitter current also returns through Cby, so it is kept at 20 pF
* (3.1 GHz reactance 2.6 ohm against Q2's 1/gm' of 10 ohm).
xcby_1 e2 gnd cap_cmim w=66.55u l=66.55u
xcby_2 e2 gnd cap_cmim w=66.55u l=66.55u
xcby_3 e2 gnd cap_cmim w=66.55u l=66.55u

* Q2 load and peaking
xrld vcc ld2 gnd rsil w=4u l=47.60u ; R_LD, about 85 ohm, leaves VCE2 above 0.8 V at 1.35 times nominal and 2.4 V
* Q2's own collector node is only about 33 fF, which would make L_LD2 peak
* sharply. Cpk widens the peak, which sits near 9.6 GHz with L_LD2, and rolls
* the gain off above the band where the interstage still rises.
xcpk c2 gnd cap_cmim w=21.65u l=21.65u
* R_pk keeps the output away from a short where L_LD2 and Cpk resonate, which
* holds mu above 1.3. Cout is large to keep |S22| low at 0.1 GHz as well.
xrpk ld2 pk gnd rsil w=4u l=3.20u
xcout_1 pk rfout cap_cmim w=63.10u l=63.10u
xcout_2 pk rfout cap_cmim w=63.10u l=63.10u

* Q2 base bias from two stacked diodes
* Rstack lifts VB2 by about 0.16 V to bring VCE1 (VB2 less VBE2) from 0.7 V
* to about 0.85 V. VCE1 still follows VBE, which keeps Q1 and Q_B heating alike.
xrfeed vcc stack gnd rppd w=0.5u l=13.35u ; about 0.1 mA
xrstack stack d1 gnd rppd w=1u l=5.55u
xd1 d1 d1 d2 gnd npn13G2 Nx=1
xd2 d2 d2 gnd gnd npn13G2 Nx=1
xrb2 stack b2 gnd rppd w=0.5u l=7.50u ; R_B2, high against Q2's input near 6 GHz

.ends lna_amp
