PLETA sampler and DAC tracking a coherent sine
* One sample every 10 us, with 1.25 us of track as in the converter. The DAC
* holds the reset code 512 throughout, so the held top-plate difference is the
* sampled input inverted, plus half a LSB.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* record: 64 points, 7 cycles, -0.5 dBFS
.param points=64 cycles=7 amp=0.944
.param tclk=833.333n th={tclk/2} tper={12*tclk} ttrack={1.5*tclk} tr=1n
.param fin={cycles/(points*tper)}
.param tend={(points+1)*tper}
.csparam pointsc={points} tperc={tper} ttrackc={ttrack} thc={th} tendc={tend}

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VREF vref 0 {vref}

* differential sine around 0.5 V through 1 kOhm a pin
VSRCP srcp 0 SIN(0.5 {amp/2} {fin})
VSRCN srcn 0 SIN(0.5 {-amp/2} {fin})
RSRCP srcp vinp 1k
RSRCN srcn vinn 1k

* sampling controls through kit buffers, SMPB half a cycle after SMPT
VSMPT smpt_src 0 PULSE({vdd} 0 {ttrack} {tr} {tr} {tper-ttrack-2*tr} {tper})
VSMPB smpb_src 0 PULSE({vdd} 0 {ttrack+th} {tr} {tr} {tper-ttrack-th-2*tr} {tper})
VTESTEN testen_src 0 0
XBSMPT smpt smpt_src vddd 0 sg13g2_buf_2
XBSMPB smpb smpb_src vddd 0 sg13g2_buf_2
XBTEST testen testen_src vddd 0 sg13g2_buf_2
XISMPT smpt_n smpt vddd 0 sg13g2_inv_2
XISMPB smpb_n smpb vddd 0 sg13g2_inv_2
XITEST testen_n testen vddd 0 sg13g2_inv_2

* reset code 512 through kit inverters, the complement to the P array
VHIGH code_high 0 {vdd}
VLOW code_low 0 0
XIP9 dbp9 code_high vddd 0 sg13g2_inv_2
XIP8 dbp8 code_low vddd 0 sg13g2_inv_2
XIP7 dbp7 code_low vddd 0 sg13g2_inv_2
XIP6 dbp6 code_low vddd 0 sg13g2_inv_2
XIP5 dbp5 code_low vddd 0 sg13g2_inv_2
XIP4 dbp4 code_low vddd 0 sg13g2_inv_2
XIP3 dbp3 code_low vddd 0 sg13g2_inv_2
XIP2 dbp2 code_low vddd 0 sg13g2_inv_2
XIP1 dbp1 code_low vddd 0 sg13g2_inv_2
XIP0 dbp0 code_low vddd 0 sg13g2_inv_2
XIN9 dbn9 code_low vddd 0 sg13g2_inv_2
XIN8 dbn8 code_high vddd 0 sg13g2_inv_2
XIN7 dbn7 code_high vddd 0 sg13g2_inv_2
XIN6 dbn6 code_high vddd 0 sg13g2_inv_2
XIN5 dbn5 code_high vddd 0 sg13g2_inv_2
XIN4 dbn4 code_high vddd 0 sg13g2_inv_2
XIN3 dbn3 code_high vddd 0 sg13g2_inv_2
XIN2 dbn2 code_high vddd 0 sg13g2_inv_2
XIN1 dbn1 code_high vddd 0 sg13g2_inv_2
XIN0 dbn0 code_high vddd 0 sg13g2_inv_2

* sampling path
XVCM vcm vdda 0 pleta_vcm
XSMP vinp vinn vsp vsn smpb smpb_n vdda 0 pleta_sampler
XDACP topp vsp dbp9 dbp8 dbp7 dbp6 dbp5 dbp4 dbp3 dbp2 dbp1 dbp0 smpb smpb_n vref vdda 0 pleta_cdac
XDACN topn vsn dbn9 dbn8 dbn7 dbn6 dbn5 dbn4 dbn3 dbn2 dbn1 dbn0 smpb smpb_n vref vdda 0 pleta_cdac
XTOP topp topn vcm smpt smpt_n vdda 0 pleta_topswitch
XMUX topp topn vinp vinn vcm cmpp cmpn testen testen_n vdda 0 pleta_testmux

* comparator held in reset as the load
VCLKC clkc_src 0 0
XBCLKC clkc clkc_src vddd 0 sg13g2_buf_2
XCMP cmpp cmpn clkc q qb vdda 0 0 0 0 0 0 0 0 vdda 0 pleta_comparator
XLQ q_n q vddd 0 sg13g2_inv_1
XLQB qb_n qb vddd 0 sg13g2_inv_1

.control
set num_threads=1
save cmpp cmpn
tran 5n $&tendc 0 10n
let last = length(time) - 1
if time[last] < tendc - 5n
  echo "transient stopped early"
  quit 1
end

* Each period is read one cycle after its sampling instant, once SMPB has
* opened and the drivers hold the reset code. The first period is skipped.
linearize cmpp cmpn
let diff = v(cmpp) - v(cmpn)
echo "time held" > sampler_sine.dat
let k = 1
while k le pointsc
  let instant = k*tperc + ttrackc
  let held = diff[floor((instant + 2*thc)/5n)]
  echo "$&instant $&held" >> sampler_sine.dat
  let k = k + 1
end
.endc

.end
