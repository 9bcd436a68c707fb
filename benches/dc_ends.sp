PLETA DC levels near both ends of full scale
* Conversion k samples the level that steps in at the start of its cycle 11,
* after tfirst. After 0 V the levels alternate sign, so that each follows a
* step of nearly full scale and the top plates hold their widest split.
.include $ROOT/benches/converter_fixture.spice

.param tconv = {12 * tclk}
.param tstep = {tfirst - tclk}
VTEST test_src 0 0
VINP_SRC vinp_src 0 pwl(0 {vref / 2}
+ {tstep + 1 * tconv} {vref / 2} {tstep + 1 * tconv + 1n} {vref / 2 + 0.48}
+ {tstep + 2 * tconv} {vref / 2 + 0.48} {tstep + 2 * tconv + 1n} {vref / 2 - 0.48}
+ {tstep + 3 * tconv} {vref / 2 - 0.48} {tstep + 3 * tconv + 1n} {vref / 2 + 0.495}
+ {tstep + 4 * tconv} {vref / 2 + 0.495} {tstep + 4 * tconv + 1n} {vref / 2 - 0.495})
VINN_SRC vinn_src 0 pwl(0 {vref / 2}
+ {tstep + 1 * tconv} {vref / 2} {tstep + 1 * tconv + 1n} {vref / 2 - 0.48}
+ {tstep + 2 * tconv} {vref / 2 - 0.48} {tstep + 2 * tconv + 1n} {vref / 2 + 0.48}
+ {tstep + 3 * tconv} {vref / 2 + 0.48} {tstep + 3 * tconv + 1n} {vref / 2 - 0.495}
+ {tstep + 4 * tconv} {vref / 2 - 0.495} {tstep + 4 * tconv + 1n} {vref / 2 + 0.495})

.tran 20n {tfirst + 60.5 * tclk}
.control
set num_threads=1
save v(done) v(xadc.smpt) v(vinp_src) v(vinn_src) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4)
+ v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
run
linearize
set wr_vecnames
set wr_singlescale
wrdata dc_ends.dat v(done) v(xadc.smpt) v(vinp_src) v(vinn_src) v(dout0) v(dout1) v(dout2) v(dout3)
+ v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end
