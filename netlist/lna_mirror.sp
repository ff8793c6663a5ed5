* Q1 bias mirror

.subckt lna_mirror bias b1 gnd

* Q_B units, half of Q1's 32 at the same 0.16 mA each
xqb1 bias base e1 gnd npn13G2 Nx=1
xqb2 bias base e2 gnd npn13G2 Nx=1
xqb3 bias base e3 gnd npn13G2 Nx=1
xqb4 bias base e4 gnd npn13G2 Nx=1
xqb5 bias base e5 gnd npn13G2 Nx=1
xqb6 bias base e6 gnd npn13G2 Nx=1
xqb7 bias base e7 gnd npn13G2 Nx=1
xqb8 bias base e8 gnd npn13G2 Nx=1
xqb9 bias base e9 gnd npn13G2 Nx=1
xqb10 bias base e10 gnd npn13G2 Nx=1
xqb11 bias base e11 gnd npn13G2 Nx=1
xqb12 bias base e12 gnd npn13G2 Nx=1
xqb13 bias base e13 gnd npn13G2 Nx=1
xqb14 bias base e14 gnd npn13G2 Nx=1
xqb15 bias base e15 gnd npn13G2 Nx=1
xqb16 bias base e16 gnd npn13G2 Nx=1

* R_EB under each unit
* Copies the DC drop of Ls in Q1's emitter. Rs(Ls) = 2 pi 5.73 GHz 0.22 nH / 14
* = 0.566 ohm carries the whole 5.1 mA, so each unit gets 32 Rs = 18.1 ohm.
* rppd at 11.05u/0.5u is 11.8 ohm of body plus 3.2 ohm per head. Resize it
* whenever Ls or the Q1 unit count changes.
xreb1 e1 gnd gnd rppd w=11.05u l=0.5u
xreb2 e2 gnd gnd rppd w=11.05u l=0.5u
xreb3 e3 gnd gnd rppd w=11.05u l=0.5u
xreb4 e4 gnd gnd rppd w=11.05u l=0.5u
xreb5 e5 gnd gnd rppd w=11.05u l=0.5u
xreb6 e6 gnd gnd rppd w=11.05u l=0.5u
xreb7 e7 gnd gnd rppd w=11.05u l=0.5u
xreb8 e8 gnd gnd rppd w=11.05u l=0.5u
xreb9 e9 gnd gnd rppd w=11.05u l=0.5u
xreb10 e10 gnd gnd rppd w=11.05u l=0.5u
xreb11 e11 gnd gnd rppd w=11.05u l=0.5u
xreb12 e12 gnd gnd rppd w=11.05u l=0.5u
xreb13 e13 gnd gnd rppd w=11.05u l=0.5u
xreb14 e14 gnd gnd rppd w=11.05u l=0.5u
xreb15 e15 gnd gnd rppd w=11.05u l=0.5u
xreb16 e16 gnd gnd rppd w=11.05u l=0.5u

* R_B0, two R_B1 units
* Q1 draws twice Q_B's base current, so R_B0 = 2 R_B1 keeps both drops equal.
xrb0a bias mid gnd rppd w=1u l=10u
xrb0b mid base gnd rppd w=1u l=10u

* R_B1 to Q1's base, 2.64 kohm for noise
xrb1 bias b1 gnd rppd w=1u l=10u

* Bias decoupling
* The 1 pF across R_B0 shorts its noise, which the diode loop would otherwise
* copy onto bias and on into b1. A cap from base to gnd instead would put a
* second pole inside the diode loop.
xcb0 bias base cap_cmim w=26u l=26u
xcbias bias gnd cap_cmim w=36u l=36u

.ends lna_mirror
