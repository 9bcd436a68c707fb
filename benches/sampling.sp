Sampling path: sampler, both DAC halves, top switches, VCM, multiplexer and comparator

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam vrefc={vref}

* timing
.param th=416.7n tr=1n
.param ta=10u tb1=11u tb1s=12.25u tb2=13.5u tb2s=14.75u
.param td=16u tds=17.25u te=22.5u tes=23.75u tf=33u tfs=34.25u
.param tend=43.2u
.csparam tendc={tend}
.csparam tsa={ta+2*th} tsb={tb2s+2*th} tsd={tds+th} tse={tes+2*th} tsf={tfs+2*th}
.csparam th={th} tes={tes}

* code sequence: null +0.9 V, null -0.9 V, null +0.9 V, the DAC steps at 0 V, mid-code
.param c0=972 c1=51 c2=972 c3=512 c4=513 c5=511 c6=514 c7=510 c8=576 c9=448
.param c10=768 c11=256 c12=1023 c13=0 c14=512
.param t1={tb1s+th} t2={tb2s+th} t3={tds+th} t4={tds+2*th} t5={tds+3*th}
.param t6={tds+4*th} t7={tds+5*th} t8={tds+6*th} t9={tds+7*th} t10={tds+8*th}
.param t11={tds+9*th} t12={tds+10*th} t13={tds+11*th} t14={tes+th}
.func bitof(c, i) {floor(c/pow(2, i)) - 2*floor(c/pow(2, i+1))}

.subckt codebit out bit=0 invert=0
V1 out 0 PWL(0 {vdd*abs(invert-bitof(c0,bit))}
+ {t1} {vdd*abs(invert-bitof(c0,bit))} {t1+tr} {vdd*abs(invert-bitof(c1,bit))}
+ {t2} {vdd*abs(invert-bitof(c1,bit))} {t2+tr} {vdd*abs(invert-bitof(c2,bit))}
+ {t3} {vdd*abs(invert-bitof(c2,bit))} {t3+tr} {vdd*abs(invert-bitof(c3,bit))}
+ {t4} {vdd*abs(invert-bitof(c3,bit))} {t4+tr} {vdd*abs(invert-bitof(c4,bit))}
+ {t5} {vdd*abs(invert-bitof(c4,bit))} {t5+tr} {vdd*abs(invert-bitof(c5,bit))}
+ {t6} {vdd*abs(invert-bitof(c5,bit))} {t6+tr} {vdd*abs(invert-bitof(c6,bit))}
+ {t7} {vdd*abs(invert-bitof(c6,bit))} {t7+tr} {vdd*abs(invert-bitof(c7,bit))}
+ {t8} {vdd*abs(invert-bitof(c7,bit))} {t8+tr} {vdd*abs(invert-bitof(c8,bit))}
+ {t9} {vdd*abs(invert-bitof(c8,bit))} {t9+tr} {vdd*abs(invert-bitof(c9,bit))}
+ {t10} {vdd*abs(invert-bitof(c9,bit))} {t10+tr} {vdd*abs(invert-bitof(c10,bit))}
+ {t11} {vdd*abs(invert-bitof(c10,bit))} {t11+tr} {vdd*abs(invert-bitof(c11,bit))}
+ {t12} {vdd*abs(invert-bitof(c11,bit))} {t12+tr} {vdd*abs(invert-bitof(c12,bit))}
+ {t13} {vdd*abs(invert-bitof(c12,bit))} {t13+tr} {vdd*abs(invert-bitof(c13,bit))}
+ {t14} {vdd*abs(invert-bitof(c13,bit))} {t14+tr} {vdd*abs(invert-bitof(c14,bit))})
.ends codebit

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VREF vref 0 {vref}

* differential input around 0.5 V through 1 kOhm a pin
.param vd0=0.9 vd1=-0.9 vd2=0.9 vd3=0 vd4=1.0 vd5=-1.0
VSRCP srcp 0 PWL(0 {0.5+vd0/2} {tb1} {0.5+vd0/2} {tb1+tr} {0.5+vd1/2}
+ {tb2} {0.5+vd1/2} {tb2+tr} {0.5+vd2/2} {td} {0.5+vd2/2} {td+tr} {0.5+vd3/2}
+ {te} {0.5+vd3/2} {te+tr} {0.5+vd4/2} {tf} {0.5+vd4/2} {tf+tr} {0.5+vd5/2})
VSRCN srcn 0 PWL(0 {0.5-vd0/2} {tb1} {0.5-vd0/2} {tb1+tr} {0.5-vd1/2}
+ {tb2} {0.5-vd1/2} {tb2+tr} {0.5-vd2/2} {td} {0.5-vd2/2} {td+tr} {0.5-vd3/2}
+ {te} {0.5-vd3/2} {te+tr} {0.5-vd4/2} {tf} {0.5-vd4/2} {tf+tr} {0.5-vd5/2})
RSRCP srcp vinp 1k
RSRCN srcn vinn 1k

* controls through kit buffers: SMPT falls first, SMPB a half cycle later
VSMPT smpt_src 0 PWL(0 {vdd} {ta} {vdd} {ta+tr} 0 {tb1} 0 {tb1+tr} {vdd}
+ {tb1s} {vdd} {tb1s+tr} 0 {tb2} 0 {tb2+tr} {vdd} {tb2s} {vdd} {tb2s+tr} 0
+ {td} 0 {td+tr} {vdd} {tds} {vdd} {tds+tr} 0 {te} 0 {te+tr} {vdd}
+ {tes} {vdd} {tes+tr} 0 {tf} 0 {tf+tr} {vdd} {tfs} {vdd} {tfs+tr} 0)
VSMPB smpb_src 0 PWL(0 {vdd} {ta+th} {vdd} {ta+th+tr} 0 {tb1} 0 {tb1+tr} {vdd}
+ {tb1s+th} {vdd} {tb1s+th+tr} 0 {tb2} 0 {tb2+tr} {vdd} {tb2s+th} {vdd} {tb2s+th+tr} 0
+ {td} 0 {td+tr} {vdd} {tds+th} {vdd} {tds+th+tr} 0 {te} 0 {te+tr} {vdd}
+ {tes+th} {vdd} {tes+th+tr} 0 {tf} 0 {tf+tr} {vdd} {tfs+th} {vdd} {tfs+th+tr} 0)
VTESTEN testen_src 0 0
XBSMPT smpt smpt_src vddd 0 sg13g2_buf_2
XBSMPB smpb smpb_src vddd 0 sg13g2_buf_2
XBTEST testen testen_src vddd 0 sg13g2_buf_2
XISMPT smpt_n smpt vddd 0 sg13g2_inv_2
XISMPB smpb_n smpb vddd 0 sg13g2_inv_2
XITEST testen_n testen vddd 0 sg13g2_inv_2

* codes through kit inverters, the complement to the P array
XCP9 dp9_src codebit bit=9
XCP8 dp8_src codebit bit=8
XCP7 dp7_src codebit bit=7
XCP6 dp6_src codebit bit=6
XCP5 dp5_src codebit bit=5
XCP4 dp4_src codebit bit=4
XCP3 dp3_src codebit bit=3
XCP2 dp2_src codebit bit=2
XCP1 dp1_src codebit bit=1
XCP0 dp0_src codebit bit=0
XCN9 dn9_src codebit bit=9 invert=1
XCN8 dn8_src codebit bit=8 invert=1
XCN7 dn7_src codebit bit=7 invert=1
XCN6 dn6_src codebit bit=6 invert=1
XCN5 dn5_src codebit bit=5 invert=1
XCN4 dn4_src codebit bit=4 invert=1
XCN3 dn3_src codebit bit=3 invert=1
XCN2 dn2_src codebit bit=2 invert=1
XCN1 dn1_src codebit bit=1 invert=1
XCN0 dn0_src codebit bit=0 invert=1
XIP9 dbp9 dp9_src vddd 0 sg13g2_inv_2
XIP8 dbp8 dp8_src vddd 0 sg13g2_inv_2
XIP7 dbp7 dp7_src vddd 0 sg13g2_inv_2
XIP6 dbp6 dp6_src vddd 0 sg13g2_inv_2
XIP5 dbp5 dp5_src vddd 0 sg13g2_inv_2
XIP4 dbp4 dp4_src vddd 0 sg13g2_inv_2
XIP3 dbp3 dp3_src vddd 0 sg13g2_inv_2
XIP2 dbp2 dp2_src vddd 0 sg13g2_inv_2
XIP1 dbp1 dp1_src vddd 0 sg13g2_inv_2
XIP0 dbp0 dp0_src vddd 0 sg13g2_inv_2
XIN9 dbn9 dn9_src vddd 0 sg13g2_inv_2
XIN8 dbn8 dn8_src vddd 0 sg13g2_inv_2
XIN7 dbn7 dn7_src vddd 0 sg13g2_inv_2
XIN6 dbn6 dn6_src vddd 0 sg13g2_inv_2
XIN5 dbn5 dn5_src vddd 0 sg13g2_inv_2
XIN4 dbn4 dn4_src vddd 0 sg13g2_inv_2
XIN3 dbn3 dn3_src vddd 0 sg13g2_inv_2
XIN2 dbn2 dn2_src vddd 0 sg13g2_inv_2
XIN1 dbn1 dn1_src vddd 0 sg13g2_inv_2
XIN0 dbn0 dn0_src vddd 0 sg13g2_inv_2

* sampling path
XVCM vcm vdda 0 pleta_vcm
XSMP vinp vinn vsp vsn smpb smpb_n vdda 0 pleta_sampler
XDACP topp vsp dbp9 dbp8 dbp7 dbp6 dbp5 dbp4 dbp3 dbp2 dbp1 dbp0 smpb smpb_n vref vdda 0 pleta_cdac
XDACN topn vsn dbn9 dbn8 dbn7 dbn6 dbn5 dbn4 dbn3 dbn2 dbn1 dbn0 smpb smpb_n vref vdda 0 pleta_cdac
XTOP topp topn vcm smpt smpt_n vdda 0 pleta_topswitch
XMUX topp topn vinp vinn vcm muxp muxn testen testen_n vdda 0 pleta_testmux

* comparator held in reset as the load, with its input currents measured
VIP muxp cmpp 0
VIN muxn cmpn 0
VCLKC clkc_src 0 0
XBCLKC clkc clkc_src vddd 0 sg13g2_buf_2
XCMP cmpp cmpn clkc q qb vdda 0 0 0 0 0 0 0 0 vdda 0 pleta_comparator
XLQ q_n q vddd 0 sg13g2_inv_1
XLQB qb_n qb vddd 0 sg13g2_inv_1

.control
set num_threads=1
save cmpp cmpn vcm vip#branch vin#branch
tran 1n $&tendc 0 10n
let last = length(time) - 1
if time[last] < tendc - 1n
  echo "transient stopped early"
  quit 1
end

* uniform 1 ns grid, so a time maps to an index
linearize cmpp cmpn vcm vip#branch vin#branch
let lsb = 2*vrefc/1024
let diff = v(cmpp) - v(cmpn)

* settling after a full-scale step against a long track
let long = diff[floor(tsa/1n)]
let short = diff[floor(tsb/1n)]
let settle_error_lsb = abs(short - long)/lsb
echo "settle_error_lsb = $&settle_error_lsb"

* DAC steps at 0 V, gain from the extreme codes
let codes = vector(11)
compose codes values 512 513 511 514 510 576 448 768 256 1023 0
let steps = vector(11)
let k = 0
while k < 11
  let steps[k] = diff[floor((tsd + (k+1)*th)/1n) - 2]
  let k = k + 1
end
let ideal = vrefc*(2*codes - 1023)/1024
let gain = (steps[9] - steps[10])/(ideal[9] - ideal[10])
let dac_error_lsb = vecmax(abs(steps - gain*ideal))/lsb
echo "dac_error_lsb = $&dac_error_lsb"

* droop with the first trial held over a conversion
let plus = diff[floor((tse + 8u)/1n)] - diff[floor(tse/1n)]
let minus = diff[floor((tsf + 8u)/1n)] - diff[floor(tsf/1n)]
let droop_lsb = max(abs(plus), abs(minus))/lsb
echo "droop_lsb = $&droop_lsb"

* comparator input current, the larger of the two inputs over either hold
let first = floor(tse/1n)
let second = floor(tsf/1n)
let currents = vector(4)
let currents[0] = mean(vip#branch[first,first + 8000])
let currents[1] = mean(vin#branch[first,first + 8000])
let currents[2] = mean(vip#branch[second,second + 8000])
let currents[3] = mean(vin#branch[second,second + 8000])
let cmp_input_na = vecmax(abs(currents))*1e9
echo "cmp_input_na = $&cmp_input_na"

* VCM step at the sampling instant
let vcm_kick_lsb = abs(v(vcm)[floor((tes + 100n)/1n)] - v(vcm)[floor((tes - 5n)/1n)])/lsb
echo "vcm_kick_lsb = $&vcm_kick_lsb"
.endc

.end
