# leeward-uwb-lna datasheet

leeward-uwb-lna is a hard-macro low-noise amplifier for the 3.1 to 10.6 GHz ultra-wideband receive path of a sensor-node chip, on IHP SG13G2 with npn13G2 HBTs. It is a two-stage current-reuse amplifier with a second-order Chebyshev ladder at its input, after Design and analysis of a UWB low-noise amplifier in the 0.18 um CMOS process (sections 2 and 3). It gives at least 10 dB of power gain across the band at every corner, with its bias current set by a 4-bit DAC and a production trim at 27 C. A trim register (lna_ctrl) holds the code, and a timed real-number model (lna_model) stands in for the amplifier in receiver studies.

The macro is the drawn core (lna_core, 397.9 by 164.5 um) with six lumped coils around it (lna_coils). The coils are modelled with a Q of 7 and are not drawn. The trim register is a separate block of kit standard cells on VDDD, placed beside the macro.

## Pins

| Pin | Block | Direction | Level | Description |
|---|---|---|---|---|
| RFIN | lna_top | input | 0 V DC | RF input, 50 ohm, DC-grounded through L2 |
| RFOUT | lna_top | output | 0 V DC | RF output, AC-coupled through Cout, drives 50 ohm and the mixer input |
| VCC | lna_top | supply | 2.4 to 2.6 V | amplifier supply |
| GND | lna_top | supply | 0 V | ground and substrate (see Operating conditions, Ground) |
| IREF | lna_top | input | 1.04 to 1.15 V | reference current, 25 uA nominal, sourced into the pin |
| TRIM[3:0] | lna_top | input | 0 V or VDDD | DAC code, static CMOS levels, from lna_ctrl's trim outputs through buffers |
| clk | lna_ctrl | input | VDDD | controller clock, timed at 50 MHz |
| rst_n | lna_ctrl | input | VDDD | synchronous reset, active low, held for at least two rising clock edges |
| store_valid | lna_ctrl | input | VDDD | high when the non-volatile trim store has been programmed |
| store_code[3:0] | lna_ctrl | input | VDDD | trim code read from the store, loaded at reset |
| write_enable | lna_ctrl | input | VDDD | write strobe, sampled on the rising clock edge |
| write_code[3:0] | lna_ctrl | input | VDDD | code to write |
| trim[3:0] | lna_ctrl | output | VDDD | trim code to the macro's TRIM pins |

lna_core has twelve more pins, where the coils, straps and MIM returns of lna_coils join it. They carry RF and must be joined by the shortest route; netlist/lna_top.sp joins them.

| Core pin | Edge | Joins | Element of lna_coils |
|---|---|---|---|
| cin | north | Cin's top plate to Lg | Lg (0.687 nH) |
| lg | north | Q1's bases, Cp's top plate and the bias feed R_B1 | Lg through the b1 strap and route (17 pH, 1.5 ohm) |
| e1 | north | Q1's emitters and Cp's bottom plate | Ls (0.176 nH) through the e1 strap and route (3 pH, 0.2 ohm) |
| c1 | north | Q1's collectors and C_G | L_LD1 (0.80 nH) to e2 |
| e2 | north | Q2's emitter and the bleed | L_LD1, and Cby through the e2 strap and route (1.5 pH, 0.2 ohm) |
| cby | north | Cby's top plate | the e2 strap and route |
| gby | north | Cby's bottom plate | Cby's return to gnd (23 pH) |
| g2 | north | C_G's bottom plate | L_G2 (0.404 nH) |
| b2 | north | Q2's base and the stack's feed R_B2 | L_G2 through the b2 route (1.2 ohm) |
| c2 | north | Q2's collector and Cpk | L_LD2 (0.425 nH) to ld2 |
| ld2 | north | R_LD and R_pk | L_LD2 |
| gc2 | west | C2's bottom plate, beside rfin | C2's return to gnd (8 pH); L2 (3.116 nH) joins rfin |

The register has one 4-bit location, so its interface is a write strobe with four data bits on the controller's clock, without an address or a serial protocol. While rst_n is low, each rising clock edge loads store_code when store_valid is high and code 6 when the store is blank, so a programmed trim returns after every reset and power cycle. A write strobe during reset is ignored. Out of reset, a rising edge with write_enable high loads write_code. The outputs change only on the clock and are defined after the first edge in reset.

## Operating conditions

| Quantity | Range |
|---|---|
| VCC | 2.4 to 2.6 V, from a supply with a bond wire (the benches use 1 nH and 0.1 ohm with an 80 fF pad) |
| VDDD | 1.08 to 1.32 V |
| IREF | 25 uA, 20 % either way, constant over temperature, from a source of 1 Mohm or more |
| Supply ramp | VCC from zero in 100 ns or more, IREF with VCC or after it, and after a power-off both off for at least 550 ns (the bias filter); a faster rise, IREF first or a quicker return can take Q2's VCE above 1.5 V. The benches ramp VCC in 100 ns, IREF with it or 1.1 us later |
| Temperature | -20 to 85 C |
| Source and load | 50 ohm, the load with the mixer input (a copy of Q2) in parallel |
| Ground | GND is the return of the RF source, the load and the supply, joined to them with no inductance beyond that of lna_coils, as on every bench. Inductance there adds to Ls (0.176 nH) and degrades S11 and the gain ripple. ngspice ties every node named gnd to ground, inside a subcircuit too, so a study that models the ground path must rename the gnd ports of lna_top, lna_coils, lna_core and the blocks inside it |

The core holds 10 pF of VCC decoupling. The bias settles about 5 us after power-up.

The supply current follows IREF in proportion (the DAC gives IREF times 17 + code units), so the trimmed current drifts as the reference does; every bench holds IREF constant. A reference proportional to absolute temperature, trimmed at 27 C, would by the ratio of absolute temperatures alone move the current by about -16 % at -20 C and +19 % at 85 C, against the 5 % that the trimmed current must hold.

## Performance

Each figure below comes from the sign-off run of signoff/lna.toml in CI (`.ci/run` on a clean clone of commit ea40709, `signoff run signoff/lna.toml`) on the netlist that Magic extracts from the drawn core, inside lna_coils. The column at tt gives the worse of iref_scale 0.8 and 1.2 where a row runs at both, and the worst column covers the five corners and every condition of the row. The model row compares lna_model with the extracted transistors, and the logic rows come from Icarus and the OpenROAD flow. The sign-off's reports label the extracted netlist "schematic" (an open item, report_netlist_label).

| Row | Limit | At tt | Worst | Worst at | Source |
|---|---|---|---|---|---|
| S21 over 3.1 to 10.6 GHz | at least 10 dB | 15.66 dB | 13.20 dB | slow_hot, iref_scale 0.8 | extracted core |
| S21 ripple | at most 3.5 dB | 2.84 dB | 3.00 dB | slow_hot, iref_scale 1.2 | extracted core |
| Noise figure, worst in band (290 K source) | at most 6 dB | 2.91 dB | 3.91 dB | slow_hot, iref_scale 0.8 | extracted core |
| S11, worst in band | at most -8 dB | -13.02 dB | -11.34 dB | fast_hot, iref_scale 1.2 | extracted core |
| Edwards-Sinsky mu, 0.1 to 20 GHz | above 1 | 1.309 | 1.242 | slow_cold, iref_scale 1.2 | extracted core |
| Supply current after trim, error from target | at most 5 % | 2.06 % | 3.07 % | fast_cold, -20 C, iref_scale 1.0 | extracted core |
| Same, ten fixed-seed mismatch samples | at most 5 % | 2.34 % | 2.34 % | tt, -20 C | extracted core |
| Same, mismatch at iref_scale 0.8 and 1.2 | at most 5 % | not run | 3.25 % | fast_cold, -20 C, iref_scale 1.2 | extracted core |
| Power from VCC after trim | at most 22 mW at tt | 20.87 mW | 20.87 mW | tt, iref_scale 1.2 | extracted core |
| Largest HBT VCE at 2.6 V, settled | at most 1.5 V | 1.18 V | 1.26 V | slow_hot models, -20 C | extracted core |
| Largest HBT VCE at 2.6 V, bias from zero to 1.2 times and power-up | at most 1.5 V | 1.37 V | 1.37 V | slow_hot, 85 C, iref_scale 0.8 | extracted core |
| Transient gain at 6 GHz, tt, lna_ctrl in the loop | at least 10 dB | 18.46 dB | 18.46 dB | tt | extracted core and standard cells |
| Transient gain at 6 GHz, lna_ctrl in the loop | at least 10 dB | 18.43 dB | 16.13 dB | slow_hot, iref_scale 0.8 | extracted core and standard cells |
| Model gain at 6 GHz against the transistors | at most 1 dB | 0.20 dB | 0.27 dB | slow_hot | model against extracted core |
| Trim register bench, failures | 0 | 0 | 0 | one run | Icarus, RTL and synthesised cells |
| Reset test, unknown outputs | 0 | 0 | 0 | one run | Icarus, RTL and synthesised cells |
| Trim register setup slack, 5 % derate | at least 0 ns | 15.10 ns | 15.10 ns | slow Liberty | OpenROAD, routed |
| Trim register hold slack, 5 % derate | at least 0 ns | 0.262 ns | 0.262 ns | fast Liberty | OpenROAD, routed |
| Trim register routing violations | 0 | 0 | 0 | one run | OpenROAD |
| Noise figure, band average (stretch) | at most 4.5 dB | 2.29 dB | 3.12 dB | slow_hot, iref_scale 0.8 | extracted core |
| S11, worst in band (stretch) | at most -10 dB | -13.02 dB | -11.34 dB | fast_hot, iref_scale 1.2 | extracted core |
| S11 with every strap estimate at 0.5 and 1.5 times (project row, slow corners only) | at most -8 dB | not run | -12.01 dB | slow_hot, estimates 1.5 times | extracted core |
| Noise figure with every strap estimate at 0.5 and 1.5 times (project row, slow corners only) | at most 6 dB | not run | 3.91 dB | slow_hot, estimates 0.5 times | extracted core |

Every row holds with room: 3.3 dB of S11, 2.1 dB of noise figure, 3.2 dB of S21, 1.1 mW of power and 1.7 % of trim error at the worst corner, and 0.50 dB of ripple. The crossings of slow HBTs with fast passives and the reverse meet every row too (doc/crossings.md). The input-impedance record (`make zin`, see the README) gives the real part that the core presents to the ladder at lg.

## Curves

The curves below were made by `make plots` on the extracted core, in a clean clone of commit 83c2f9e.

S21, S11 and S22 at the five corners (signoff sim signoff/lna.toml sparam, extracted core, iref_scale 0.8, coils with Q 7 at 5.73 GHz):

![S-parameters at the five corners](s_parameters.png)

Noise figure at the five corners (signoff sim signoff/lna.toml noise, extracted core, iref_scale 0.8):

![Noise figure at the five corners](noise_figure.png)

Stability factor mu at the five corners, the least of the four coil sweeps at each frequency (signoff sim signoff/lna.toml sparam, extracted core, iref_scale 0.8):

![mu at the five corners](stability.png)

Supply current against code at -20, 27 and 85 C (signoff sim signoff/records/records.toml codes at tt, extracted core, VCC 2.5 V, iref_scale 1). The dotted line is the 8.2 mA target:

![Supply current against code](supply_current.png)

The drawn core (layout/lna_core.py):

![The drawn core](lna_core.png)

`make plots` and `make layout-png` make these pictures again.

## Trim procedure

The trim runs once in production, at 27 C and VCC = 2.5 V, through the register's interface.

1. Power the macro up as Operating conditions gives (IREF with VCC or after it) and hold rst_n low for two clock edges. A blank store loads code 6.
2. Wait 5 us for the bias to settle.
3. Write the codes 0 to 15 in turn, one every 1.5 us, and average the supply current over the second half of each step. A code change kicks the DAC's filtered gate node, and the kick dies away with the filter's 550 ns, so shorter steps read the current low.
4. Keep the code whose current is nearest 8.2 mA, and program it into the trim store with store_valid set.

At every later reset the register loads the stored code. The code then holds from -20 to 85 C and 2.4 to 2.6 V, with IREF constant over temperature. In the sign-off run (commit ea40709), the typical corner trims to codes 13, 7 and 3 for iref_scale 0.8, 1.0 and 1.2, and the current drifts by at most 0.25 % from 27 C to either end of the temperature range. One step is about 4.3 % of the nominal setting, so the trim lands within about 2.3 % of the target before drift and mismatch.

`make trim` runs the procedure once on the typical corner. The function bench runs it with lna_ctrl as its netlist of kit standard cells in the loop: power-up, reset with a blank store, the 16 writes, then a second power-up with the store holding the chosen code and the 6 GHz tone. It checks that the TRIM pins carry the chosen code at the end.

## Trim yield

`make yield` trims 100 fixed-seed mismatch samples of a slow part (slow_cold models, 2.4 V) at 0.8 times IREF and of a fast part (fast_cold models, 2.6 V) at 1.2 times, each at 27 C, and reads the supply current at -20, 27 and 85 C. The error is the worst of the three reads against the 8.2 mA target (signoff sim signoff/records/records.toml yield --samples 100, extracted core, seeds 1 to 100, in a clean clone of commit ea40709).

| Part | Samples | Within 5 % | Worst error | 95th percentile | Median | Mean at -20, 27, 85 C | Sigma at -20, 27, 85 C | Codes used (samples) |
|---|---|---|---|---|---|---|---|---|
| fast part, fast_cold, iref_scale 1.2 | 100 | 100 (100 %) | 3.64 % | 3.36 % | 1.53 % | +1.16, +0.84, +0.59 % | 1.44, 1.43, 1.44 % | 1 (3), 2 (54), 3 (41), 4 (2) |
| slow part, slow_cold, iref_scale 0.8 | 100 | 100 (100 %) | 2.26 % | 1.89 % | 1.13 % | -0.01, -0.25, -0.55 % | 1.01, 0.95, 0.93 % | 12 (9), 13 (57), 14 (32), 15 (2) |

Every sample lies within 5 %. The fast part keeps one code to spare (code 1 at least). Two slow samples use code 15, the end of the range, and still land within the worst error above; a slow part further out in mismatch at 0.8 times IREF would run out of codes, which the trim reports.

## Linearity

`make iip3` drives two equal tones at 5.98 and 6.02 GHz from a 50 ohm source into the extracted core at tt, after the production trim (code 7), at -45, -40 and -35 dBm a tone, and reads the tones and the third-order products at 5.94 and 6.06 GHz over a 50 ns window of each transient (signoff sim signoff/records/records.toml iip3 --corner tt, bench/iip3.sp and meas/iip3.py, in a copy of the project at commit 29d8c1d with the bench and script of commit 50f3d3b).

| Input, each tone | Fundamental out | IM3 out, low and high side |
|---|---|---|
| -45 dBm | -26.54 dBm | -90.85 and -90.70 dBm |
| -40 dBm | -21.57 dBm | -75.55 and -75.51 dBm |
| -35 dBm | -16.67 dBm | -59.99 and -59.94 dBm |

The gain at the two tones is 18.5 dB. The input-referred IIP3 from the larger product at -45 dBm is -12.9 dBm; the fitted lines (slopes 0.99 for the fundamental and 3.08 for the products) cross at -14.3 dBm. The script requires the two to agree within 1 dB, and they are 1.35 dB apart, so the record's check fails: the products grow slightly faster than a cubic over these levels. Take -14.3 dBm as the IIP3 for a receiver study. An earlier run at -40, -35 and -30 dBm a tone found the fundamental 0.5 dB compressed at -30 dBm and the two figures 3 dB apart (-13.0 and -16.0 dBm), which is why the levels moved 5 dB down. The record gates nothing, and its miss stands in signoff/pending.

## Model

lna_model (model/lna_model.sv) is a timed real-number SystemVerilog model of the macro against its trim code. Its parameters are the figures of the extracted core at codes 0 and 15 at one corner:

| Quantity | Equation |
|---|---|
| Settled supply current | I(code) = I0 + (I15 - I0) code / 15, because the DAC gives 17 + code units |
| Bias position | p(code) = ln(I(code) / I0) / ln(I15 / I0) |
| Gain at 6 GHz (and at 3.1 and 10.6 GHz) | G(code) = G0 + (G15 - G0) p(code) in dB, because gm follows the bias current |
| S21 across the band | piecewise linear in log frequency through the gains at 3.1, 6 and 10.6 GHz (function s21_db) |
| Input-referred noise density at 6 GHz | en(code) = en0 (en15 / en0)^p(code), a voltage in series with the 50 ohm source |
| Noise figure at 6 GHz | NF = 10 log(1 + en^2 / (4 k 290 K 50 ohm)) |
| Supply current in time | first order towards I(code), with tau_power after power-up and tau_code after a code change |

Its inputs are powered (VCC and IREF present) and trim[3:0], and its outputs icc_ma, gain_db, noise_nv, nf_db and settled (the current within 1 % of its settled value). The default parameters are those of the typical corner (model bench at tt, iref_scale 1). Each can be overridden at run time by a plusarg of the same name in lower case, for example `vvp sim.vvp +icc_code0_ma=6.2 +gain_code15_db=17.0`.

The model bench (`signoff sim signoff/lna.toml model`) trims the extracted core as production does, simulates it at codes 0 and 15 and at the trimmed code at each corner, takes the parameters from codes 0 and 15, runs the model in Icarus at the trimmed code, and prints the model's gain error against the transistors at that code. The time constants are the 1 % settling times of a step between codes 0 and 15 and of the power-up, divided by ln 100.

In the sign-off run (commit ea40709) the model agreed with the transistors at every corner:

| Corner | Trimmed code | Gain on the transistors | Gain of the model | Gain error | Current error | Noise density error |
|---|---|---|---|---|---|---|
| tt | 7 | 18.51 dB | 18.31 dB | 0.20 dB | 0.17 % | 0.06 dB |
| slow_hot | 7 | 16.22 dB | 15.94 dB | 0.27 dB | 0.15 % | 0.09 dB |
| slow_cold | 7 | 17.95 dB | 17.78 dB | 0.17 dB | 0.15 % | 0.05 dB |
| fast_cold | 7 | 20.45 dB | 20.28 dB | 0.17 dB | 0.22 % | 0.05 dB |
| fast_hot | 7 | 18.66 dB | 18.42 dB | 0.24 dB | 0.21 % | 0.07 dB |

The model reads 0.17 to 0.27 dB low at mid codes at every corner, because the gain rises less than logarithmically with the bias current towards code 15. The default parameters come from the model bench at tt on the redrawn core (`signoff sim signoff/lna.toml model --corner tt` at commit a143006). They are ICC_CODE0_MA 5.95 and ICC_CODE15_MA 10.95 (0.333 mA a code), GAIN_CODE0_DB 16.88 and GAIN_CODE15_DB 19.52, NOISE_CODE0_NV 0.716 and NOISE_CODE15_NV 0.667 nV/rtHz, TAU_CODE_NS 463 and TAU_POWER_NS 858 (a 1 % settling of 2.1 us after a code change and 4.0 us after power-up).

## Use in a receiver study

You can replace an ideal gain block in one of two ways.

- For a system model in SystemVerilog, instantiate lna_model with the parameters of the corner you study (the model bench prints them for each corner as plusargs) and drive trim from lna_ctrl. The model gives the gain at 6 GHz and across the band through s21_db, the noise density and the supply current, with the bias settling after power-up and after a trim write.
- For a circuit study, include netlist/coil.sp and netlist/lna_top.sp, instantiate lna_top, and drive it as bench/fixture.sp does (VCC through a bond wire and powered up as Operating conditions gives, GND as the one return of source, load and supply, IREF from a current source with 1 Mohm and 1 pF across it, TRIM through kit buffers, RFOUT into 50 ohm and the mixer input). Run the trim of bench/trim.sp first. The extracted core is written by every sign-off run (build/signoff/lna/netlists/lna_core.spice).

## Integration

The trim register runs on VDDD. Its OpenROAD flow (flow/run.sh, `make flow`) routes it in a 96 by 96 um die with the stock power grid, whose VDD net is the chip's VDDD. The trim outputs must reach the macro's TRIM pins through buffers on VDDD, and the macro's TRIM inputs are CMOS gates that draw no static current.
