* LNA bench fixture

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param iref_scale=1
.param supply_ramp=100n
.param iref_delay=0
.param corner_temp=27

* Trim state and sweep timing
* The trim code sets all four through alterparam. The defaults hold code 6.
.param trim_run=0 trim_code=6 trim_start=0 trim_step=1u
.param trim_edge=1n
.param trim_bit0={trim_code - 2*floor(trim_code/2)}
.param trim_bit1={floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2={floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_bit3={floor(trim_code/8) - 2*floor(trim_code/16)}

* Amplifier, the core and its coils
xcore rfin rfout vcc 0 iref trim3 trim2 trim1 trim0 cin lg e1 c1 e2 cby gby gc2 g2 b2 c2 ld2 lna_core
xcoils rfin rfout 0 cin lg e1 c1 e2 cby gby gc2 g2 b2 c2 ld2 lna_coils

* Supply, ramped from zero in every transient
* VCC is 2.5 V while the trim sweep runs and the corner's vdd otherwise.
vsupply supply 0 dc {trim_run > 0.5 ? 2.5 : vdd} pwl(0 0 {supply_ramp} {trim_run > 0.5 ? 2.5 : vdd})

* Bond wire and pad on VCC
lbond supply bond 1n
rbond bond vcc 0.1
cpad vcc 0 80f

* Reference current, arriving iref_delay after the supply ramp starts
* The 1 ps point keeps the times rising when there is no delay.
ireference 0 iref dc {25u*iref_scale} pwl(0 0 {iref_delay + 1p} 0 {iref_delay + 10n} {25u*iref_scale})
rreference iref 0 1meg
creference iref 0 1p

* Logic supply for the trim pins
vvddd vddd 0 {vddd}

* Mixer input on RFOUT
* A copy of Q2 at Q2's current density, within 10% over the corners. The
* reference unit's base resistor is eight times the copy's, so both
* base-current drops are equal.
vnext next_supply 0 1.5
xnext rfout next_supply 0 next_stage

.subckt next_stage in supply gnd
xcouple in base cap_cmim w=40u l=40u
* Both units run without self-heating. With it, their thermal nodes went NaN
* in the trim sweep at the slow corners, the reference unit's at edges of the
* standard-cell register and the copy's late in the code 15 step, and the
* transient stopped with 'timestep too small'.
xcopy supply base gnd gnd npn13G2 Nx=8 selft=0
xreference reference reference_base gnd gnd npn13G2 Nx=1 selft=0
xfeed supply reference gnd rppd w=2u l=8.4u
xbias_reference reference reference_base gnd rppd w=1u l=30u
xbias_copy reference base gnd rppd w=1u l=3.75u
xdecouple reference gnd cap_cmim w=40u l=40u
.ends next_stage
