* PLETA converter with its bench supplies, clock and reset
.include $ROOT/spice/pleta_logic.spice
.include $ROOT/spice/pleta_adc.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tclk = 833.333n

.param tfirst = {100n + 2 * tclk}

XADC vinp vinn clk rst_n test cal dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done cmp
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdda vddd vref 0 pleta_adc

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VREF vref 0 {vref}

* source impedance of the inputs
RINP vinp_src vinp 1k
RINN vinn_src vinn 1k

* clock, reset and test through kit buffers
VCLK clk_src 0 pulse(0 {vdd} 100n 1n 1n {tclk / 2 - 1n} {tclk})
XBCLK clk clk_src vddd 0 sg13g2_buf_2
VRST rst_src 0 pwl(0 0 1u 0 1.001u {vdd})
XBRST rst_n rst_src vddd 0 sg13g2_buf_2
XBTEST test test_src vddd 0 sg13g2_buf_2

* CAL held low
VCAL cal_src 0 0
XBCAL cal cal_src vddd 0 sg13g2_buf_2
