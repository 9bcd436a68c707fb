PLETA test mode entered and left during conversions
* +0.3 V in. Conversion 0 is the reference; TEST rises in cycle 2 of
* conversion 1 and falls three cycles after TESTEN has risen, so the
* converter spends one whole conversion period in test mode.
.include $ROOT/benches/converter_fixture.spice

VTEST test_src 0 pwl(0 0 {tfirst + 14.5 * tclk} 0 {tfirst + 14.5 * tclk + 1n} {vdd}
+ {tfirst + 26.5 * tclk} {vdd} {tfirst + 26.5 * tclk + 1n} 0)
VINP_SRC vinp_src 0 {vref / 2 + 0.15}
VINN_SRC vinn_src 0 {vref / 2 - 0.15}

.tran 20n {tfirst + 48.5 * tclk}
.control
set num_threads=1
save v(done) v(xadc.testen) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ v(dout7) v(dout8) v(dout9)
run
linearize
set wr_vecnames
set wr_singlescale
wrdata testmode_change.dat v(done) v(xadc.testen) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4)
+ v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end
