PLETA comparator energy per decision at the two end codes of the trim

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam vddc={vdd}

XDUT INP INN CLKC Q QB TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIMH VDDA 0 pleta_comparator

* Supplies
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}

* Trim lines, all low (code 0) or all high but TRIMH (code 255)
VTRIM7 TRIM7 0 0
VTRIM6 TRIM6 0 0
VTRIM5 TRIM5 0 0
VTRIM4 TRIM4 0 0
VTRIM3 TRIM3 0 0
VTRIM2 TRIM2 0 0
VTRIM1 TRIM1 0 0
VTRIM0 TRIM0 0 0
VTRIMH TRIMH 0 0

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

* Step limit and truncation tolerance of the energy deck, whose figure moves by
* less than 0.2 fJ when the limit is halved (comparator_energy_step)
.option trtol=0.05

.control
set num_threads=1
save v(q) i(vdda)

let half = vddc/2
let period = 833n
let search_sample = 100n + period + 400n
* A search transient ends 5 ns after Q is read: ngspice takes the same steps up to
* that instant as in a longer run, so the read is the same and the rest of
* the second cycle is not simulated.
let search_stop = search_sample + 5n
* The energy is taken over two decisions after the first, not four as in the
* energy deck, because at its step limit each transient takes minutes and
* every decision at a held input costs the same to 0.01 fJ.
let decisions = 2
let energy_stop = 100n + (decisions + 1) * period
let energies = vector(4)
let energy_max_fj = 0

* At each end code the trip point is found to 0.1 mV, then the energy is taken
* 1 mV above it (Q high) and 1 mV below it (Q low).
let end = 0
while end < 2
  let level = vddc * end
  alter vtrim7 dc = $&level
  alter vtrim6 dc = $&level
  alter vtrim5 dc = $&level
  alter vtrim4 dc = $&level
  alter vtrim3 dc = $&level
  alter vtrim2 dc = $&level
  alter vtrim1 dc = $&level
  alter vtrim0 dc = $&level

  let low_mv = -40
  let high_mv = 40
  while high_mv - low_mv > 0.1
    let test_mv = (low_mv + high_mv) / 2
    let inp = half + test_mv * 1e-3 / 2
    let inn = half - test_mv * 1e-3 / 2
    alter vsrcp dc = $&inp
    alter vsrcn dc = $&inn
    tran 0.2n $&search_stop
    let qlate = -10
    meas tran qlate find v(q) at=$&search_sample > /dev/null
    if qlate < -5
      echo "error: Q not sampled at $&test_mv mV"
      quit 1
    end
    let qhigh = qlate gt half
    set qvar = "$&qhigh"
    set simplot = $curplot
    setplot const
    let qhigh = $qvar
    if qhigh = 1
      let high_mv = test_mv
    else
      let low_mv = test_mv
    end
    destroy $simplot
  end
  if low_mv < -39 or high_mv > 39
    echo "error: trip point at the search limit, end $&end"
    quit 1
  end
  let trip_mv = (low_mv + high_mv) / 2
  echo "end $&end trip $&trip_mv mV"

  let sign = 1
  while abs(sign) = 1
    let test_mv = trip_mv + sign
    let inp = half + test_mv * 1e-3 / 2
    let inn = half - test_mv * 1e-3 / 2
    alter vsrcp dc = $&inp
    alter vsrcn dc = $&inn
    tran 0.1n $&energy_stop 0 25p

    * every decision must go the way of the input
    let wrong = 0
    let pulse = 1
    while pulse < decisions + 1
      let tsample = 100n + pulse * period + 400n
      let qlate = -10
      meas tran qlate find v(q) at=$&tsample > /dev/null
      if qlate < -5
        let wrong = wrong + 1
      end
      if (qlate gt half) ne (sign gt 0)
        let wrong = wrong + 1
      end
      let pulse = pulse + 1
    end
    let tfrom = 100n + period - 50n
    let tto = tfrom + decisions * period
    let charge = 0
    meas tran charge integ i(vdda) from=$&tfrom to=$&tto > /dev/null
    let energy = -1e15 * charge * vddc / decisions
    set energyvar = "$&energy"
    set wrongvar = "$&wrong"
    set simplot = $curplot
    setplot const
    let energy = $energyvar
    let wrong = $wrongvar
    destroy $simplot
    if wrong > 0
      echo "error: $&wrong decisions against the input at end $&end, $&test_mv mV"
      quit 1
    end
    if energy <= 0
      echo "error: no supply charge integrated"
      quit 1
    end
    echo "end $&end input $&test_mv mV energy $&energy fJ"
    if energy > energy_max_fj
      let energy_max_fj = energy
    end
    if sign = 1
      let sign = -1
    else
      let sign = 0
    end
  end
  let end = end + 1
end
echo "energy_max_fj = $&energy_max_fj"
.endc
.end
