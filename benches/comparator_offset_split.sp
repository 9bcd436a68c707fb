PLETA comparator offset sensitivity to each device's mismatch terms
* Written by benches/comparator_offset_split.py as two decks, each with half the devices.
.include @HEADER@
.include @NETLIST@
.include @STDCELL@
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
let tstop = 100n + 2 * period
let tsample = 100n + period + 400n
let resolution_mv = 0.02

* Run 0 is the nominal cell. Each later run moves one mismatch term of one
* device, after putting back what the run before moved. This deck takes runs
* @FIRST_RUN@ to @LAST_RUN@ after run 0.
let run = 0
while run le @LAST_RUN@
@ALTER@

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
    let inp = half + test_mv * 1e-3 / 2
    let inn = half - test_mv * 1e-3 / 2
    alter vsrcp dc = $&inp
    alter vsrcn dc = $&inn

    tran 0.2n $&tstop
    let qlate = -10
    meas tran qlate find v(q) at=$&tsample > /dev/null
    if qlate lt -5
      echo "error: Q not sampled at $&test_mv mV"
      quit 1
    end
    let qhigh = qlate gt half
    set qvar = "$&qhigh"
    set simplot = $curplot

    setplot const
    let qhigh = $qvar
    if trial = 0
      if qhigh = 0
        echo "error: Q low at the upper search limit in run $&run"
        quit 1
      end
    end
    if trial = 1
      if qhigh = 1
        echo "error: Q high at the lower search limit in run $&run"
        quit 1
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
    destroy $simplot
  end
  setplot const
  let offset_mv = (low_mv + high_mv) / 2
  echo "run $&run offset $&offset_mv"
  if run = 0
    let run = @FIRST_RUN@
  else
    let run = run + 1
  end
end
.endc
.end
