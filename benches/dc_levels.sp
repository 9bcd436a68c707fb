PLETA eight DC levels across full scale
* Conversion k samples the level that steps in at the start of its cycle 11,
* after tfirst, the first clock edge after reset. The order alternates sign
* so that every level follows a large step.
.include $ROOT/benches/converter_fixture.spice

.param tconv = {12 * tclk}
.param tstep = {tfirst - tclk}
VTEST test_src 0 0
VINP_SRC vinp_src 0 pwl(0 {vref / 2}
+ {tstep + 1 * tconv} {vref / 2} {tstep + 1 * tconv + 1n} {vref / 2 + 0.4375}
+ {tstep + 2 * tconv} {vref / 2 + 0.4375} {tstep + 2 * tconv + 1n} {vref / 2 - 0.4375}
+ {tstep + 3 * tconv} {vref / 2 - 0.4375} {tstep + 3 * tconv + 1n} {vref / 2 + 0.3125}
+ {tstep + 4 * tconv} {vref / 2 + 0.3125} {tstep + 4 * tconv + 1n} {vref / 2 - 0.3125}
+ {tstep + 5 * tconv} {vref / 2 - 0.3125} {tstep + 5 * tconv + 1n} {vref / 2 + 0.1875}
+ {tstep + 6 * tconv} {vref / 2 + 0.1875} {tstep + 6 * tconv + 1n} {vref / 2 - 0.1875}
+ {tstep + 7 * tconv} {vref / 2 - 0.1875} {tstep + 7 * tconv + 1n} {vref / 2 + 0.0625}
+ {tstep + 8 * tconv} {vref / 2 + 0.0625} {tstep + 8 * tconv + 1n} {vref / 2 - 0.0625})
VINN_SRC vinn_src 0 pwl(0 {vref / 2}
+ {tstep + 1 * tconv} {vref / 2} {tstep + 1 * tconv + 1n} {vref / 2 - 0.4375}
+ {tstep + 2 * tconv} {vref / 2 - 0.4375} {tstep + 2 * tconv + 1n} {vref / 2 + 0.4375}
+ {tstep + 3 * tconv} {vref / 2 + 0.4375} {tstep + 3 * tconv + 1n} {vref / 2 - 0.3125}
+ {tstep + 4 * tconv} {vref / 2 - 0.3125} {tstep + 4 * tconv + 1n} {vref / 2 + 0.3125}
+ {tstep + 5 * tconv} {vref / 2 + 0.3125} {tstep + 5 * tconv + 1n} {vref / 2 - 0.1875}
+ {tstep + 6 * tconv} {vref / 2 - 0.1875} {tstep + 6 * tconv + 1n} {vref / 2 + 0.1875}
+ {tstep + 7 * tconv} {vref / 2 + 0.1875} {tstep + 7 * tconv + 1n} {vref / 2 - 0.0625}
+ {tstep + 8 * tconv} {vref / 2 - 0.0625} {tstep + 8 * tconv + 1n} {vref / 2 + 0.0625})

.tran 20n {tfirst + 108.5 * tclk}
.control
set num_threads=1
save v(done) v(xadc.smpt) v(vinp_src) v(vinn_src) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4)
+ v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
run
linearize
set wr_vecnames
set wr_singlescale
wrdata dc_levels.dat v(done) v(xadc.smpt) v(vinp_src) v(vinn_src) v(dout0) v(dout1) v(dout2) v(dout3)
+ v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end
