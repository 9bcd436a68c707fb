PLETA comparator delay and polarity

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam vddc={vdd}

XDUT INP INN CLKC Q QB TRIMHIGH 0 0 0 0 0 0 0 0 VDDA 0 pleta_comparator

* Supplies
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}

* Trim at the middle code 128: TRIM7 high, TRIM6 to TRIM0 and TRIMH low
VTRIM TRIMHIGH 0 {vdd}

* Inputs around VDDA/2, 1 kOhm source and DAC top plate
* Decisions at -1, +1, -1, +0.2 and -0.2 mV, each set while CLKC is low
VSRCP SRCP 0 PWL(0 {vdd/2-0.5m} 537n {vdd/2-0.5m} 547n {vdd/2+0.5m}
+ 1370n {vdd/2+0.5m} 1380n {vdd/2-0.5m} 2203n {vdd/2-0.5m} 2213n {vdd/2+0.1m}
+ 3036n {vdd/2+0.1m} 3046n {vdd/2-0.1m})
VSRCN SRCN 0 PWL(0 {vdd/2+0.5m} 537n {vdd/2+0.5m} 547n {vdd/2-0.5m}
+ 1370n {vdd/2-0.5m} 1380n {vdd/2+0.5m} 2203n {vdd/2+0.5m} 2213n {vdd/2-0.1m}
+ 3036n {vdd/2-0.1m} 3046n {vdd/2+0.1m})
RSRCP SRCP INP 1k
RSRCN SRCN INN 1k
XCTOPP INP 0 cap_cmim w=38u l=38u
XCTOPN INN 0 cap_cmim w=38u l=38u

* Clock through a kit buffer, 417 ns high every 833 ns
VCLK CLKS 0 PULSE(0 {vdd} 100n 1n 1n 416n 833n)
XCLKBUF CLKC CLKS VDDD 0 sg13g2_buf_2

* Logic inputs as load
XLOADQ QL Q VDDD 0 sg13g2_inv_1
XLOADQB QBL QB VDDD 0 sg13g2_inv_1

.control
set num_threads=1
save v(clkc) v(q) v(qb)
tran 0.2n 3900n

let half = vddc/2
let period = 833n
let window = 417n
let failed = 0

* Delay at +1 mV (pulse 1, Q rises) and -1 mV (pulse 2, QB rises)
let tclk1 = -1
meas tran tclk1 when v(clkc)=$&half rise=2 > /dev/null
let tclk2 = -1
meas tran tclk2 when v(clkc)=$&half rise=3 > /dev/null
let tq1 = -1
meas tran tq1 when v(q)=$&half rise=1 td=$&tclk1 > /dev/null
let tq2 = -1
meas tran tq2 when v(qb)=$&half rise=1 td=$&tclk2 > /dev/null
let delay_up = tq1 - tclk1
let delay_down = tq2 - tclk2
if tclk1 < 0 or tclk2 < 0 or tq1 < 0 or tq2 < 0
  echo "error: a delay measure found no crossing"
  let failed = 1
end
if delay_up > window or delay_down > window
  echo "error: no decision within the CLKC pulse"
  let failed = 1
end

* Polarity of Q late in pulses 1 to 4 (+1, -1, +0.2, -0.2 mV)
let polarity_errors = 0
let expected = vector(4)
let expected[0] = 1
let expected[1] = 0
let expected[2] = 1
let expected[3] = 0
let pulse = 1
while pulse <= 4
  let tsample = 100n + pulse * period + 400n
  let qlate = -10
  meas tran qlate find v(q) at=$&tsample > /dev/null
  if qlate < -5
    echo "error: Q not sampled in pulse $&pulse"
    let failed = 1
  end
  let qbit = qlate gt half
  if qbit ne expected[pulse - 1]
    let polarity_errors = polarity_errors + 1
  end
  let pulse = pulse + 1
end

if failed = 0
  let delay_ns = 1e9 * delay_up
  if delay_down > delay_up
    let delay_ns = 1e9 * delay_down
  end
  echo "delay_ns = $&delay_ns"
  echo "polarity_errors = $&polarity_errors"
else
  quit 1
end
.endc
.end
