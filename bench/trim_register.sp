* LNA trim pins from the trim register

* Register timing
* Writes are sampled on the rising clock edge a quarter period after
* trim_start + k*trim_step, so the code changes 125 ns after the source-driven
* pins would. The bench clock runs at 2 MHz, well below the register's timed
* 50 MHz, because every clock edge costs the transistor-level run time steps.
.param clock_period=500n clock_edge=200p reset_end=1.2u

* Trim store
* The store is blank while the trim sweep runs, so reset loads code 6. On the
* next power-up it holds the code that the trim chose, which reset loads.
.param store_valid={trim_run > 0.5 ? 0 : 1}

* Clock, reset and store on VDDD
vclock clock 0 pulse(0 {vddd} {clock_period/4} {clock_edge} {clock_edge} {clock_period/2 - clock_edge} {clock_period})
vreset reset_n 0 pwl(0 0 {reset_end} 0 {reset_end + clock_edge} {vddd})
vstore_valid store_valid 0 {vddd*store_valid}
vstore0 store0 0 {vddd*store_valid*trim_bit0}
vstore1 store1 0 {vddd*store_valid*trim_bit1}
vstore2 store2 0 {vddd*store_valid*trim_bit2}
vstore3 store3 0 {vddd*store_valid*trim_bit3}

* Write interface
* While trim_run is set, a write strobe every trim_step writes the codes 0 to
* 15 in turn, and bit n of the data toggles every 2^n steps one clock period
* before its strobe. Otherwise nothing is written.
vwrite write_enable 0 pulse(0 {trim_run > 0.5 ? vddd : 0} {trim_start - clock_period/2}
+ {clock_edge} {clock_edge} {clock_period - clock_edge} {trim_step})
vdata0 data0 0 pulse(0 {trim_run > 0.5 ? vddd : 0} {trim_start + trim_step - clock_period}
+ {trim_edge} {trim_edge} {trim_step - trim_edge} {2*trim_step})
vdata1 data1 0 pulse(0 {trim_run > 0.5 ? vddd : 0} {trim_start + 2*trim_step - clock_period}
+ {trim_edge} {trim_edge} {2*trim_step - trim_edge} {4*trim_step})
vdata2 data2 0 pulse(0 {trim_run > 0.5 ? vddd : 0} {trim_start + 4*trim_step - clock_period}
+ {trim_edge} {trim_edge} {4*trim_step - trim_edge} {8*trim_step})
vdata3 data3 0 pulse(0 {trim_run > 0.5 ? vddd : 0} {trim_start + 8*trim_step - clock_period}
+ {trim_edge} {trim_edge} {8*trim_step - trim_edge} {16*trim_step})

* Register in kit standard cells, synthesised from rtl/lna_ctrl.sv
.include $ROOT/build/lna_ctrl.sp
xregister clock reset_n store_valid store3 store2 store1 store0 write_enable data3 data2 data1 data0
+ register3 register2 register1 register0 vddd 0 lna_ctrl

* Standard-cell drivers on VDDD
xbuffer0 trim0 register0 vddd 0 sg13g2_buf_1
xbuffer1 trim1 register1 vddd 0 sg13g2_buf_1
xbuffer2 trim2 register2 vddd 0 sg13g2_buf_1
xbuffer3 trim3 register3 vddd 0 sg13g2_buf_1
