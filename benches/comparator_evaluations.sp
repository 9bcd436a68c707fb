PLETA comparator evaluations per CLKC pulse

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam vddc={vdd}

XDUT INP INN CLKC Q QB TRIMHIGH 0 0 0 0 0 0 0 0 VDDA 0 pleta_comparator

* Supplies
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}

* Trim at the middle code 128: TRIM7 high, TRIM6 to TRIM0 and TRIMH low
VTRIM TRIMHIGH 0 {vdd}

* Inputs around VDDA/2, 1 kOhm source and DAC top plate
VSRCP SRCP 0 {vdd/2+0.5m}
VSRCN SRCN 0 {vdd/2-0.5m}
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
save v(clkc) v(xdut.ln) v(xdut.lp) v(xdut.dec)

let half = vddc/2
let period = 833n
let pulses = 5
let tstop = 100n + pulses * period
let evaluations_min = 1000
let evaluations_max = -1

* Input steps: 1 mV, 10 mV and 0.5 V, INP above INN
let steps = vector(3)
let steps[0] = 1m
let steps[1] = 10m
let steps[2] = 0.5
let step = 0
while step < 3
  let diff = steps[step]
  let inp = half + diff / 2
  let inn = half - diff / 2
  alter vsrcp dc = $&inp
  alter vsrcn dc = $&inn
  tran 0.1n $&tstop

  * Evaluations: latch outputs split by more than 0.4 VDDA in the period, each
  * matched by the decided latch setting while CLKC is high, which starts the
  * self-timed reset
  linearize
  let split = abs(v(xdut.ln) - v(xdut.lp)) gt (0.4 * vddc)
  let decided = v(xdut.dec) gt half
  let points = length(time)
  let splitstart = split[1,points-1] - split[0,points-2]
  let decstart = decided[1,points-1] - decided[0,points-2]
  let later = time[1,points-1]
  set simplot = $curplot
  setplot const
  let pulse = 0
  while pulse < pulses
    setplot $simplot
    let tbegin = 100n + pulse * period
    let tend = tbegin + period
    let tfall = tbegin + 417n
    let inside = (later ge tbegin) and (later lt tend)
    let high = (later ge tbegin) and (later lt tfall)
    let splits = length(later) * mean(inside * (splitstart gt 0.5))
    let decisions = length(later) * mean(high * (decstart gt 0.5))
    if splits ne decisions
      echo "pulse $&pulse of step $&step: $&splits splits against $&decisions decided edges"
      let splits = 1000
    end
    set countvar = "$&splits"

    * Tallies live in the const plot, which every later run can see
    setplot const
    let count = $countvar
    if count < evaluations_min
      let evaluations_min = count
    end
    if count > evaluations_max
      let evaluations_max = count
    end
    let pulse = pulse + 1
  end
  let step = step + 1
end
if $?benchfailed = 0
  echo "evaluations_min = $&evaluations_min"
  echo "evaluations_max = $&evaluations_max"
else
  quit 1
end
.endc
.end
