PLETA comparator input offset by bisection

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam vddc={vdd}

XDUT INP INN CLKC Q QB TRIMHIGH 0 0 0 0 0 0 0 0 VDDA 0 pleta_comparator

* Supplies
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}

* Trim at the middle code 128: TRIM7 high, TRIM6 to TRIM0 and TRIMH low
VTRIM TRIMHIGH 0 {vdd}

* Inputs around VDDA/2, 1 kOhm source and DAC top plate
VSRCP SRCP 0 {vdd/2}
VSRCN SRCN 0 {vdd/2}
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
save v(q)

let half = vddc/2
let period = 833n
let tsample = 100n + period + 400n
* The transient ends 5 ns after Q is read: ngspice takes the same steps up to
* that instant as in a longer run, so the read is the same and the rest of
* the second cycle is not simulated.
let tstop = tsample + 5n

* Bisection limits and resolution, differential input INP - INN in mV
let low_mv = -30
let high_mv = 30
let resolution_mv = 0.05
let trial = 0
let searching = 1

* Trial 0 checks that Q is high at the upper limit, trial 1 that it is low at
* the lower one; later trials halve the interval.
while searching
  let test_mv = (low_mv + high_mv) / 2
  if trial = 0
    let test_mv = high_mv
  end
  if trial = 1
    let test_mv = low_mv
  end
  let inp = half + test_mv * 1e-3 / 2
  let inn = half - test_mv * 1e-3 / 2
  alter vsrcp dc = $&inp
  alter vsrcn dc = $&inn

  * Two decisions at the test input, Q read late in the second
  tran 0.2n $&tstop
  let qlate = -10
  meas tran qlate find v(q) at=$&tsample > /dev/null
  if qlate < -5
    echo "error: Q not sampled at $&test_mv mV"
    set searchfailed
  end
  let qhigh = qlate gt half
  set qvar = "$&qhigh"
  set simplot = $curplot

  setplot const
  let qhigh = $qvar
  if trial = 0
    if qhigh = 0
      echo "error: Q low at the upper search limit"
      set searchfailed
    end
  end
  if trial = 1
    if qhigh = 1
      echo "error: Q high at the lower search limit"
      set searchfailed
    end
  end
  if trial > 1
    if qhigh = 1
      let high_mv = test_mv
    else
      let low_mv = test_mv
    end
  end
  let trial = trial + 1
  if trial > 1
    if high_mv - low_mv <= resolution_mv
      let searching = 0
    end
  end
  if $?searchfailed
    let searching = 0
  end
  destroy $simplot
end

if $?searchfailed
  quit 1
end
let offset_mv = (low_mv + high_mv) / 2
echo "offset_mv = $&offset_mv"
.endc
.end
