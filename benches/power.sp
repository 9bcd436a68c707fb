PLETA supply and reference power at 100 kS/s
* A constant input of +0.3 V; the average runs over whole conversions after
* the first, from DONE to DONE.
.include $ROOT/benches/converter_fixture.spice

VTEST test_src 0 0
VINP_SRC vinp_src 0 {vref / 2 + 0.15}
VINN_SRC vinn_src 0 {vref / 2 - 0.15}

.tran 20n {tfirst + 59.5 * tclk}
.control
set num_threads=1
save v(done) i(vdda) i(vref)
run
let charge_vdda = integ(i(vdda))
let charge_vref = integ(i(vref))
linearize v(done) charge_vdda charge_vref
set wr_vecnames
set wr_singlescale
wrdata power.dat v(done) charge_vdda charge_vref
.endc
.end
