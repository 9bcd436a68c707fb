* PLETA SAR logic, the RTL in d_cosim with kit cells at its pins

.subckt pleta_logic CLK RST_N TEST CAL Q SMPB SMPB_N SMPT SMPT_N DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 CLKC TESTEN TESTEN_N DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4
+ DOUT3 DOUT2 DOUT1 DOUT0 DONE CMP TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIMH VDDD VSS

* Input loads, about one flop pin each
xcclk CLK VSS cparasitic c=3f
xcrst RST_N VSS cparasitic c=3f
xctest TEST VSS cparasitic c=3f
xccal CAL VSS cparasitic c=3f
xcq Q VSS cparasitic c=3f

* Logic
* Bridge levels follow the corner supply through the vdd parameter. The d_cosim
* delay stands in for the clock-to-output time of the synthesised flops, and
* the bridge edges for a cell output.
.model pleta_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model pleta_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.model pleta_logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pleta_sar_cosim.vvp"] delay=100p
ain [CLK RST_N TEST CAL Q] [d_clk d_rst_n d_test d_cal d_q] pleta_logic_in
artl [d_clk d_rst_n d_test d_cal d_q]
+ [d_smpb_n d_smpt_n d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_clkc
+ d_testen d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_done d_cmp
+ d_trim7_n d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trimh] pleta_logic_rtl
aout [d_smpb_n d_smpt_n d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_clkc
+ d_testen d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_done d_cmp]
+ [a_smpb_n a_smpt_n a_dp9 a_dp8 a_dp7 a_dp6 a_dp5 a_dp4 a_dp3 a_dp2 a_dp1 a_dp0 a_clkc
+ a_testen a_dout9 a_dout8 a_dout7 a_dout6 a_dout5 a_dout4 a_dout3 a_dout2 a_dout1 a_dout0 a_done a_cmp] pleta_logic_out
atrim [d_trim7_n d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trimh]
+ [a_trim7_n a_trim6 a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 a_trimh] pleta_logic_out

* Outputs to the analog blocks
* Two kit inverters give each control both polarities with real edges, so
* DN (the complement of DP, which does not fit the 32-bit d_cosim vector)
* costs no extra stage.
xinv_smpb SMPB a_smpb_n VDDD VSS sg13g2_inv_2
xinv_smpb_n SMPB_N SMPB VDDD VSS sg13g2_inv_2
xinv_smpt SMPT a_smpt_n VDDD VSS sg13g2_inv_2
xinv_smpt_n SMPT_N SMPT VDDD VSS sg13g2_inv_2
xinv_testen TESTEN_N a_testen VDDD VSS sg13g2_inv_2
xinv_testen_n TESTEN TESTEN_N VDDD VSS sg13g2_inv_2
xinv_dp9 DN9 a_dp9 VDDD VSS sg13g2_inv_2
xinv_dn9 DP9 DN9 VDDD VSS sg13g2_inv_2
xinv_dp8 DN8 a_dp8 VDDD VSS sg13g2_inv_2
xinv_dn8 DP8 DN8 VDDD VSS sg13g2_inv_2
xinv_dp7 DN7 a_dp7 VDDD VSS sg13g2_inv_2
xinv_dn7 DP7 DN7 VDDD VSS sg13g2_inv_2
xinv_dp6 DN6 a_dp6 VDDD VSS sg13g2_inv_2
xinv_dn6 DP6 DN6 VDDD VSS sg13g2_inv_2
xinv_dp5 DN5 a_dp5 VDDD VSS sg13g2_inv_2
xinv_dn5 DP5 DN5 VDDD VSS sg13g2_inv_2
xinv_dp4 DN4 a_dp4 VDDD VSS sg13g2_inv_2
xinv_dn4 DP4 DN4 VDDD VSS sg13g2_inv_2
xinv_dp3 DN3 a_dp3 VDDD VSS sg13g2_inv_2
xinv_dn3 DP3 DN3 VDDD VSS sg13g2_inv_2
xinv_dp2 DN2 a_dp2 VDDD VSS sg13g2_inv_2
xinv_dn2 DP2 DN2 VDDD VSS sg13g2_inv_2
xinv_dp1 DN1 a_dp1 VDDD VSS sg13g2_inv_2
xinv_dn1 DP1 DN1 VDDD VSS sg13g2_inv_2
xinv_dp0 DN0 a_dp0 VDDD VSS sg13g2_inv_2
xinv_dn0 DP0 DN0 VDDD VSS sg13g2_inv_2
xout_clkc CLKC a_clkc VDDD VSS sg13g2_buf_2

* Comparator trim lines, also pins TRIM7..TRIM0
* TRIM7 arrives inverted (all bridge outputs low is the middle code). The
* smallest cells do, because each line only loads a few fF of trim gates.
xinv_trim7 TRIM7 a_trim7_n VDDD VSS sg13g2_inv_1
xbuf_trim6 TRIM6 a_trim6 VDDD VSS sg13g2_buf_1
xbuf_trim5 TRIM5 a_trim5 VDDD VSS sg13g2_buf_1
xbuf_trim4 TRIM4 a_trim4 VDDD VSS sg13g2_buf_1
xbuf_trim3 TRIM3 a_trim3 VDDD VSS sg13g2_buf_1
xbuf_trim2 TRIM2 a_trim2 VDDD VSS sg13g2_buf_1
xbuf_trim1 TRIM1 a_trim1 VDDD VSS sg13g2_buf_1
xbuf_trim0 TRIM0 a_trim0 VDDD VSS sg13g2_buf_1
xbuf_trimh TRIMH a_trimh VDDD VSS sg13g2_buf_1

* Outputs to the pins
* These drive no analog block, so the bridges drive the pins directly.
rpin_dout9 a_dout9 DOUT9 1
rpin_dout8 a_dout8 DOUT8 1
rpin_dout7 a_dout7 DOUT7 1
rpin_dout6 a_dout6 DOUT6 1
rpin_dout5 a_dout5 DOUT5 1
rpin_dout4 a_dout4 DOUT4 1
rpin_dout3 a_dout3 DOUT3 1
rpin_dout2 a_dout2 DOUT2 1
rpin_dout1 a_dout1 DOUT1 1
rpin_dout0 a_dout0 DOUT0 1
rpin_done a_done DONE 1
rpin_cmp a_cmp CMP 1

.ends pleta_logic
