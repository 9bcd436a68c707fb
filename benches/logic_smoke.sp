PLETA SAR logic in d_cosim, two conversions and a calibration with a set comparator pattern

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/pleta_logic.spice

.param per={1/1.2meg}
.param t0=500n
.csparam vddc={vdd}
.csparam per={per}
.csparam t0={t0}
.csparam tstop={t0+178*per}

* Supply
vvddd vddd 0 {vdd}
vvss vss 0 0

* Bench inputs through kit buffers
* The two conversions return 665 and 342. Q changes in the second half of each
* cycle, as a comparator would, and holds over the next rising edge.
* CAL rises in the second conversion, so the calibration runs from its end
* (t0+23*per) for 153 cycles. Q is low through the first trial and high after,
* so the search rejects bit 7, keeps every other bit (127) and rounds up to
* 128, a carry through every trim line.
vclk clk_src 0 pulse(0 {vdd} {t0} 50p 50p {per/2-50p} {per})
vrst rst_src 0 pwl(0 0 250n 0 251n {vdd})
vtest test_src 0 0
vcal cal_src 0 pwl(0 0 {t0+14.5*per} 0 {t0+14.5*per+1n} {vdd})
vq q_src 0 pwl(0 0
+ {t0+2.6*per} 0 {t0+2.6*per+1n} {vdd}
+ {t0+3.6*per} {vdd} {t0+3.6*per+1n} 0
+ {t0+4.6*per} 0 {t0+4.6*per+1n} {vdd}
+ {t0+6.6*per} {vdd} {t0+6.6*per+1n} 0
+ {t0+8.6*per} 0 {t0+8.6*per+1n} {vdd}
+ {t0+10.6*per} {vdd} {t0+10.6*per+1n} 0
+ {t0+13.6*per} 0 {t0+13.6*per+1n} {vdd}
+ {t0+14.6*per} {vdd} {t0+14.6*per+1n} 0
+ {t0+15.6*per} 0 {t0+15.6*per+1n} {vdd}
+ {t0+16.6*per} {vdd} {t0+16.6*per+1n} 0
+ {t0+17.6*per} 0 {t0+17.6*per+1n} {vdd}
+ {t0+18.6*per} {vdd} {t0+18.6*per+1n} 0
+ {t0+19.6*per} 0 {t0+19.6*per+1n} {vdd}
+ {t0+20.6*per} {vdd} {t0+20.6*per+1n} 0
+ {t0+22.6*per} 0 {t0+22.6*per+1n} {vdd}
+ {t0+23.6*per} {vdd} {t0+23.6*per+1n} 0
+ {t0+40.6*per} 0 {t0+40.6*per+1n} {vdd})
xbclk clk clk_src vddd vss sg13g2_buf_2
xbrst rst_n rst_src vddd vss sg13g2_buf_2
xbtest test test_src vddd vss sg13g2_buf_2
xbcal cal cal_src vddd vss sg13g2_buf_2
xbq q q_src vddd vss sg13g2_buf_2

* Logic
xlogic clk rst_n test cal q smpb smpb_n smpt smpt_n dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 clkc testen testen_n
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done cmp
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trimh vddd vss pleta_logic

* Loads
* Switch gates of the sampler, bottom plates and top plates on SMPB and SMPT,
* driver gates on DP and DN, the comparator clock buffer on CLKC, the
* comparator's trim switches on TRIM and TRIMH.
xcsmpb smpb vss cparasitic c=100f
xcsmpbn smpb_n vss cparasitic c=100f
xcsmpt smpt vss cparasitic c=40f
xcsmptn smpt_n vss cparasitic c=40f
xcclkc clkc vss cparasitic c=10f
xctesten testen vss cparasitic c=20f
xctestenn testen_n vss cparasitic c=20f
xcdp9 dp9 vss cparasitic c=20f
xcdp8 dp8 vss cparasitic c=20f
xcdp7 dp7 vss cparasitic c=20f
xcdp6 dp6 vss cparasitic c=20f
xcdp5 dp5 vss cparasitic c=20f
xcdp4 dp4 vss cparasitic c=20f
xcdp3 dp3 vss cparasitic c=20f
xcdp2 dp2 vss cparasitic c=20f
xcdp1 dp1 vss cparasitic c=20f
xcdp0 dp0 vss cparasitic c=20f
xcdn9 dn9 vss cparasitic c=20f
xcdn8 dn8 vss cparasitic c=20f
xcdn7 dn7 vss cparasitic c=20f
xcdn6 dn6 vss cparasitic c=20f
xcdn5 dn5 vss cparasitic c=20f
xcdn4 dn4 vss cparasitic c=20f
xcdn3 dn3 vss cparasitic c=20f
xcdn2 dn2 vss cparasitic c=20f
xcdn1 dn1 vss cparasitic c=20f
xcdn0 dn0 vss cparasitic c=20f
xctrim7 trim7 vss cparasitic c=5f
xctrim6 trim6 vss cparasitic c=5f
xctrim5 trim5 vss cparasitic c=5f
xctrim4 trim4 vss cparasitic c=5f
xctrim3 trim3 vss cparasitic c=5f
xctrim2 trim2 vss cparasitic c=5f
xctrim1 trim1 vss cparasitic c=5f
xctrim0 trim0 vss cparasitic c=5f
xctrimh trimh vss cparasitic c=5f

.save v(clk) v(q) v(smpb) v(smpb_n) v(smpt) v(smpt_n) v(clkc) v(testen) v(testen_n)
+ v(dp9) v(dp8) v(dn8) v(done) v(cmp)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(trim7) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(trimh)

.control
set num_threads=1
* meas results go to /dev/null so that only the figures below are printed
tran 10n $&tstop

let half = vddc/2
let tolerance = 0.1*vddc
let errors = 0
let codes = vector(2)
let codes[0] = 665
let codes[1] = 342

* Sampling instant and edges against CLK
let t_clk_fall = -1
let t_smpt_fall = -1
let t_smpb_fall = -1
let t_smpb_rise = -1
let t_clk_rise1 = -1
let t_clk_rise11 = -1
meas tran t_clk_fall when v(clk)=$&half fall=1 from=$&t0 > /dev/null
meas tran t_smpt_fall when v(smpt)=$&half fall=1 from=$&t0 > /dev/null
meas tran t_clk_rise1 when v(clk)=$&half rise=2 from=$&t0 > /dev/null
meas tran t_smpb_fall when v(smpb)=$&half fall=1 from=$&t0 > /dev/null
meas tran t_clk_rise11 when v(clk)=$&half rise=12 from=$&t0 > /dev/null
meas tran t_smpb_rise when v(smpb)=$&half rise=1 from=$&t0 > /dev/null
let smpt_delay = t_smpt_fall - t_clk_fall
let smpb_fall_delay = t_smpb_fall - t_clk_rise1
let smpb_rise_delay = t_smpb_rise - t_clk_rise11
if t_clk_fall < 0 or t_smpt_fall < 0 or smpt_delay < 0 or smpt_delay > 2n
  echo "FAIL SMPT does not fall at the falling CLK edge of cycle 0"
  let errors = errors + 1
end
if t_clk_rise1 < 0 or t_smpb_fall < 0 or smpb_fall_delay < 0 or smpb_fall_delay > 2n
  echo "FAIL SMPB does not fall at the start of cycle 1"
  let errors = errors + 1
end
if t_clk_rise11 < 0 or t_smpb_rise < 0 or smpb_rise_delay < 0 or smpb_rise_delay > 2n
  echo "FAIL SMPB does not rise at the start of cycle 11"
  let errors = errors + 1
end

* Ten CLKC pulses per conversion and one every cycle of the calibration,
* each in the low phase of CLK
let t_clkc_rise = -1
let t_clk_edge = -1
foreach pulse 1 10 11 20 21 173
  let edge = $pulse + 1
  if $pulse > 10
    let edge = $pulse + 3
  end
  let t_clkc_rise = -1
  let t_clk_edge = -1
  meas tran t_clkc_rise when v(clkc)=$&half rise=$pulse from=$&t0 > /dev/null
  meas tran t_clk_edge when v(clk)=$&half fall=$&edge from=$&t0 > /dev/null
  let clkc_delay = t_clkc_rise - t_clk_edge
  if t_clkc_rise < 0 or t_clk_edge < 0 or clkc_delay < 0 or clkc_delay > 2n
    echo "FAIL CLKC pulse $pulse does not start at CLK fall $&edge"
    let errors = errors + 1
  end
end

* Levels in every cycle of both conversions, early and late in the cycle
let level = -1
let conversion = 0
while conversion < 2
  let code = codes[conversion]
  let cycle = 0
  while cycle < 12
    let trial = 512
    if cycle > 0 and cycle < 11
      let weight = 2^(11 - cycle)
      let trial = floor(code/weight)*weight + weight/2
    end
    let sampling = 0
    if cycle = 0 or cycle = 11
      let sampling = 1
    end
    let comparing = 1 - sampling
    let done_expected = 0
    if cycle = 11
      let done_expected = 1
    end
    let calibrating = 0
    if conversion = 1 and cycle = 11
      let calibrating = 1
      let sampling = 0
      let comparing = 1
    end
    let late = 0
    while late < 2
      let t_check = t0 + (12*conversion + cycle + 0.25 + 0.5*late)*per
      let smpt_expected = sampling
      if cycle = 0 and late = 1
        let smpt_expected = 0
      end
      if calibrating = 1
        let smpt_expected = 1
      end
      let expected = vector(11)
      let expected[0] = sampling
      let expected[1] = 1 - sampling
      let expected[2] = smpt_expected
      let expected[3] = 1 - smpt_expected
      let expected[4] = comparing*late
      let expected[5] = floor(trial/512) % 2
      let expected[6] = floor(trial/256) % 2
      let expected[7] = 1 - expected[6]
      let expected[8] = done_expected
      let expected[9] = 0
      let expected[10] = 1
      let index = 0
      foreach node smpb smpb_n smpt smpt_n clkc dp9 dp8 dn8 done testen testen_n
        let level = -1
        meas tran level find v($node) at=$&t_check > /dev/null
        let wanted = expected[index]
        if level < -0.5 or abs(level - wanted*vddc) > tolerance
          echo "FAIL $node in conversion $&conversion cycle $&cycle at $&t_check s: $&level V, expected $&wanted"
          let errors = errors + 1
        end
        let index = index + 1
      end
      let late = late + 1
    end
    let cycle = cycle + 1
  end
  let conversion = conversion + 1
end

* Calibration
* Each trial sets its code at its first edge (t0 + (23 + 17*trial)*per), so the
* trim lines are checked just after it and just before the next. Trial 9 is
* the code after the calibration, from its DONE on.
let trim_codes = vector(10)
let trim_codes[0] = 128
let trim_codes[1] = 64
let trim_codes[2] = 96
let trim_codes[3] = 112
let trim_codes[4] = 120
let trim_codes[5] = 124
let trim_codes[6] = 126
let trim_codes[7] = 127
let trim_codes[8] = 127
let trim_codes[9] = 128
let trial = 0
while trial < 10
  let code = trim_codes[trial]
  let half_expected = 0
  if trial = 8
    let half_expected = 1
  end
  foreach offset 0.25 16.75
    let t_check = t0 + (23 + 17*trial + $offset)*per
    if trial = 9 and $offset > 1
      let t_check = t0 + 177.75*per
    end
    foreach bit 7 6 5 4 3 2 1 0
      let expected = floor(code/2^$bit) % 2
      let level = -1
      meas tran level find v(trim$bit) at=$&t_check > /dev/null
      if level < -0.5 or abs(level - expected*vddc) > tolerance
        echo "FAIL TRIM$bit in trial $&trial at $&t_check s: $&level V, expected $&expected"
        let errors = errors + 1
      end
    end
    let level = -1
    meas tran level find v(trimh) at=$&t_check > /dev/null
    if level < -0.5 or abs(level - half_expected*vddc) > tolerance
      echo "FAIL TRIMH in trial $&trial at $&t_check s: $&level V, expected $&half_expected"
      let errors = errors + 1
    end
  end
  let trial = trial + 1
end

* Controls in the calibration, its last cycle and the sampling after it
let cal_cycles = vector(7)
let cal_cycles[0] = 1
let cal_cycles[1] = 17
let cal_cycles[2] = 100
let cal_cycles[3] = 152
let cal_cycles[4] = 153
let cal_cycles[5] = 154
let cal_cycles[6] = -1
let index = 0
while index < 6
  let cal_cycle = cal_cycles[index]
  let late = 0
  while late < 2
    let t_check = t0 + (23 + cal_cycle + 0.25 + 0.5*late)*per
    let expected = vector(8)
    if cal_cycle < 153
      let expected[0] = 0
      let expected[2] = 1
      let expected[4] = late
      let expected[6] = 0
    else
      let expected[0] = 1
      let expected[2] = 1
      if cal_cycle = 154 and late = 1
        let expected[2] = 0
      end
      let expected[4] = 0
      let expected[6] = 0
      if cal_cycle = 153
        let expected[6] = 1
      end
    end
    let expected[1] = 1 - expected[0]
    let expected[3] = 1 - expected[2]
    let expected[5] = 0
    let expected[7] = 1
    let node_index = 0
    foreach node smpb smpb_n smpt smpt_n clkc testen done testen_n
      let level = -1
      meas tran level find v($node) at=$&t_check > /dev/null
      let wanted = expected[node_index]
      if level < -0.5 or abs(level - wanted*vddc) > tolerance
        echo "FAIL $node in calibration cycle $&cal_cycle at $&t_check s: $&level V, expected $&wanted"
        let errors = errors + 1
      end
      let node_index = node_index + 1
    end
    let late = late + 1
  end
  let index = index + 1
end

* DOUT holds 342 through the calibration
let t_check = t0 + 176.75*per
foreach bit 9 8 7 6 5 4 3 2 1 0
  let expected = floor(342/2^$bit) % 2
  let level = -1
  meas tran level find v(dout$bit) at=$&t_check > /dev/null
  if level < -0.5 or abs(level - expected*vddc) > tolerance
    echo "FAIL DOUT$bit after the calibration: $&level V, expected $&expected"
    let errors = errors + 1
  end
end

* CMP is Q taken at the rising edge
let conversion = 0
while conversion < 2
  let cycle = 2
  while cycle < 12
    let expected = 1 - floor(codes[conversion]/2^(11 - cycle)) % 2
    let t_check = t0 + (12*conversion + cycle + 0.5)*per
    let level = -1
    meas tran level find v(cmp) at=$&t_check > /dev/null
    if level < -0.5 or abs(level - expected*vddc) > tolerance
      echo "FAIL CMP in conversion $&conversion cycle $&cycle: $&level V, expected $&expected"
      let errors = errors + 1
    end
    let cycle = cycle + 1
  end
  let conversion = conversion + 1
end

* DOUT before, after the first and after the second conversion
let loads = vector(3)
let loads[0] = 0
let loads[1] = 665
let loads[2] = 342
let index = 0
while index < 3
  let t_check = t0 + (12*index - 0.5)*per
  if index = 0
    let t_check = t0 + 10.5*per
  end
  foreach bit 9 8 7 6 5 4 3 2 1 0
    let expected = floor(loads[index]/2^$bit) % 2
    let level = -1
    meas tran level find v(dout$bit) at=$&t_check > /dev/null
    if level < -0.5 or abs(level - expected*vddc) > tolerance
      echo "FAIL DOUT$bit at $&t_check s: $&level V, expected $&expected"
      let errors = errors + 1
    end
  end
  let index = index + 1
end

if t_clk_fall > 0 and t_smpt_fall > 0
  let smpt_delay_ps = smpt_delay*1e12
  echo "smpt_delay_ps = $&smpt_delay_ps"
end
echo "logic_errors = $&errors"
.endc

.end
