PLETA offset calibration on the comparator, run by the co-simulated logic
* Written into the run folder by pleta.calibration. The comparator must stay the
* first instance, because the kit draws mismatch in expansion order and the
* offset deck that checks the code has it first too.
.include @HEADER@
.include @NETLIST@
XCMP cmpp cmpn clkc q qb trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trimh vdda 0 pleta_comparator
.include @STDCELL@
@HIERARCHY@

* top plates held at VCM, read through the multiplexer as in a conversion
XTOP topp topn vcm smpt smpt_n vdda 0 pleta_topswitch
XVCM vcm vdda 0 pleta_vcm
XMUX topp topn vinp vinn vcm cmpp cmpn testen testen_n vdda 0 pleta_testmux

* Each array is one cap_cmim of its whole 2.2 pF, because its bottom plates sit
* on the drivers at mid-code for the whole calibration.
XDACP topp 0 cap_cmim w=38u l=38u
XDACN topn 0 cap_cmim w=38u l=38u

XLOGIC clk rst_n test cal q smpb smpb_n smpt smpt_n dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 clkc testen testen_n
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done cmp
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trimh vddd 0 pleta_logic

* wire loads as in the converter
XWCLKC clkc 0 cparasitic c=20f
XWSMPT smpt 0 cparasitic c=15f
XWSMPTN smpt_n 0 cparasitic c=15f

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}

* pins at VDDA/2 through the source impedance, @INPUT@
VINP_SRC vinp_src 0 @VINP@
VINN_SRC vinn_src 0 @VINN@
RINP vinp_src vinp 1k
RINN vinn_src vinn 1k

* clock, reset, test and calibration request through kit buffers
VCLK clk_src 0 pulse(0 {vdd} @CLOCK_DELAY@ 1n 1n {@PERIOD@/2-1n} @PERIOD@)
XBCLK clk clk_src vddd 0 sg13g2_buf_2
VRST rst_src 0 pwl(0 0 @RESET_RELEASE@ 0 {@RESET_RELEASE@+1n} {vdd})
XBRST rst_n rst_src vddd 0 sg13g2_buf_2
VTEST test_src 0 0
XBTEST test test_src vddd 0 sg13g2_buf_2
VCAL cal_src 0 pwl(0 0 @CAL_RISE@ 0 {@CAL_RISE@+1n} {vdd} @CAL_FALL@ {vdd} {@CAL_FALL@+1n} 0)
XBCAL cal cal_src vddd 0 sg13g2_buf_2

* A 1 TOhm shunt on every node, as in the test-mode decks: without it the
* search at ff_hot, sample 1, stopped with a timestep too small at 143.9 us,
* after DONE. It draws at most 1.3 pA a node.
.options method=gear reltol=1e-4 rshunt=1e12
.csparam vddc={vdd}
.control
set num_threads=1
save v(trim7) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(trimh) v(done)
tran 20n @STOP@
@READ_CODE@
@MISMATCH@
.endc
.end
