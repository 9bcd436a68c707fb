* PLETA comparator: double-tail preamp, source-driven latch, self-reset, SR latch

.subckt pleta_comparator INP INN CLKC Q QB VDDA VSS

* Preamp
* W/L 13.6 and W*L 3.4 um2 give sigma(dVT) about 2.1 mV. At VGS 0.54 V it
* would carry 90 uA at ss_cold, so it never limits I_T.
XMPAIRP FN INP TAIL VSS sg13_lv_nmos w=6.8u l=0.5u ng=4
XMPAIRN FP INN TAIL VSS sg13_lv_nmos w=6.8u l=0.5u ng=4
* Narrow long tail in triode sets I_T (about 10 uA at ss_cold, 12 uA at tt)
* because the pair alone would draw 200 uA between decision and reset.
XMTAIL TAIL CLKI VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
* Cross-coupled loads raise the preamp gain. They are long and weak so that the
* charge LN dumps into FN cannot flip the preamp. At 0.15/2 rather than 0.3/1
* they carry half the current between decision and reset, about 20 fJ less.
XMLOADN FN FP VDDA VDDA sg13_lv_pmos w=0.15u l=2u ng=1
XMLOADP FP FN VDDA VDDA sg13_lv_pmos w=0.15u l=2u ng=1
* Gate capacitors on FN and FP lengthen the integration and so lower the
* noise estimate at 105 C from 0.51 to 0.27 LSB, drawn, for 22 fJ more a
* decision. They are one finger of the pair, drawn as the quad's lower ends.
XMCAPN VSS FN VSS VSS sg13_lv_nmos w=1.7u l=0.5u ng=1
XMCAPP VSS FP VSS VSS sg13_lv_nmos w=1.7u l=0.5u ng=1
XMRSTFN FN CLKI VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XMRSTFP FP CLKI VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1

* Source-driven latch
* T_OD = 2 V_TN C_L / I_T with the tail current. Drawn, it decides at 1 mV in
* 7.6 ns at ss 0 C and 8.4 ns at ss 105 C, CLKC to Q.
* Latch NMOS at 0.25 um2 so that their offset over the preamp gain stays small
XMLATN LN LP FN VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XMLATP LP LN FP VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XMLATPN LN LP VDDA VDDA sg13_lv_pmos w=0.5u l=0.3u ng=1
XMLATPP LP LN VDDA VDDA sg13_lv_pmos w=0.5u l=0.3u ng=1
XMRSTLN LN CLKI VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XMRSTLP LP CLKI VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1

* Decided latch
* Each detector PMOS has its source on one latch output and its gate on the
* other, so it conducts only once the outputs are split by more than |V_TP|.
* A common-mode dip, however deep, leaves both off.
XMDETN DEC LN LP VDDA sg13_lv_pmos w=0.8u l=0.13u ng=1
XMDETP DEC LP LN VDDA sg13_lv_pmos w=0.8u l=0.13u ng=1
XMCLR DEC CLKCB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* Weak keepers, overpowered by a detector
* The NMOS keeper at 0.15/2 halves the gate load on DECB and still lets a
* detector through (0.15/1 does not). The PMOS keeper is long so that XMCLR
* wins at once when CLKC falls, where 0.3/0.13 cost 10 fJ of crowbar current.
XMHOLDN DEC DECB VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1
XMHOLDP DEC DECB VDDA VDDA sg13_lv_pmos w=0.15u l=1u ng=1
* DECB inverter skewed low, at 0.4 rather than 0.6 to take load off DEC
XMDECN DECB DEC VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMDECP DECB DEC VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1
XMCKBN CLKCB CLKC VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMCKBP CLKCB CLKC VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u ng=1

* Internal clock, CLKC and not decided
XMCKNA CLKIB CLKC CKS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCKNB CKS DECB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCKPA CLKIB CLKC VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMCKPB CLKIB DECB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMCKIN CLKI CLKIB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* CLKI rises only to start an evaluation, so its PMOS can be small (0.6 from 1)
XMCKIP CLKI CLKIB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1

* Output SR latch
* LN and LP each drive one identical inverter whose output is low at the start
* of every decision, so their load does not depend on the stored state. The
* inverters are skewed high because LN and LP only fall to the tail node. At
* 0.3/0.15 they still switch on time and draw less current while LN passes.
XMINVNN LNB LN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMINVNP LNB LN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XMINVPN LPB LP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMINVPP LPB LP VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XMQN1 Q LPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMQN2 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMQP1 QPS LPB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XMQP2 Q QB QPS VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XMQBN1 QB LNB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMQBN2 QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMQBP1 QBPS LNB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XMQBP2 QB Q QBPS VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends pleta_comparator
