PLETA comparator trim: trip point against the trim code
* Run by pleta.trim with the run's header and cells included after this line,
* so that a stopped trial can run again (signoff voids a deck run on any stop).

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam vddc={vdd}

* A 1 TOhm shunt on every node, as in the test-mode and calibration decks.
* Without it one trial at ff_hot (code 132, 0.76 mV) stopped with a timestep
* too small on TRIMH's complement line 6 ns in, also when every trial started
* from a fresh operating point. It draws at most 1.3 pA a node. In the CI run
* of bf62fbe a trial at tt stopped 4.3 ns in on the same line with the shunt,
* so a stopped trial now runs once more with a finer step (below).
.options rshunt=1e12

XDUT INP INN CLKC Q QB TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIMH VDDA 0 pleta_comparator

* Supplies
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}

* Trim lines, set between searches
VTRIM7 TRIM7 0 {vdd}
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

* Clock through a kit buffer. The trip point needs no conversion timing, so the
* period is 200 ns rather than 833 ns to keep the many searches short.
VCLK CLKS 0 PULSE(0 {vdd} 100n 1n 1n 99n 200n)
XCLKBUF CLKC CLKS VDDD 0 sg13g2_buf_2

* Logic inputs as load
XLOADQ QL Q VDDD 0 sg13g2_inv_1
XLOADQB QBL QB VDDD 0 sg13g2_inv_1

.control
set num_threads=1
save v(q)

let half = vddc/2
let tsample = 390n
* The transient ends 5 ns after Q is read: ngspice takes the same steps up to
* that instant as in a longer run, so the read is the same and the rest of
* the second cycle is not simulated.
let tstop = tsample + 5n
let resolution_mv = 0.01

* Carry pairs searched, of the eleven below in their order. pleta.trim sets
* fewer for the short run of the carries into bits 7 and 6 alone.
let npairs = 11

* Searches in order, each with its code, TRIMH and window: 0 is +-30 mV, 1 is
* +-2.5 mV around the straight line between the end codes, 2 runs from 0.8 mV
* below to 0.3 mV above the trip point of a reference search (the code one
* higher), and 3 from 0.3 mV below to 0.6 mV above it (TRIMH high).
let n = 5 + 2 * npairs
let codes = vector(n)
let halves = 0 * vector(n)
let kinds = 0 * vector(n)
let refs = 0 * vector(n)
let trips = 0 * vector(n)
let codes[0] = 128
let codes[1] = 0
let codes[2] = 255
let codes[3] = 127
let kinds[3] = 2
let refs[3] = 0
* Each pair is a code and the one below it, so the steps cover the carry into
* every bit: 128 into bit 7, 64 and 192 into bit 6, 32, 96, 160 and 224 into
* bit 5, then 144, 136, 132, 130 and 129 into bits 4 to 0.
let pairs = vector(11)
let pairs[0] = 64
let pairs[1] = 192
let pairs[2] = 32
let pairs[3] = 96
let pairs[4] = 160
let pairs[5] = 224
let pairs[6] = 144
let pairs[7] = 136
let pairs[8] = 132
let pairs[9] = 130
let pairs[10] = 129
let pair = 0
while pair < npairs
  let upper = 4 + 2 * pair
  let codes[upper] = pairs[pair]
  let kinds[upper] = 1
  let codes[upper + 1] = pairs[pair] - 1
  let kinds[upper + 1] = 2
  let refs[upper + 1] = upper
  let pair = pair + 1
end
let halfsearch = n - 1
let codes[halfsearch] = 128
let halves[halfsearch] = 1
let kinds[halfsearch] = 3
let refs[halfsearch] = 0

let search = 0
while search < n
  * trim lines
  let code = codes[search]
  let bit = 0
  let weight = 1
  while bit < 8
    let level = vddc * (floor(code / weight) - 2 * floor(code / (2 * weight)))
    set levelvar = "$&level"
    if bit = 0
      alter vtrim0 dc = $levelvar
    end
    if bit = 1
      alter vtrim1 dc = $levelvar
    end
    if bit = 2
      alter vtrim2 dc = $levelvar
    end
    if bit = 3
      alter vtrim3 dc = $levelvar
    end
    if bit = 4
      alter vtrim4 dc = $levelvar
    end
    if bit = 5
      alter vtrim5 dc = $levelvar
    end
    if bit = 6
      alter vtrim6 dc = $levelvar
    end
    if bit = 7
      alter vtrim7 dc = $levelvar
    end
    let bit = bit + 1
    let weight = 2 * weight
  end
  let level = vddc * halves[search]
  alter vtrimh dc = $&level

  * window
  let kind = kinds[search]
  let low_mv = -30
  let high_mv = 30
  if kind = 1
    let estimate = trips[1] + (trips[2] - trips[1]) * code / 255
    let low_mv = estimate - 2.5
    let high_mv = estimate + 2.5
  end
  if kind = 2
    let reference = trips[refs[search]]
    let low_mv = reference - 0.8
    let high_mv = reference + 0.3
  end
  if kind = 3
    let reference = trips[refs[search]]
    let low_mv = reference - 0.3
    let high_mv = reference + 0.6
  end

  * Trial 0 checks that Q is high at the upper limit, trial 1 that it is low at
  * the lower one; later trials halve the interval. A narrow window that misses
  * the trip point is widened to the whole range once.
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

    * A transient that stops with 'timestep too small' (seen at tt and ff_hot,
    * on the complement line of TRIMH) runs once more with a finer step.
    let last = length(time) - 1
    let reached = time[last]
    if reached < tstop - 1p
      echo "retry: $&test_mv mV, code $&code, stopped at $&reached s"
      tran 0.05n $&tstop
      let qlate = -10
      meas tran qlate find v(q) at=$&tsample > /dev/null
      let last = length(time) - 1
      let reached = time[last]
      if reached < tstop - 1p
        echo "error: the transient stopped again at $&reached s, code $&code"
        set searchfailed
      end
    end
    if qlate < -5
      echo "error: Q not sampled at code $&code and $&test_mv mV"
      set searchfailed
    end
    let qhigh = qlate gt half
    set qvar = "$&qhigh"
    set simplot = $curplot

    setplot const
    let qhigh = $qvar
    let restart = 0
    if trial = 0
      if qhigh = 0
        let restart = 1
      end
    end
    if trial = 1
      if qhigh = 1
        let restart = 1
      end
    end
    if restart = 1
      if high_mv - low_mv > 59
        echo "error: trip point outside +-30 mV at code $&code"
        set searchfailed
      end
      let low_mv = -30
      let high_mv = 30
      let trial = 0
    else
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
    end
    if $?searchfailed
      let searching = 0
    end
    destroy $simplot
  end
  if $?searchfailed
    quit 1
  end
  let trips[search] = (low_mv + high_mv) / 2
  let trip = trips[search]
  let half_code = halves[search]
  echo "code $&code trimh $&half_code trip $&trip mV"
  let search = search + 1
end

* Ends, steps across the carries, and the half step. A backward step is any
* carry whose upper code trips lower, or an end that does not lie beyond the
* middle code.
let trim_low_mv = trips[0] - trips[1]
let trim_high_mv = trips[2] - trips[0]
let trim_range_mv = trim_low_mv
if trim_high_mv < trim_range_mv
  let trim_range_mv = trim_high_mv
end
let step_mean_mv = (trips[2] - trips[1]) / 255
let step_max_mv = trips[0] - trips[3]
let backward_steps = 0
if trim_low_mv <= 0
  let backward_steps = backward_steps + 1
end
if trim_high_mv <= 0
  let backward_steps = backward_steps + 1
end
let carry = 3
while carry < halfsearch
  let step = trips[refs[carry]] - trips[carry]
  if step < 0
    let backward_steps = backward_steps + 1
  end
  if step > step_max_mv
    let step_max_mv = step
  end
  let carry = carry + 2
end
let half_step_mv = trips[halfsearch] - trips[0]
let trip_mid_mv = trips[0]
echo "trip_mid_mv = $&trip_mid_mv"
echo "trim_low_mv = $&trim_low_mv"
echo "trim_high_mv = $&trim_high_mv"
echo "trim_range_mv = $&trim_range_mv"
echo "step_mean_mv = $&step_mean_mv"
echo "step_max_mv = $&step_max_mv"
echo "half_step_mv = $&half_step_mv"
echo "backward_steps = $&backward_steps"
.endc
.end
