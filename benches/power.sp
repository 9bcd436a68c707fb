PLETA supply, reference and logic power at 100 kS/s
* Written into the run folder by pleta.power, with the logic as the flow's gate netlist on the kit's cells.
* A constant input of +0.3 V; the averages run from the first DONE to the last, over whole conversions after the first.
.include @HEADER@
.include @NETLIST@
.include @STDCELL@
.include @LOGIC@
@HIERARCHY@

.param tclk = 833.333n
.param tfirst = {100n + 2 * tclk}

XADC vinp vinn clk rst_n test cal dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done cmp
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdda vddd vref 0 pleta_adc

* supplies
* The bench's clock, reset and test buffers get a supply of their own, so
* that VDDD carries the logic alone.
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VREF vref 0 {vref}
VBENCH vbench 0 {vdd}

* input through the source impedance
VINP_SRC vinp_src 0 {vref / 2 + 0.15}
VINN_SRC vinn_src 0 {vref / 2 - 0.15}
RINP vinp_src vinp 1k
RINN vinn_src vinn 1k

* clock, reset and test through kit buffers
VCLK clk_src 0 pulse(0 {vdd} 100n 1n 1n {tclk / 2 - 1n} {tclk})
XBCLK clk clk_src vbench 0 sg13g2_buf_2
VRST rst_src 0 pwl(0 0 1u 0 1.001u {vdd})
XBRST rst_n rst_src vbench 0 sg13g2_buf_2
VTEST test_src 0 0
XBTEST test test_src vbench 0 sg13g2_buf_2
VCAL cal_src 0 0
XBCAL cal cal_src vbench 0 sg13g2_buf_2

* With the logic on transistors, gear integration stopped with a timestep too
* small at a clock edge after a few decisions, whatever the shunt, gmin,
* iteration limit, step limit or solver, and trapezoidal integration alone
* stopped after 18.9 us. Trapezoidal integration with a shunt on every node runs
* through. With the trim array in the comparator, a 100 TOhm shunt stopped at
* the clock edge of 8.43 us, and 1 TOhm, looser tolerances or a higher
* iteration limit at 5.93 or 8.43 us, each time on the complement line of TRIMH;
* 10 TOhm runs through. It draws at most 0.13 pA a node, and with the
* comparator without trim 10 TOhm gave the same figures as 100 TOhm within
* 0.001 uW. The CI run of bf62fbe then stopped at 9.27 us on the latch node
* QPS, and a 10 ns step limit, xmu=0.4 or trtol=1 each stopped at another clock
* edge, while gear integration with the same shunt ran through. Without the
* decided latch's NMOS keeper, gear stopped too, and pleta.power now tries the
* settings of its list in turn (integration here, step limit on .tran).
.options @METHOD@ rshunt=1e13

.tran 20n {tfirst + @CYCLES@ * tclk} 0 @MAX_STEP@
.control
set num_threads=1
save v(done) i(vdda) i(vref) i(vddd)
run
let charge_vdda = integ(i(vdda))
let charge_vref = integ(i(vref))
let charge_vddd = integ(i(vddd))
linearize v(done) charge_vdda charge_vref charge_vddd
set wr_vecnames
set wr_singlescale
wrdata power.dat v(done) charge_vdda charge_vref charge_vddd
.endc
.end
