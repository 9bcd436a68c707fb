PLETA test-mode trip point: @KIND@
* Written into two decks by pleta.testmode: the comparator alone and the whole converter in test mode.
* The device under test must stay the first instance, because the kit draws mismatch in expansion order.
.include @HEADER@
.include @NETLIST@
@DUT@
.include @STDCELL@
@EXTRA@

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VREF vref 0 {vref}

* inputs at VDDA/2 through the source impedance
VINP_SRC vinp_src 0 {vdd/2}
VINN_SRC vinn_src 0 {vdd/2}
RINP vinp_src vinp 1k
RINN vinn_src vinn 1k

* clock and controls through kit buffers
VCLK clk_src 0 pulse(0 {vdd} @CLOCK_DELAY@ 1n 1n {@PERIOD@/2-1n} @PERIOD@)
XBCLK clk clk_src vddd 0 sg13g2_buf_2
VRST rst_src 0 pwl(0 0 @RESET_RELEASE@ 0 {@RESET_RELEASE@+1n} {vdd})
XBRST rst_n rst_src vddd 0 sg13g2_buf_2
VTEST test_src 0 {vdd}
XBTEST test test_src vddd 0 sg13g2_buf_2
VCAL cal_src 0 0
XBCAL cal cal_src vddd 0 sg13g2_buf_2
@FIXTURE@

* Both decks share the options of the converter benches, and a 1 TOhm shunt on
* every node. Without it the comparator deck at ff_hot, sample 2, stopped with
* a timestep too small on a trim-line node 3 ns into a decision; the shunt
* draws at most 1.3 pA a node, and with it that sample's trip error is 0.26 mV.
* A deck that still stops runs again with trap, then with trap and 0.01 fF on
* every node (bench.run_methods puts the setting in place of @METHOD@).
.options @METHOD@ reltol=1e-4 rshunt=1e12
.csparam vddc={vdd}
.tran 20n @STOP@
.control
set num_threads=1
save @SAVE@
let vcm = vddc/2
let vd = 0
let step = @FIRST_STEP@
let read_time = @FIRST_READ@
let period = @PERIOD@
stop when time > @FIRST_READ@
run
@CHECK_READY@

* bisection, one decision a clock cycle: a high decision means the input is above the trip point
let count = 0
while count < @STEPS@
  let last = length(time) - 1
  let decision = @PROBE@[last]
  if decision > vcm
    let vd = vd - step
  else
    let vd = vd + step
  end
  let step = step / 2
  let vp = vcm + vd / 2
  let vn = vcm - vd / 2
  alter vinp_src dc = vp
  alter vinn_src dc = vn
  let read_time = read_time + period
  delete all
  stop when time > $&read_time
  resume
  let count = count + 1
end

let last = length(time) - 1
let decision = @PROBE@[last]
if decision > vcm
  let trip = vd - step
else
  let trip = vd + step
end
let trip_mv = trip * 1000
echo "trip_mv = $&trip_mv"
@MISMATCH@
.endc
.end
