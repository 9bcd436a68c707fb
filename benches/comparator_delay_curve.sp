PLETA comparator delay against input
* One short run a magnitude: a -50 mV decision sets Q low, then +vin makes Q
* rise and -vin makes it fall. Each input is set while CLKC is low.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam vddc={vdd}
.param vin = 1m

XDUT INP INN CLKC Q QB TRIMHIGH 0 0 0 0 0 0 0 0 VDDA 0 pleta_comparator

* Supplies
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}

* Trim at the middle code 128: TRIM7 high, TRIM6 to TRIM0 and TRIMH low
VTRIM TRIMHIGH 0 {vdd}

* Inputs around VDDA/2, 1 kOhm source and DAC top plate
VSRCP SRCP 0 PWL(0 {vdd/2-25m} 537n {vdd/2-25m} 547n {vdd/2+vin/2}
+ 1370n {vdd/2+vin/2} 1380n {vdd/2-vin/2})
VSRCN SRCN 0 PWL(0 {vdd/2+25m} 537n {vdd/2+25m} 547n {vdd/2-vin/2}
+ 1370n {vdd/2-vin/2} 1380n {vdd/2+vin/2})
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
save v(clkc) v(q)
let half = vddc/2
let window = 417n
let failed = 0
echo "input_mv delay_ns" > delay_curve.txt

* 0.3 to 100 mV, four points a decade. Below about 0.2 mV the drawn
* comparator's systematic offset (0.1 mV at ss_cold and 105 C) sets the sign.
let step = 2
while step <= 12
  let magnitude = 1e-4 * 10^(step / 4)
  let magnitude_mv = 1e3 * magnitude
  alterparam vin = $&magnitude
  reset
  tran 0.2n 2200n

  let tclk_rise = -1
  meas tran tclk_rise when v(clkc)=$&half rise=2 > /dev/null
  let tclk_fall = -1
  meas tran tclk_fall when v(clkc)=$&half rise=3 > /dev/null
  let tq_rise = -1
  meas tran tq_rise when v(q)=$&half rise=1 td=$&tclk_rise > /dev/null
  let tq_fall = -1
  meas tran tq_fall when v(q)=$&half fall=1 td=$&tclk_fall > /dev/null

  * Q must have decided within the pulse that asked it to
  let delay_rise = tq_rise - tclk_rise
  let delay_fall = tq_fall - tclk_fall
  if tclk_rise < 0 or tclk_fall < 0 or tq_rise < 0 or tq_fall < 0
    echo "error: no decision at $&magnitude_mv mV"
    let failed = 1
  else
    if delay_rise > window or delay_fall > window
      echo "error: no decision within the CLKC pulse at $&magnitude_mv mV"
      let failed = 1
    else
      let rise_ns = 1e9 * delay_rise
      let fall_ns = 1e9 * delay_fall
      let negative_mv = -magnitude_mv
      echo "$&magnitude_mv $&rise_ns" >> delay_curve.txt
      echo "$&negative_mv $&fall_ns" >> delay_curve.txt
    end
  end
  let step = step + 1
end

if failed = 0
  echo "points = 22"
else
  quit 1
end
.endc
.end
