PLETA conversions from power-up
* The supplies, the reference and the +0.3 V input ramp up together from 0 in
* 10 us. RST_N is released 1 us later, and the converter then runs freely
* while VCM settles through its divider.
.include $ROOT/spice/pleta_logic.spice
.include $ROOT/spice/pleta_adc.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tclk = 833.333n
.param tramp = 10u
.param trelease = {tramp + 1u}
.param conversions = 20

XADC vinp vinn clk rst_n test cal dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done cmp
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdda vddd vref 0 pleta_adc

* supplies and reference
* VDDD is the same external supply as VDDA on its own pin, so it ramps too.
VDDA vdda 0 pwl(0 0 {tramp} {vdd})
VDDD vddd 0 pwl(0 0 {tramp} {vdd})
VREF vref 0 pwl(0 0 {tramp} {vref})

* input through its source impedance
VINP_SRC vinp_src 0 pwl(0 0 {tramp} {vref / 2 + 0.15})
VINN_SRC vinn_src 0 pwl(0 0 {tramp} {vref / 2 - 0.15})
RINP vinp_src vinp 1k
RINN vinn_src vinn 1k

* clock, reset and test through kit buffers
VCLK clk_src 0 pulse(0 {vdd} 100n 1n 1n {tclk / 2 - 1n} {tclk})
XBCLK clk clk_src vddd 0 sg13g2_buf_2
VRST rst_src 0 pwl(0 0 {trelease} 0 {trelease + 1n} {vdd})
XBRST rst_n rst_src vddd 0 sg13g2_buf_2
VTEST test_src 0 0
XBTEST test test_src vddd 0 sg13g2_buf_2
VCAL cal_src 0 0
XBCAL cal cal_src vddd 0 sg13g2_buf_2

.tran 20n {trelease + (12 * conversions + 1.5) * tclk}
.control
set num_threads=1
save v(done) v(xadc.vcm) v(vdda) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ v(dout7) v(dout8) v(dout9)
run
linearize
set wr_vecnames
set wr_singlescale
wrdata powerup.dat v(done) v(xadc.vcm) v(vdda) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4)
+ v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end
