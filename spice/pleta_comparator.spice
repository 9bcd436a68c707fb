* PLETA comparator: double-tail preamp, source-driven latch, self-reset, SR latch

.subckt pleta_comparator INP INN CLKC Q QB TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIMH VDDA VSS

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
* Offset trim
* Gate capacitors from FN and FP to static trim lines. A line at VSS forms the
* channel, one at VDDA leaves only the overlap. Each code moves about 0.07 fF
* (small-signal) from FP to FN, 0.17 mV of trip point at ff 105 C and 0.10 mV at
* ss 0 C, drawn. Every bit moves as much capacitance off one side as onto the
* other: a change of the sum would step back at a carry far from the middle
* code, where the trim holds a large imbalance.
* Bits 7 to 2 are elements on FN, on the complement of their line, twinned on FP
* on the line itself. Bits 7 to 5 are fingers of 0.15/0.73 (16 codes each).
* Long fingers carry little overlap for their channel, so FN and FP hold about
* the capacitance of the former fixed gate capacitor, and the noise estimate
* stays as low. Bits 4 to 2 are single fingers. Their lengths were set from the bit
* weights of the drawn cell at ff 105 C, where a short finger weighs less against
* the long ones than a small-signal estimate says (bit 3 by about 10 %), so that
* no carry steps back and none steps more than about one code.
XMTRIMN7 T7B FN T7B VSS sg13_lv_nmos w=0.6u l=0.73u ng=4
XMTRIMP7 TRIM7 FP TRIM7 VSS sg13_lv_nmos w=0.6u l=0.73u ng=4
XMTRIMN6 T6B FN T6B VSS sg13_lv_nmos w=0.3u l=0.73u ng=2
XMTRIMP6 TRIM6 FP TRIM6 VSS sg13_lv_nmos w=0.3u l=0.73u ng=2
XMTRIMN5 T5B FN T5B VSS sg13_lv_nmos w=0.15u l=0.73u ng=1
XMTRIMP5 TRIM5 FP TRIM5 VSS sg13_lv_nmos w=0.15u l=0.73u ng=1
XMTRIMN4 T4B FN T4B VSS sg13_lv_nmos w=0.15u l=0.41u ng=1
XMTRIMP4 TRIM4 FP TRIM4 VSS sg13_lv_nmos w=0.15u l=0.41u ng=1
XMTRIMN3 T3B FN T3B VSS sg13_lv_nmos w=0.15u l=0.25u ng=1
XMTRIMP3 TRIM3 FP TRIM3 VSS sg13_lv_nmos w=0.15u l=0.25u ng=1
XMTRIMN2 T2B FN T2B VSS sg13_lv_nmos w=0.15u l=0.17u ng=1
XMTRIMP2 TRIM2 FP TRIM2 VSS sg13_lv_nmos w=0.15u l=0.17u ng=1
* Bits 1, 0 and TRIMH are smaller than the smallest element. Each side has a
* wide element and a 0.15 um one, both of minimum length, on opposite lines, so
* a bit moves twice the difference of their channels (about 0.7 fF for each um
* of width, small-signal). The widths were set from the drawn bit weights too.
XMTRIMN1W T1B FN T1B VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMTRIMP1W TRIM1 FP TRIM1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMTRIMN1N TRIM1 FN TRIM1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMTRIMP1N T1C FP T1C VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMTRIMN0W T0B FN T0B VSS sg13_lv_nmos w=0.23u l=0.13u ng=1
XMTRIMP0W TRIM0 FP TRIM0 VSS sg13_lv_nmos w=0.23u l=0.13u ng=1
XMTRIMN0N TRIM0 FN TRIM0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMTRIMP0N T0C FP T0C VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* TRIMH is about half a code, the nearest on the 10 nm grid of widths
XMTRIMNHW THB FN THB VSS sg13_lv_nmos w=0.19u l=0.13u ng=1
XMTRIMPHW TRIMH FP TRIMH VSS sg13_lv_nmos w=0.19u l=0.13u ng=1
XMTRIMNHN TRIMH FN TRIMH VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMTRIMPHN THC FP THC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* Line complements. The lines are static during a trial, so the smallest
* inverters do. Bits 1, 0 and TRIMH have a second inverter each, for the row of
* their narrow elements.
XMTINVN7 T7B TRIM7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMTINVP7 T7B TRIM7 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1
XMTINVN6 T6B TRIM6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMTINVP6 T6B TRIM6 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1
XMTINVN5 T5B TRIM5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMTINVP5 T5B TRIM5 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1
XMTINVN4 T4B TRIM4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMTINVP4 T4B TRIM4 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1
XMTINVN3 T3B TRIM3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMTINVP3 T3B TRIM3 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1
XMTINVN2 T2B TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMTINVP2 T2B TRIM2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1
XMTINVN1 T1B TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMTINVP1 T1B TRIM1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1
XMTINVN1C T1C TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMTINVP1C T1C TRIM1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1
XMTINVN0 T0B TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMTINVP0 T0B TRIM0 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1
XMTINVN0C T0C TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMTINVP0C T0C TRIM0 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1
XMTINVNH THB TRIMH VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMTINVPH THB TRIMH VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1
XMTINVNHC THC TRIMH VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMTINVPHC THC TRIMH VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1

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
XMCKBP CLKCB CLKC VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1

* Internal clock, CLKC and not decided
XMCKNA CLKIB CLKC CKS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCKNB CKS DECB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCKPA CLKIB CLKC VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMCKPB CLKIB DECB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMCKIN CLKI CLKIB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* CLKI rises only to start an evaluation, so its PMOS can be small (0.6 from 1)
XMCKIP CLKI CLKIB VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u ng=1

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
XMQP1 QPS LPB VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u ng=1
XMQP2 Q QB QPS VDDA sg13_lv_pmos w=0.45u l=0.13u ng=1
XMQBN1 QB LNB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMQBN2 QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMQBP1 QBPS LNB VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u ng=1
XMQBP2 QB Q QBPS VDDA sg13_lv_pmos w=0.45u l=0.13u ng=1
.ends pleta_comparator
