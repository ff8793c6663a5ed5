* Q1 bias mirror

.subckt lna_mirror bias b1 gnd

* Q_B units, one for every four Q1 units at the same 0.26 mA each
xqb1 bias base e1 gnd npn13G2 Nx=1
xqb2 bias base e2 gnd npn13G2 Nx=1
xqb3 bias base e3 gnd npn13G2 Nx=1
xqb4 bias base e4 gnd npn13G2 Nx=1
xqb5 bias base e5 gnd npn13G2 Nx=1
xqb6 bias base e6 gnd npn13G2 Nx=1

* R_EB under each unit
* Copies the DC drop in Q1's emitter. The Ls coil (0.176 nH) has
* Rs = 2 pi 5.73 GHz 0.176 nH / 14 = 0.453 ohm, and the route from the Q1
* emitters to the e1 pin about 0.2 ohm (lna_coils). Both carry all of Q1's
* current, so each unit gets 24 x 0.653 = 15.7 ohm. rppd at L = 0.5u is
* 201 ohm um / W, body and heads together. Resize it whenever Ls, the route or
* the Q1 unit count changes.
xreb1 e1 gnd gnd rppd w=12.8u l=0.5u
xreb2 e2 gnd gnd rppd w=12.8u l=0.5u
xreb3 e3 gnd gnd rppd w=12.8u l=0.5u
xreb4 e4 gnd gnd rppd w=12.8u l=0.5u
xreb5 e5 gnd gnd rppd w=12.8u l=0.5u
xreb6 e6 gnd gnd rppd w=12.8u l=0.5u

* R_B0, four R_B1 units
* Q1 draws four times Q_B's base current, so R_B0 = 4 R_B1 keeps both drops
* equal.
xrb0a bias mid1 gnd rppd w=1u l=10u
xrb0b mid1 mid2 gnd rppd w=1u l=10u
xrb0c mid2 mid3 gnd rppd w=1u l=10u
xrb0d mid3 base gnd rppd w=1u l=10u

* R_B1 to Q1's base, 2.64 kohm for noise
xrb1 bias b1 gnd rppd w=1u l=10u

* Bias decoupling
* The 1 pF across R_B0 shorts its noise, which the diode loop would otherwise
* copy onto bias and on into b1. A cap from base to gnd instead would put a
* second pole inside the diode loop.
xcb0 bias base cap_cmim w=26u l=26u
xcbias bias gnd cap_cmim w=36u l=36u

.ends lna_mirror
