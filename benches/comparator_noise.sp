PLETA comparator input-referred noise, estimate from .noise

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam vddc={vdd}
.csparam vrefc={vref}

* XRUN decides once in a transient and gives T_OD and the level of FN and FP
* when the latch fires. XHOLD is the same cell frozen at that instant.
XRUN INP INN CLKC Q QB TRIMHIGH 0 0 0 0 0 0 0 0 VDDA 0 pleta_comparator
XHOLD INP INN CLKH QH QBH TRIMHIGH 0 0 0 0 0 0 0 0 VDDA 0 pleta_comparator

* Supplies
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}

* Trim at the middle code 128: TRIM7 high, TRIM6 to TRIM0 and TRIMH low
VTRIM TRIMHIGH 0 {vdd}

* Inputs around VDDA/2, 1 kOhm source and DAC top plate, +1 mV
VSRCP SRCP 0 DC {vdd/2+0.5m} AC 1
VSRCN SRCN 0 {vdd/2-0.5m}
RSRCP SRCP INP 1k
RSRCN SRCN INN 1k
XCTOPP INP 0 cap_cmim w=38u l=38u
XCTOPN INN 0 cap_cmim w=38u l=38u

* Clocks through kit buffers, the held copy evaluating
VCLK CLKS 0 PULSE(0 {vdd} 100n 1n 1n 416n 833n)
XCLKBUF CLKC CLKS VDDD 0 sg13g2_buf_2
XCLKHBUF CLKH VDDD VDDD 0 sg13g2_buf_2

* Logic inputs as load
XLOADQ QL Q VDDD 0 sg13g2_inv_1
XLOADQB QBL QB VDDD 0 sg13g2_inv_1
XLOADQH QHL QH VDDD 0 sg13g2_inv_1
XLOADQBH QBHL QBH VDDD 0 sg13g2_inv_1

* FN and FP held at the firing level, the latch outputs at their reset level;
* the differential current into the holding sources is the preamp output.
VHOLDFN XHOLD.FN 0 {vdd/2}
VHOLDFP XHOLD.FP 0 {vdd/2}
VHOLDLN XHOLD.LN 0 {vdd}
VHOLDLP XHOLD.LP 0 {vdd}
HOUTN OUTN 0 VHOLDFN 1
HOUTP OUTP 0 VHOLDFP 1
.nodeset v(xhold.dec)=0

.control
set num_threads=1
save v(clkc) v(xrun.fn) v(xrun.fp) v(xrun.ln) v(xrun.lp)

* T_OD from CLKC rising until LN, the winning side at +1 mV, is 0.1 V below VDDA
tran 0.05n 600n
let half = vddc/2
let fire = vddc - 0.1
let tclk = -1
let tfire = -1
meas tran tclk when v(clkc)=$&half rise=1 > /dev/null
let tfromclk = tclk + 0.1n
meas tran tfire when v(xrun.ln)=$&fire fall=1 td=$&tfromclk > /dev/null
if tclk lt 0
  echo "error: no CLKC edge"
  quit 1
end
if tfire le tclk
  echo "error: latch never fired"
  quit 1
end
let tod = tfire - tclk
let vfn = -1
let vfp = -1
meas tran vfn find v(xrun.fn) at=$&tfire > /dev/null
meas tran vfp find v(xrun.fp) at=$&tfire > /dev/null
if vfn lt 0 or vfp lt 0
  echo "error: FN or FP not sampled"
  quit 1
end
let vhold = (vfn + vfp) / 2
set todvar = "$&tod"
set vholdvar = "$&vhold"

* Preamp integrates over T_OD: a boxcar of length T_OD has a noise
* bandwidth of 1/(2 T_OD), so the white part integrates up to there.
setplot const
let tod = $todvar
let vhold = $vholdvar
let bandwidth = 1 / (2 * tod)
alter vholdfn dc = $&vhold
alter vholdfp dc = $&vhold
delete all
set sqrnoise
noise v(outn, outp) vsrcp dec 20 10 $&bandwidth
setplot noise2
let noise_mv = 1e3 * sqrt(inoise_total)
let lsb_mv = 1e3 * 2 * vrefc / 1024
let noise_lsb = noise_mv / lsb_mv
let tod_ns = 1e9 * tod
echo "noise estimate from .noise of the preamp held at T_OD, 10 Hz to 1/(2 T_OD)"
echo "tod_ns = $&tod_ns"
echo "noise_mv = $&noise_mv"
echo "noise_lsb = $&noise_lsb"
.endc
.end
