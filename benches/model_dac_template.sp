PLETA DAC weights for the model: top-plate steps of the whole converter under a fixed code sequence
* Written by pleta.model_params. The converter stays the first instance, so the
* kit draws the same mismatch for its devices as in the converter benches.
.include @HEADER@
.include @NETLIST@
XADC vinp vinn clk rst_n test cal dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done cmp
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdda vddd vref 0 pleta_adc
.include @STDCELL@
@HIERARCHY@

@LOGIC@

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VREF vref 0 {vref}

* inputs around VREF/2 through the source impedance
@INPUTS@
RINP vinp_src vinp 1k
RINN vinn_src vinn 1k

* the logic pins are idle
VCLK clk 0 0
VRST rst_n 0 {vdd}
VTEST test 0 0
VCAL cal 0 0

.tran 2n @STOP@
.control
set num_threads=1
save v(xadc.topp) v(xadc.topn) v(vinp_src) v(vinn_src)
run
set wr_vecnames
set wr_singlescale
wrdata model_dac.dat v(xadc.topp) v(xadc.topn) v(vinp_src) v(vinn_src)
.endc
.end
