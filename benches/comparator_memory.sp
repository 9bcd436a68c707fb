PLETA comparator memory of the previous decision

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam vddc={vdd}

XDUT INP INN CLKC Q QB TRIMHIGH 0 0 0 0 0 0 0 0 VDDA 0 pleta_comparator

* Supplies
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}

* Trim at the middle code 128: TRIM7 high, TRIM6 to TRIM0 and TRIMH low
VTRIM TRIMHIGH 0 {vdd}

* Inputs around VDDA/2, 1 kOhm source and DAC top plate
* The forcing sources add +-25 mV a side in the first CLKC pulse only.
VSRCP SRCPDC 0 {vdd/2}
VSRCN SRCNDC 0 {vdd/2}
VFORCEP SRCP SRCPDC PWL(0 25m 537n 25m 547n 0)
VFORCEN SRCN SRCNDC PWL(0 -25m 537n -25m 547n 0)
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
let tforced = 100n + 400n
let tsample = 100n + period + 400n
* The transient ends 5 ns after Q is read: ngspice takes the same steps up to
* that instant as in a longer run, so the read is the same and the rest of
* the second cycle is not simulated.
let tstop = tsample + 5n
let resolution_mv = 0.01
let trips_mv = vector(2)

* Search 0 follows a forced +50 mV decision, search 1 a forced -50 mV one
let search = 0
while search lt 2
  let forcedsign = 1
  if search = 1
    let forcedsign = 0
  end
  if search = 0
    alter @vforcep[pwl] = [ 0 25m 537n 25m 547n 0 ]
    alter @vforcen[pwl] = [ 0 -25m 537n -25m 547n 0 ]
  else
    alter @vforcep[pwl] = [ 0 -25m 537n -25m 547n 0 ]
    alter @vforcen[pwl] = [ 0 25m 537n 25m 547n 0 ]
  end

  * Same bisection as the offset search, with the forced decision checked too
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
    let qforced = -10
    let qlate = -10
    meas tran qforced find v(q) at=$&tforced > /dev/null
    meas tran qlate find v(q) at=$&tsample > /dev/null
    if qforced lt -5 or qlate lt -5
      echo "error: Q not sampled at $&test_mv mV"
      set searchfailed
    end
    let forcedhigh = qforced gt half
    let qhigh = qlate gt half
    set forcedvar = "$&forcedhigh"
    set qvar = "$&qhigh"
    set simplot = $curplot

    setplot const
    let forcedhigh = $forcedvar
    let qhigh = $qvar
    if forcedhigh ne forcedsign
      echo "error: forced decision has the wrong sign in search $&search"
      set searchfailed
    end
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
  let trips_mv[search] = (low_mv + high_mv) / 2
  let search = search + 1
  if $?searchfailed
    let search = 2
  end
end

if $?searchfailed
  quit 1
end
let memory_mv = abs(trips_mv[0] - trips_mv[1])
let trip_after_high_mv = trips_mv[0]
let trip_after_low_mv = trips_mv[1]
echo "trip_after_high_mv = $&trip_after_high_mv"
echo "trip_after_low_mv = $&trip_after_low_mv"
echo "memory_mv = $&memory_mv"
.endc
.end
