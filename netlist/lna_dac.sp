* Bias trim DAC

.subckt lna_dac iref trim3 trim2 trim1 trim0 bias vcc gnd stack

* Reference diode, 12.5 uA per unit
* Every NMOS in the current path is hv, so the sinks can sit on the fold node
* without a cascode. At 12.5 uA a 4u/4u unit is close to its zero-tempco point,
* which holds the pin at 1.1 V from -20 to 85 C. L = 4u keeps the sink output
* slope near 1.5 %/V.
xref1 iref iref gnd gnd sg13_hv_nmos w=4u l=4u
xref2 iref iref gnd gnd sg13_hv_nmos w=4u l=4u

* Gate filter
* The sinks' gates follow the reference diode with a time constant of about
* 550 ns, so the bias comes on slowly enough for Q2's base to follow the
* interstage node. A faster step drags b2 down with c1 through C_G, Q2 stays
* off and VCE2 reaches 1.7 V. The filter also takes the reference's noise off
* the bias. The bias settles to 0.1 % in about 5 us.
xrgate iref gate gnd rppd w=0.5u l=288u ; 150 kohm
xcgate gate gnd cap_cmim w=40u l=40u ; 2.4 pF, with the sinks' gates about 3.6 pF

* Always-on sinks, B = 17
xon1 fold gate gnd gnd sg13_hv_nmos w=4u l=4u
xon2 fold gate gnd gnd sg13_hv_nmos w=4u l=4u
xon3 fold gate gnd gnd sg13_hv_nmos w=4u l=4u
xon4 fold gate gnd gnd sg13_hv_nmos w=4u l=4u
xon5 fold gate gnd gnd sg13_hv_nmos w=4u l=4u
xon6 fold gate gnd gnd sg13_hv_nmos w=4u l=4u
xon7 fold gate gnd gnd sg13_hv_nmos w=4u l=4u
xon8 fold gate gnd gnd sg13_hv_nmos w=4u l=4u
xon9 fold gate gnd gnd sg13_hv_nmos w=4u l=4u
xon10 fold gate gnd gnd sg13_hv_nmos w=4u l=4u
xon11 fold gate gnd gnd sg13_hv_nmos w=4u l=4u
xon12 fold gate gnd gnd sg13_hv_nmos w=4u l=4u
xon13 fold gate gnd gnd sg13_hv_nmos w=4u l=4u
xon14 fold gate gnd gnd sg13_hv_nmos w=4u l=4u
xon15 fold gate gnd gnd sg13_hv_nmos w=4u l=4u
xon16 fold gate gnd gnd sg13_hv_nmos w=4u l=4u
xon17 fold gate gnd gnd sg13_hv_nmos w=4u l=4u

* Switched sinks, 1, 2, 4 and 8 units
* The switch sits in the source, because only there does an lv device stay
* clear of the fold node. One switch per unit keeps every bit's degeneration equal.
xs0u1 fold gate s0u1 gnd sg13_hv_nmos w=4u l=4u
xs1u1 fold gate s1u1 gnd sg13_hv_nmos w=4u l=4u
xs1u2 fold gate s1u2 gnd sg13_hv_nmos w=4u l=4u
xs2u1 fold gate s2u1 gnd sg13_hv_nmos w=4u l=4u
xs2u2 fold gate s2u2 gnd sg13_hv_nmos w=4u l=4u
xs2u3 fold gate s2u3 gnd sg13_hv_nmos w=4u l=4u
xs2u4 fold gate s2u4 gnd sg13_hv_nmos w=4u l=4u
xs3u1 fold gate s3u1 gnd sg13_hv_nmos w=4u l=4u
xs3u2 fold gate s3u2 gnd sg13_hv_nmos w=4u l=4u
xs3u3 fold gate s3u3 gnd sg13_hv_nmos w=4u l=4u
xs3u4 fold gate s3u4 gnd sg13_hv_nmos w=4u l=4u
xs3u5 fold gate s3u5 gnd sg13_hv_nmos w=4u l=4u
xs3u6 fold gate s3u6 gnd sg13_hv_nmos w=4u l=4u
xs3u7 fold gate s3u7 gnd sg13_hv_nmos w=4u l=4u
xs3u8 fold gate s3u8 gnd sg13_hv_nmos w=4u l=4u

* Trim switches
* 4u/0.13u costs about 2% of a unit current and under 0.1% over the VDDD range.
xw0u1 s0u1 trim0 gnd gnd sg13_lv_nmos w=4u l=0.13u
xw1u1 s1u1 trim1 gnd gnd sg13_lv_nmos w=4u l=0.13u
xw1u2 s1u2 trim1 gnd gnd sg13_lv_nmos w=4u l=0.13u
xw2u1 s2u1 trim2 gnd gnd sg13_lv_nmos w=4u l=0.13u
xw2u2 s2u2 trim2 gnd gnd sg13_lv_nmos w=4u l=0.13u
xw2u3 s2u3 trim2 gnd gnd sg13_lv_nmos w=4u l=0.13u
xw2u4 s2u4 trim2 gnd gnd sg13_lv_nmos w=4u l=0.13u
xw3u1 s3u1 trim3 gnd gnd sg13_lv_nmos w=4u l=0.13u
xw3u2 s3u2 trim3 gnd gnd sg13_lv_nmos w=4u l=0.13u
xw3u3 s3u3 trim3 gnd gnd sg13_lv_nmos w=4u l=0.13u
xw3u4 s3u4 trim3 gnd gnd sg13_lv_nmos w=4u l=0.13u
xw3u5 s3u5 trim3 gnd gnd sg13_lv_nmos w=4u l=0.13u
xw3u6 s3u6 trim3 gnd gnd sg13_lv_nmos w=4u l=0.13u
xw3u7 s3u7 trim3 gnd gnd sg13_lv_nmos w=4u l=0.13u
xw3u8 s3u8 trim3 gnd gnd sg13_lv_nmos w=4u l=0.13u

* PMOS fold diode
* L = 2u gives the output under 0.5 %/V of VSD, about 1.35 V VSG at 70 uA per unit.
xpd1 fold fold vcc vcc sg13_hv_pmos w=20u l=2u
xpd2 fold fold vcc vcc sg13_hv_pmos w=20u l=2u
xpd3 fold fold vcc vcc sg13_hv_pmos w=20u l=2u
xpd4 fold fold vcc vcc sg13_hv_pmos w=20u l=2u

* Stack sink, fed from one more fold unit
* VB2 must fall as the bias comes on, and only after Q1 and Q2 carry current,
* or VCE2 passes 1.5 V while the reference arrives. One fold unit (about 70 uA)
* into a 3:2 NMOS mirror pulls about 47 uA from the stack node, so it follows
* the bias itself, code included.
xpk kgate fold vcc vcc sg13_hv_pmos w=20u l=2u
xkd1 kgate kgate gnd gnd sg13_hv_nmos w=4u l=4u
xkd2 kgate kgate gnd gnd sg13_hv_nmos w=4u l=4u
xkd3 kgate kgate gnd gnd sg13_hv_nmos w=4u l=4u
xks1 stack kgate gnd gnd sg13_hv_nmos w=4u l=4u
xks2 stack kgate gnd gnd sg13_hv_nmos w=4u l=4u

* PMOS fold output, K = 22/4
* The 1 Mohm source resistance of IREF leaks about 4% of it at the 1.1 V pin, so
* K is set with it so that the 8.2 mA target falls near the middle of the
* range (code 7 at tt in the sign-off run).
xpo1 bias fold vcc vcc sg13_hv_pmos w=20u l=2u
xpo2 bias fold vcc vcc sg13_hv_pmos w=20u l=2u
xpo3 bias fold vcc vcc sg13_hv_pmos w=20u l=2u
xpo4 bias fold vcc vcc sg13_hv_pmos w=20u l=2u
xpo5 bias fold vcc vcc sg13_hv_pmos w=20u l=2u
xpo6 bias fold vcc vcc sg13_hv_pmos w=20u l=2u
xpo7 bias fold vcc vcc sg13_hv_pmos w=20u l=2u
xpo8 bias fold vcc vcc sg13_hv_pmos w=20u l=2u
xpo9 bias fold vcc vcc sg13_hv_pmos w=20u l=2u
xpo10 bias fold vcc vcc sg13_hv_pmos w=20u l=2u
xpo11 bias fold vcc vcc sg13_hv_pmos w=20u l=2u
xpo12 bias fold vcc vcc sg13_hv_pmos w=20u l=2u
xpo13 bias fold vcc vcc sg13_hv_pmos w=20u l=2u
xpo14 bias fold vcc vcc sg13_hv_pmos w=20u l=2u
xpo15 bias fold vcc vcc sg13_hv_pmos w=20u l=2u
xpo16 bias fold vcc vcc sg13_hv_pmos w=20u l=2u
xpo17 bias fold vcc vcc sg13_hv_pmos w=20u l=2u
xpo18 bias fold vcc vcc sg13_hv_pmos w=20u l=2u
xpo19 bias fold vcc vcc sg13_hv_pmos w=20u l=2u
xpo20 bias fold vcc vcc sg13_hv_pmos w=20u l=2u
xpo21 bias fold vcc vcc sg13_hv_pmos w=20u l=2u
xpo22 bias fold vcc vcc sg13_hv_pmos w=20u l=2u

.ends lna_dac
