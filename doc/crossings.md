# Crossings

The five corners of the specification pair slow transistors with slow passives and fast with fast. The crossings are the other pairings that the ranges allow: slow HBT and MOS models with fast passives (ss, res wcs, cap bcs, hbt wcs) and fast models with slow passives (ff, res bcs, cap wcs, hbt bcs), each at -20 and 85 C and at 2.4 and 2.6 V. They are defined in signoff/crossings/crossings.toml, which includes signoff/lna.toml, and CI does not run them.

## Runs

Every bench of signoff/lna.toml ran once at each crossing, on the extracted core of the design as signed off (trim target 8.5 mA, Cp 16.9 um, Ls coil 0.235 nH), with these commands for each crossing C and bench B:

```
signoff sim signoff/crossings/crossings.toml B --corner C --samples 0
```

for B in sparam, noise, supply, headroom, trim and function. `make crossings` runs the same commands one after another and writes build/crossings.log (about an hour); these runs were made three crossings at a time in separate copies of the project. Each figure is the worst over the row's conditions at that crossing (iref_scale 0.8 and 1.2; the trim row also -20, 27 and 85 C; vce_max and vce_bias at 2.6 V, -20 and 85 C whatever the crossing's own supply and temperature).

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

Every block works at every crossing: the bias trims within 2.5 %, the HBTs stay within 1.41 V, the amplifier is stable with mu of 1.23 or more, and the gain at 6 GHz is 13.2 dB or more. The power reads above 22 mW at 2.6 V, but the specification bounds the power at the typical corner only, where it is 21.76 mW.

## The miss: S11 with slow HBTs and fast passives

S11 misses -8 dB at the four crossings of slow HBTs with fast passives, by up to 0.54 dB (-7.46 dB at slow_fastpass_hot_2v4). The worst is in the sweep with the coils' Q of 7 placed at 3.1 GHz, so that they lose less above it, at 8.2 and 10.6 GHz; with the Q placed at 5.73 GHz the same crossing gives -8.30 dB. It stands in signoff/pending.

The cause is the spread of the input's real part. The input stage presents about wT Ls, 22 to 24 ohm in mid-band at slow_hot, and the second-order ladder matches that to 50 ohm with a ripple that grows as the ratio grows; a ratio of 2.3 alone gives about -8 dB. The slow HBT lowers wT, and the MIMs 10 % under nominal move the ladder's resonances up against the fixed coils, which the paired corners do not do.

Attempts, each run in a copy of the project with the change made in the netlists and, for a MIM, in the layout script (`signoff sim signoff/crossings/crossings.toml sparam` at slow_fastpass_hot_2v4, slow_fastpass_cold_2v6, slow_cold, fast_cold and slow_hot, and `noise` at slow_hot), margins in dB to -8 dB for S11 and to 6 dB for the noise figure:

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

A larger Ls raises the real part and mends the slow crossings, but the fast corners then present too much resistance at 3.1 GHz (fast_cold reads 99 + 38j ohm there) and the noise figure at slow_hot rises above 6 dB; a smaller Cp buys the noise back only at the cost of S11 at fast_cold. No change tried held S11 at every corner and crossing with the noise figure under 6 dB, so the design keeps the corners' centring. A third ladder section, or coils with a Q above the 7 assumed here, would be the next things to try.
