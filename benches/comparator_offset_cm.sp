PLETA comparator offset against input common mode

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam vddc={vdd}

XDUT INP INN CLKC Q QB TRIMHIGH 0 0 0 0 0 0 0 0 VDDA 0 pleta_comparator

* Supplies
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}

* Trim at the middle code 128: TRIM7 high, TRIM6 to TRIM0 and TRIMH low
VTRIM TRIMHIGH 0 {vdd}

* Inputs through a 1 kOhm source and the DAC top plate, common mode set below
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
let tstop = 100n + 2 * period
let tsample = 100n + period + 400n
let resolution_mv = 0.05

* Common modes in mV, from the test-mode pins at 0.5 V up to VDDA/2, where the
* comparator sits in conversion (0.66 V at ff_hot)
let modes = 5
let modes_mv = vector(modes)
let modes_mv[0] = 500
let modes_mv[1] = 540
let modes_mv[2] = 580
let modes_mv[3] = 620
let modes_mv[4] = 1000 * half
let offsets_mv = vector(modes)
let reference = modes - 1

let mode = 0
while mode lt modes
  let common = modes_mv[mode] * 1e-3

  * Same bisection as the offset bench, at this common mode
  let low_mv = -30
  let high_mv = 30
  let trial = 0
  let searching = 1
  while searching
    let test_mv = (low_mv + high_mv) / 2
    if trial = 0
      let test_mv = high_mv
    end
    if trial = 1
      let test_mv = low_mv
    end
    let inp = common + test_mv * 1e-3 / 2
    let inn = common - test_mv * 1e-3 / 2
    alter vsrcp dc = $&inp
    alter vsrcn dc = $&inn

    tran 0.2n $&tstop
    let qlate = -10
    meas tran qlate find v(q) at=$&tsample > /dev/null
    if qlate lt -5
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
    if trial gt 1
      if qhigh = 1
        let high_mv = test_mv
      else
        let low_mv = test_mv
      end
    end
    let trial = trial + 1
    if trial gt 1
      if high_mv - low_mv le resolution_mv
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
  let offsets_mv[mode] = (low_mv + high_mv) / 2
  let mode = mode + 1
end

* Offsets, and their shift from the one at VDDA/2
let mode = 0
while mode lt modes
  let level = floor(modes_mv[mode] + 0.5)
  let offset = offsets_mv[mode]
  let shift = offsets_mv[mode] - offsets_mv[reference]
  set levelvar = "$&level"
  echo "offset_cm{$levelvar}_mv = $&offset"
  if mode ne reference
    echo "shift_cm{$levelvar}_mv = $&shift"
  end
  let mode = mode + 1
end
let worst = 0
let mode = 0
while mode lt reference
  if abs(offsets_mv[mode] - offsets_mv[reference]) gt worst
    let worst = abs(offsets_mv[mode] - offsets_mv[reference])
  end
  let mode = mode + 1
end
echo "worst_shift_mv = $&worst"
.endc
.end
