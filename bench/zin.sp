* LNA input impedance with the ladder removed

.include $ROOT/netlist/coil.sp
.include $ROOT/netlist/lna_top.sp
.include $ROOT/bench/fixture.sp
.include $ROOT/bench/trim_pins.sp

* RF ends
rsource rfin 0 r=50
rload rfout 0 r=50

* Probe at lg, and an optional short from c1 to ground
* The probe injects 1 A, so v(lg) reads the impedance in ohms. Its DC path
* only holds lg once Lg is taken out.
.param c1_hold=0
iprobe 0 lg dc 0 ac 1
rprobe lg 0 1g
chold c1 0 {c1_hold > 0.5 ? 1u : 1a}

.control
.include $ROOT/bench/trim.sp

* Measure as built, then with c1 held at AC ground
set wr_singlescale
set wr_vecnames
foreach hold 0 1
  alterparam c1_hold=$hold
  reset
  option temp=$corner_temp

  * Take Lg and L2 out: both loss resistors open, so each coil is an open circuit
  alter @r.xcoils.xlg.rseries[resistance]=1e12
  alter @r.xcoils.xlg.rparallel[resistance]=1e12
  alter @r.xcoils.xl2.rseries[resistance]=1e12
  alter @r.xcoils.xl2.rparallel[resistance]=1e12
  save v(lg)
  ac lin 76 3.1e9 10.6e9
  let zin = v(lg)
  set zin_file = zin_hold{$hold}.data
  wrdata $zin_file zin
  destroy all
end
.endc

.end
