# Crossings

The five corners of the specification pair slow transistors with slow passives and fast with fast. The crossings are the other pairings that the ranges allow: slow HBT and MOS models with fast passives (ss, res wcs, cap bcs, hbt wcs) and fast models with slow passives (ff, res bcs, cap wcs, hbt bcs), each at -20 and 85 C and at 2.4 and 2.6 V. They are defined in signoff/crossings/crossings.toml, which includes signoff/lna.toml, and CI does not run them.

## Runs

Every bench of signoff/lna.toml ran once at each crossing, on the extracted core of the redesigned input stage (24 Q1 units, Cin at the pad, Cby of 1.7 pF, trim target 8.2 mA), in clean clones of commit 83c2f9e: the first crossing by `make crossings`, and the other seven by the same commands, split over four clones that ran at once (each clone's build/crossings.log, about 40 minutes in all). `make crossings` runs for each crossing C and bench B:

```
signoff sim signoff/crossings/crossings.toml B --corner C --samples 0
```

for B in sparam, noise, supply, headroom, trim and function. Each figure is the worst over the row's conditions at that crossing (iref_scale 0.8 and 1.2; the trim row also -20, 27 and 85 C; vce_max and vce_bias at 2.6 V, -20 and 85 C whatever the crossing's own supply and temperature).

| Crossing | S21 min (dB) | ripple (dB) | NF max (dB) | NF avg (dB) | S11 max (dB) | mu min | power (mW) | VCE settled (V) | VCE bias (V) | trim error (%) | tran gain (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_fastpass_cold_2v4 | 15.47 | 2.51 | 2.61 | 2.10 | -14.24 | 1.276 | 19.85 | 1.20 | 1.37 | 1.56 | 17.92 |
| slow_fastpass_cold_2v6 | 15.55 | 2.50 | 2.61 | 2.09 | -14.17 | 1.276 | 21.68 | 1.20 | 1.37 | 1.71 | 18.00 |
| slow_fastpass_hot_2v4 | 13.59 | 2.71 | 3.65 | 2.96 | -12.26 | 1.395 | 19.68 | 1.20 | 1.37 | 1.56 | 16.22 |
| slow_fastpass_hot_2v6 | 13.73 | 2.68 | 3.64 | 2.96 | -12.05 | 1.395 | 21.47 | 1.20 | 1.37 | 1.71 | 16.33 |
| fast_slowpass_cold_2v4 | 17.23 | 3.11 | 2.38 | 1.80 | -13.57 | 1.235 | 20.08 | 1.19 | 1.37 | 2.07 | 20.26 |
| fast_slowpass_cold_2v6 | 17.30 | 3.11 | 2.37 | 1.79 | -13.53 | 1.235 | 21.99 | 1.19 | 1.37 | 3.18 | 20.33 |
| fast_slowpass_hot_2v4 | 15.53 | 3.00 | 3.31 | 2.58 | -11.50 | 1.343 | 20.08 | 1.19 | 1.37 | 2.07 | 18.43 |
| fast_slowpass_hot_2v6 | 15.62 | 2.98 | 3.30 | 2.57 | -11.46 | 1.343 | 21.95 | 1.19 | 1.37 | 3.18 | 18.50 |

Every row holds at every crossing. S11 is -11.46 dB or less (the stretch limit of -10 dB is met too), S21 13.59 dB or more, the noise figure 3.65 dB or less, with a band average of 2.96 dB or less, and mu 1.235 or more. The rows with every strap estimate at half and one and a half times (s11_straps, nf_straps), which the crossing configuration inherits, read -11.51 dB and 3.64 dB at worst. The ripple is largest with fast HBTs and slow passives (3.11 dB, within 3.5 dB), where the gain rises most toward the top of the band. The power reads above 21 mW at 2.6 V, but the specification bounds the power at the typical corner only.

## Before the redesign

The first drawn core (32 Q1 units, Cin on Q1's base, Cby of 20 pF, trim target 8.5 mA, Cp 16.9 um, Ls coil 0.235 nH) ran the same commands once at each crossing, three crossings at a time in separate copies of the project:

| Crossing | S21 min (dB) | ripple (dB) | NF max (dB) | NF avg (dB) | S11 max (dB) | mu min | power (mW) | VCE settled (V) | VCE bias (V) | trim error (%) | tran gain (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_fastpass_cold_2v4 | 14.09 | 2.30 | 4.07 | 3.10 | **-7.60** | 1.266 | 20.73 | 1.18 | 1.40 | 1.67 | 15.52 |
| slow_fastpass_cold_2v6 | 14.17 | 2.33 | 4.06 | 3.10 | **-7.65** | 1.267 | 22.63 | 1.18 | 1.40 | 2.45 | 15.55 |
| slow_fastpass_hot_2v4 | 11.83 | 1.99 | 5.41 | 4.33 | **-7.46** | 1.395 | 20.55 | 1.18 | 1.40 | 1.67 | 13.18 |
| slow_fastpass_hot_2v6 | 11.95 | 2.06 | 5.39 | 4.32 | **-7.60** | 1.395 | 22.41 | 1.18 | 1.40 | 2.45 | 13.22 |
| fast_slowpass_cold_2v4 | 15.63 | 2.33 | 3.77 | 2.74 | -8.48 | 1.233 | 20.60 | 1.19 | 1.41 | 2.39 | 16.75 |
| fast_slowpass_cold_2v6 | 15.69 | 2.33 | 3.76 | 2.73 | -8.49 | 1.234 | 22.56 | 1.19 | 1.41 | 2.12 | 16.80 |
| fast_slowpass_hot_2v4 | 13.21 | 2.23 | 5.13 | 3.93 | -8.81 | 1.348 | 20.62 | 1.19 | 1.41 | 2.39 | 13.91 |
| fast_slowpass_hot_2v6 | 13.28 | 2.24 | 5.12 | 3.93 | -8.87 | 1.348 | 22.54 | 1.19 | 1.41 | 2.12 | 13.95 |

S11 missed -8 dB at the four crossings of slow HBTs with fast passives, by up to 0.54 dB (-7.46 dB at slow_fastpass_hot_2v4), in the sweep with the coils' Q of 7 placed at 3.1 GHz. The cause was the spread of the input's real part: about wT Ls, 22 to 24 ohm in mid-band at slow_hot and falling by half across the band, which a second-order ladder matches to 50 ohm with a ripple that grows with the ratio. The slow HBT lowered wT, and the MIMs 10 % under nominal moved the ladder's resonances up against the fixed coils.

Changes tried then, each in a copy of the project with the change made in the netlists and, for a MIM, in the layout script (`signoff sim signoff/crossings/crossings.toml sparam` at slow_fastpass_hot_2v4, slow_fastpass_cold_2v6, slow_cold, fast_cold and slow_hot, and `noise` at slow_hot), margins in dB to -8 dB for S11 and the noise figure against 6 dB:

| Change from the design | S11 worst crossing | S11 slow_cold | S11 fast_cold | S11 slow_hot | NF slow_hot |
|---|---|---|---|---|---|
| none | -0.54 | +0.10 | +0.18 | +0.17 | 5.89 dB |
| Lg 0.85 nH | -0.76 | +0.26 | +0.29 | -0.03 | 5.98 dB |
| C2 13.0 um | -0.44 | -0.07 | -0.06 | +0.07 | 5.88 dB |
| Ls coil 0.26 nH | -0.12 | +0.30 | -0.03 | +0.59 | 5.93 dB |
| Ls coil 0.28 nH | +0.15 | +0.39 | -0.23 | +0.84 | 5.96 dB |
| Ls coil 0.28 nH, Lg 0.86 nH | +0.16 | +0.66 | -0.14 | +1.03 | 6.09 dB |
| Ls coil 0.28 nH, Lg 0.86 nH, C2 13.0 um | +0.07 | +0.38 | -0.06 | +0.89 | 6.09 dB |
| Ls coil 0.26 nH, Cp 16.3 um | -0.34 | +0.01 | -0.39 | +0.32 | 5.73 dB |

None held S11 at every corner and crossing with the noise figure under 6 dB. The fix was at the cause: the redesign of the input stage made the real part flatter (see the README, Input impedance), and the runs above meet -8 dB at every crossing with 3.46 dB to spare.
