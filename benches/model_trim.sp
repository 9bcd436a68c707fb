PLETA comparator trip point at trim codes 0, 128 and 255 by bisection

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam vddc={vdd}

* The comparator stays the first instance, so the kit draws the same mismatch
* for it as in the offset bench.
XDUT INP INN CLKC Q QB TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIMH VDDA 0 pleta_comparator

* Supplies
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}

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

* Trim lines through kit buffers, as the logic drives them
VTRIM7 TRIMS7 0 0
VTRIM6 TRIMS6 0 0
VTRIM5 TRIMS5 0 0
VTRIM4 TRIMS4 0 0
VTRIM3 TRIMS3 0 0
VTRIM2 TRIMS2 0 0
VTRIM1 TRIMS1 0 0
VTRIM0 TRIMS0 0 0
VTRIMH TRIMSH 0 0
XTRIMBUF7 TRIM7 TRIMS7 VDDD 0 sg13g2_buf_1
XTRIMBUF6 TRIM6 TRIMS6 VDDD 0 sg13g2_buf_1
XTRIMBUF5 TRIM5 TRIMS5 VDDD 0 sg13g2_buf_1
XTRIMBUF4 TRIM4 TRIMS4 VDDD 0 sg13g2_buf_1
XTRIMBUF3 TRIM3 TRIMS3 VDDD 0 sg13g2_buf_1
XTRIMBUF2 TRIM2 TRIMS2 VDDD 0 sg13g2_buf_1
XTRIMBUF1 TRIM1 TRIMS1 VDDD 0 sg13g2_buf_1
XTRIMBUF0 TRIM0 TRIMS0 VDDD 0 sg13g2_buf_1
XTRIMBUFH TRIMH TRIMSH VDDD 0 sg13g2_buf_1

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

* The ends of the array and the middle code, TRIMH low throughout
let codes = vector(3)
let codes[1] = 128
let codes[2] = 255
let index = 0

while index < 3
  let code = codes[index]
  let level7 = vddc * (floor(code / 128) - 2 * floor(code / 256))
  let level6 = vddc * (floor(code / 64) - 2 * floor(code / 128))
  let level5 = vddc * (floor(code / 32) - 2 * floor(code / 64))
  let level4 = vddc * (floor(code / 16) - 2 * floor(code / 32))
  let level3 = vddc * (floor(code / 8) - 2 * floor(code / 16))
  let level2 = vddc * (floor(code / 4) - 2 * floor(code / 8))
  let level1 = vddc * (floor(code / 2) - 2 * floor(code / 4))
  let level0 = vddc * (code - 2 * floor(code / 2))
  alter vtrim7 dc = $&level7
  alter vtrim6 dc = $&level6
  alter vtrim5 dc = $&level5
  alter vtrim4 dc = $&level4
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0

  * Bisection as in the offset bench, with limits wide enough for the ends
  * of the array on top of a large offset
  let low_mv = -50
  let high_mv = 50
  let resolution_mv = 0.05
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
    let inp = half + test_mv * 1e-3 / 2
    let inn = half - test_mv * 1e-3 / 2
    alter vsrcp dc = $&inp
    alter vsrcn dc = $&inn

    * Two decisions at the test input, Q read late in the second
    tran 0.2n $&tstop
    let qlate = -10
    meas tran qlate find v(q) at=$&tsample > /dev/null

    * A transient that stops with 'timestep too small' (seen at ff_hot) is
    * run once more with a finer step before the search gives up.
    if qlate < -5
      echo "retry: $&test_mv mV, code $&code"
      tran 0.05n $&tstop
      let qlate = -10
      meas tran qlate find v(q) at=$&tsample > /dev/null
    end
    if qlate < -5
      echo "error: Q not sampled at $&test_mv mV, code $&code"
      set searchfailed
    end
    let qhigh = qlate gt half
    set qvar = "$&qhigh"
    set simplot = $curplot

    setplot const
    let qhigh = $qvar
    if trial = 0
      if qhigh = 0
        echo "error: Q low at the upper search limit, code $&code"
        set searchfailed
      end
    end
    if trial = 1
      if qhigh = 1
        echo "error: Q high at the lower search limit, code $&code"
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
  let trip_mv = (low_mv + high_mv) / 2
  echo "trip_mv_$&code = $&trip_mv"
  let index = index + 1
end
.endc
.end
