PLETA comparator energy per decision by device group
* Written by benches/comparator_energy_split.py, which gives every group its own supply branch.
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

* Inputs around VDDA/2, 1 kOhm source and DAC top plate, +1 mV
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

* Step limit and truncation tolerance of the energy bench
.option trtol=0.05

.control
set num_threads=1
save i(vdda) @SAVE@
let period = 833n
let tstop = 100n + 5 * period
tran 0.1n $&tstop 0 25p

* Four whole periods after the first decision, as in the energy bench
let tfrom = 100n + period - 50n
let tto = tfrom + 4 * period
let charge = 1
meas tran charge integ i(vdda) from=$&tfrom to=$&tto > /dev/null
if charge >= 0
  echo "error: no supply charge integrated"
  quit 1
end
let total_fj = -1e15 * charge * vddc / 4
echo "total_fj = $&total_fj"

@MEASURE@
.endc
.end
