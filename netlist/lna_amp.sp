* UWB LNA amplifier

.subckt lna_amp rfin rfout vcc gnd cin lg e1 c1 e2 cby gby gc2 g2 b2 c2 ld2 stack

* Q1, 24 unit instances at 0.26 mA each (12 % of IKF)
* Fewer units than the current alone needs keep Q1's collector-base
* capacitance, which the interstage multiplies onto the base, small. Units are
* repeated rather than multiplied so that each one draws its own mismatch,
* like the Q_B units of the mirror. Q1's bases are lg itself, because Cin
* sits at the pad.
xq1_1 c1 lg e1 gnd npn13G2 Nx=1
xq1_2 c1 lg e1 gnd npn13G2 Nx=1
xq1_3 c1 lg e1 gnd npn13G2 Nx=1
xq1_4 c1 lg e1 gnd npn13G2 Nx=1
xq1_5 c1 lg e1 gnd npn13G2 Nx=1
xq1_6 c1 lg e1 gnd npn13G2 Nx=1
xq1_7 c1 lg e1 gnd npn13G2 Nx=1
xq1_8 c1 lg e1 gnd npn13G2 Nx=1
xq1_9 c1 lg e1 gnd npn13G2 Nx=1
xq1_10 c1 lg e1 gnd npn13G2 Nx=1
xq1_11 c1 lg e1 gnd npn13G2 Nx=1
xq1_12 c1 lg e1 gnd npn13G2 Nx=1
xq1_13 c1 lg e1 gnd npn13G2 Nx=1
xq1_14 c1 lg e1 gnd npn13G2 Nx=1
xq1_15 c1 lg e1 gnd npn13G2 Nx=1
xq1_16 c1 lg e1 gnd npn13G2 Nx=1
xq1_17 c1 lg e1 gnd npn13G2 Nx=1
xq1_18 c1 lg e1 gnd npn13G2 Nx=1
xq1_19 c1 lg e1 gnd npn13G2 Nx=1
xq1_20 c1 lg e1 gnd npn13G2 Nx=1
xq1_21 c1 lg e1 gnd npn13G2 Nx=1
xq1_22 c1 lg e1 gnd npn13G2 Nx=1
xq1_23 c1 lg e1 gnd npn13G2 Nx=1
xq1_24 c1 lg e1 gnd npn13G2 Nx=1

* Input ladder capacitors
xcp lg e1 cap_cmim w=13.36u l=13.36u ; Ct with Q1's own and the drawn lg to e1, so that wT Ls stays near 30 ohm
* A MIM's Metal5 bottom plate has about 6 fF per pF to substrate. Cin sits
* at the pad with its plate on rfin, where the shunt arm absorbs it, because
* on Q1's base the plate's 70 fF took 8 to 14 ohm off the input's real part.
* C_G's plate is on g2 and Cout's on pk for the same reason.
xcin_1 cin rfin cap_cmim w=63u l=63u ; 12 pF in all, a DC block in the series arm
xcin_2 cin rfin cap_cmim w=63u l=63u
xc2 rfin gc2 cap_cmim w=8.24u l=8.24u ; shunt resonator with L2 and Cin's plate

* Q2, stacked on Q1 through L_LD1
xq2 c2 b2 e2 gnd npn13G2 Nx=8 ; input near 60 fF, so L_LD1 rather than Q2 sets the interstage
xcg c1 g2 cap_cmim w=35.2u l=35.2u ; series-resonant with L_G2 at 5.8 GHz
* Cby bypasses Q2's emitter only toward the top of the band. Its 1.7 pF
* resonates with L_LD1 near 4.3 GHz, so in the lower band Q2 also passes Q1's
* signal current on as a common-base stage, which keeps the interstage gain,
* and with it the Miller capacitance on Q1's base, from rising across the
* band. With the emitter strap and its ground return (about 25 pH) it
* resonates near 25 GHz, far above the band. Its plate returns on gby.
xcby cby gby cap_cmim w=33.6u l=33.6u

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
xcpk c2 gnd cap_cmim w=20.05u l=20.05u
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
