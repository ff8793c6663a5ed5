# leeward-uwb-lna

This is a hard-macro ultra-wideband low-noise amplifier for 3.1 to 10.6 GHz on IHP SG13G2, built from npn13G2 HBTs, for the receive path of a sensor-node chip. It is a two-stage current-reuse amplifier with a second-order Chebyshev ladder at its input, after the seed paper (Design and analysis of a UWB low-noise amplifier in the 0.18 um CMOS process, sections 2 and 3). A 4-bit current DAC sets its bias, and a production trim at 27 C picks the code whose supply current is nearest the target. You can use its benches in place of an ideal gain block in a receiver study: they give the real gain roll-off, input match, noise and the spread of bias current over process, supply, temperature and reference current.

The first cut is built and simulated as schematics. The core is not drawn yet, so every figure below comes from the schematic of lna_core with estimated wire loads and lumped coils, not from an extracted layout.

## Block diagram

```
                                   VCC
                                    |
                                  R_LD (rsil)
                                    |
                          ld2 ----- + ----- R_pk --- Cout --- RFOUT (50 ohm + mixer input)
                           |
                         L_LD2
                           |
                c2 ----- Q2 collector ----- Cpk --- GND
                         Q2 base --- b2 --- L_G2 --- g2 --- C_G ---+
                         Q2 emitter - e2 --- Cby --- GND           |
                           |                                       |
                         L_LD1                                     |
                           |                                       |
                c1 ----- Q1 collector (32 units) ------------------+
RFIN --+--- Lg --- lg --- Cin --- Q1 base b1 (Cp to Q1 emitter)
       |                          Q1 emitter --- e1 --- Ls --- GND
   L2 || C2
       |
      GND

IREF --- lna_dac (TRIM[3:0], 17 + code units) --- PMOS fold x9.25 --- lna_mirror (16 Q_B units) --- R_B1 --- b1
VCC ---- rppd --- Rstack --- two npn13G2 diodes --- R_B2 --- b2
```

Q1's collector current flows through L_LD1 into Q2's emitter, so both stages share one current. In band the reactance of L_LD1 is Q1's load, and its voltage drives Q2's base through L_G2 and C_G, which resonate near 5.8 GHz. Q2's rsil load is series-peaked by L_LD2 with Cpk. The six coils (L2, Lg, Ls, L_LD1, L_G2, L_LD2) sit outside the core as lumped models with a Q of 7 at 5.73 GHz. Lower-case names are core pins where a coil joins.

## Results

Every figure comes from the whole sign-off run, `signoff run signoff/lna.toml`, on the schematic (no layout is extracted yet). The figure at tt is the worse of the two reference settings (iref_scale 0.8 and 1.2) where the row runs at both. The worst corner is the worst value over all five corners and every condition of the row.

| Row | Limit | At tt | Worst measured | Status |
|---|---|---|---|---|
| S21, least in band | at least 10 dB | 15.03 dB | 11.68 dB, slow_hot | met on the schematic |
| S21 ripple in band | at most 3.5 dB | 1.64 dB | 2.24 dB, fast_cold | met on the schematic |
| Noise figure, worst in band (290 K source) | at most 6 dB | 4.21 dB | 5.70 dB, slow_hot | met on the schematic |
| S11, worst in band | at most -8 dB | -9.44 dB | -8.14 dB, fast_hot | met on the schematic |
| Edwards-Sinsky mu, 0.1 to 20 GHz | above 1 | 1.381 | 1.305, slow_cold | met on the schematic |
| Supply current after trim, error from target | at most 5 % | 0.41 % | 1.61 %, slow_hot at 85 C | met on the schematic |
| Same, ten fixed-seed mismatch samples | at most 5 % | 2.09 % | 2.09 %, tt at 85 C | met on the schematic |
| Same, mismatch at iref_scale 0.8 and 1.2 (own row) | at most 5 % | not run at tt | 3.04 %, fast_cold at -20 C | met on the schematic |
| Power from VCC after trim | at most 22 mW (tt only) | 19.97 mW | 19.97 mW, tt | met on the schematic |
| Largest HBT VCE at 2.6 V | at most 1.5 V | 1.30 V | 1.37 V, slow_hot models at 85 C | met on the schematic |
| Transient gain at 6 GHz, tt | at least 10 dB | 16.64 dB | 16.64 dB, tt | met on the schematic |
| Transient gain at 6 GHz | at least 10 dB | 16.62 dB | 13.12 dB, slow_hot | met on the schematic |
| Noise figure, band average (stretch) | at most 4.5 dB | 3.06 dB | 4.34 dB, slow_hot | met on the schematic |
| S11, worst in band (stretch) | at most -10 dB | -9.44 dB | -8.14 dB, fast_hot | missed |
| Model gain against the transistors | at most 1 dB | | | not built |
| Trim logic bench, reset test, flow slack and routing | 0 failures, 0 unknowns, no negative slack, 0 violations | | | not built |

The specification binds every row on the extracted core. The rows above are met on the schematic only, and the run's verdict is SIGNOFF OPEN, because the model, the trim logic and the layout are not built yet. The open items are listed in `signoff/pending`, which CI prints.

![S-parameters and mu at tt](doc/s_parameters_tt.png)

![Noise figure at tt](doc/noise_figure_tt.png)

## Getting started

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3 with the packages in `requirements.txt`, which both commands below install.

Two commands do all the set-up:

```
make tt       # simulates every bench at the typical corner and prints its rows
make check    # runs the tests and the whole sign-off, as CI does (.ci/run)
```

`make trim` runs the production trim once at 27 C on the typical corner and prints the code and the current. `make plots` makes the two curves above from typical-corner runs.

On 8 cores the whole CI run (`.ci/run` on a clean clone: the tests, then the whole sign-off) took 8 min 18 s, of which the tests took 15 s.

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| RFIN | input | 0 V DC | RF input, 50 ohm, DC-grounded through L2 |
| RFOUT | output | 0 V DC | RF output, AC-coupled through Cout, drives 50 ohm and the mixer input |
| VCC | supply | 2.4 to 2.6 V | amplifier supply, ramped in 1 us or more |
| GND | supply | 0 V | ground and substrate |
| IREF | input | about 1.1 V | reference current, 25 uA nominal, sourced into the pin, 20 % either way |
| TRIM[3:0] | input | 0 V or VDDD (1.08 to 1.32 V) | DAC code, static CMOS levels |

The IREF pin sits at the gate voltage of an hv NMOS diode, 1.04 to 1.15 V over the corners.

## Bias and trim

The DAC output is proportional to 17 + code, so code 15 gives 1.88 times code 0 and one step is 4.3 % of the nominal setting. The PMOS fold multiplies it by 9.25 into the mirror, whose 16 Q_B units run at the density of Q1's 32 units. The supply current target is 8.0 mA. By design it divides into about 5.1 mA in the Q1 and Q2 stack, 2.55 mA in Q_B, 0.27 mA in the fold and 0.1 mA in the Q2 base stack.

The trim works as production does. At 27 C and VCC = 2.5 V it powers the amplifier up, steps TRIM through the 16 codes every 300 ns, averages the supply current over the second half of each step and keeps the code nearest the target. It then holds that code at the corner's supply and temperature. If the target lies outside the currents of codes 0 and 15, it says so and keeps the end code. In the sign-off run, the typical corner trims to code 12, 6 and 2 for iref_scale 0.8, 1.0 and 1.2, a slow part at 0.8 times IREF to code 12 and a fast part at 1.2 times to code 2. The current then drifts by at most 0.34 % from 27 C to either end of the temperature range.

## Operating limits

VCC must ramp in 1 us or more. With the benches' 100 ns ramp, VCE2 peaks at 1.72 V for about 100 ns before the bias current flows (supply bench, slow_hot models at 85 C and 2.6 V), above the 1.5 V of the specification. With a 1 us ramp it stays at 1.37 V. The row vce_max judges the settled bias.

## Blocks

| Block | File | Contents |
|---|---|---|
| lna_top | netlist/lna_top.sp | lna_core, six coils, estimated wire loads |
| lna_core | netlist/lna_core.sp | lna_amp, lna_mirror and lna_dac wired together (the cell that is signed off) |
| lna_amp | netlist/lna_amp.sp | Q1 units, Q2, ladder and coupling MIMs, load, peaking, Q2 base stack |
| lna_mirror | netlist/lna_mirror.sp | Q_B units, R_EB, R_B0, R_B1, bias decoupling |
| lna_dac | netlist/lna_dac.sp | hv NMOS reference and sinks, lv switches, hv PMOS fold |
| coil | netlist/coil.sp | lumped coil with a Q of 7 at a chosen frequency |
| lna_ctrl | (not built) | trim register with a reset value from the chip's trim store |
| lna_model | (not built) | timed real-number model |

The trim register is not built yet. It must load its reset value from a 4-bit input fed by the chip's non-volatile trim store (code 6 when the store is blank), so that a production trim survives every reset and power cycle.

## Benches

| Bench | Kind | Figures |
|---|---|---|
| sparam | deck, .sp 0.1 to 20 GHz twice (coils' Q of 7 at 5.73 GHz and at the 12.85 GHz loop resonance), mu from the touchstone files with scikit-rf | s21_min_db, ripple_db, s11_max_db, mu_min |
| noise | deck, .noise with the source at 290 K through dtemp, load and mixer stand-in left out | nf_max_db, nf_avg_db |
| supply | deck, transient power-up, current and VCE after settling | power_mw, vce_max_v |
| trim | command `python3 meas/trim.py`, the production trim | trim_err_pct, trim_code, trim_drift_pct |
| function | deck, transient power-up, trim, then a -40 dBm 6 GHz tone from 50 ohm | tran_gain_db |

Every bench that biases the amplifier runs the shared trim of `bench/trim.sp` first. The trim pins are driven through sg13g2_buf_1 cells on VDDD, IREF comes from a current source with 1 Mohm and 1 pF across it, and RFOUT is loaded with 50 ohm and a copy of Q2 on its own supply. At tt the S-parameter bench also prints gm' of Q1 and Q2 and Ct from the operating point.

The tests in `tests/` check the project's own measurement code: mu against attenuators and a hand-computed two-port, the noise figure of a matched attenuator at 27 and 85 C against 10 log(1 + (L - 1) T/290), and the trim's choice of code on a stand-in with a known current per code.

## Documents

- doc/design_review.rst: the cases found in the plan, their fixes and what covers them.
- doc/failures.md: each design failure met on the way, with its cause and fix.
