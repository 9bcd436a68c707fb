* PLETA converter top level

.subckt pleta_adc VINP VINN CLK RST_N TEST CAL DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ DONE CMP TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDA VDDD VREF VSS

* comparator first: the kit draws mismatch in expansion order
XCMP CMPP CMPN CLKC Q QB TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIMH VDDA VSS pleta_comparator

* sampling path and DAC
* The arrays' data inputs are active low: a high DP puts the P plates at VREF.
XSMP VINP VINN VSP VSN SMPB SMPB_N VDDA VSS pleta_sampler
XDACP TOPP VSP DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 SMPB SMPB_N VREF VDDA VSS pleta_cdac
XDACN TOPN VSN DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 SMPB SMPB_N VREF VDDA VSS pleta_cdac
XTOP TOPP TOPN VCM SMPT SMPT_N VDDA VSS pleta_topswitch
XVCM VCM VDDA VSS pleta_vcm
XMUX TOPP TOPN VINP VINN VCM CMPP CMPN TESTEN TESTEN_N VDDA VSS pleta_testmux

* conversion control
XLOGIC CLK RST_N TEST CAL Q SMPB SMPB_N SMPT SMPT_N DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 CLKC TESTEN TESTEN_N
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE CMP
+ TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIMH VDDD VSS pleta_logic

* wire loads of the long control nets
XWCLKC CLKC VSS cparasitic c=20f
XWSMPB SMPB VSS cparasitic c=30f
XWSMPBN SMPB_N VSS cparasitic c=30f
XWSMPT SMPT VSS cparasitic c=15f
XWSMPTN SMPT_N VSS cparasitic c=15f
.ends pleta_adc
