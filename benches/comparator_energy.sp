PLETA comparator energy per decision at +1 mV, and its change when the step limit is halved

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam vddc={vdd}

XDUT INP INN CLKC Q QB TRIMHIGH 0 0 0 0 0 0 0 0 VDDA 0 pleta_comparator

* Supplies
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}

* Trim at the middle code 128: TRIM7 high, TRIM6 to TRIM0 and TRIMH low
VTRIM TRIMHIGH 0 {vdd}

* Inputs around VDDA/2, +1 mV, 1 kOhm source and DAC top plate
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

* The supply current switches in a few ps, and with the default truncation
* tolerance and a 0.1 ns step limit the figure read 2.5 fJ low. The step is
* bounded at 25 ps and the truncation error held tight, and the same transient
* at half that bound must agree within the row's tolerance.
.option trtol=0.05

.control
set num_threads=1
save i(vdda)

let period = 833n
let tstop = 100n + 5 * period
let tfrom = 100n + period - 50n
let tto = tfrom + 4 * period
let limits = vector(2)
let limits[0] = 25p
let limits[1] = 12.5p
let energies = 0 * vector(2)

* Energy over four whole periods after the first decision, at each step limit
let run = 0
while run < 2
  let limit = limits[run]
  tran 0.1n $&tstop 0 $&limit
  let charge = 0
  meas tran charge integ i(vdda) from=$&tfrom to=$&tto > /dev/null
  if charge >= 0
    echo "error: no supply charge integrated at a step limit of $&limit s"
    quit 1
  end
  let energy = -1e15 * charge * vddc / 4
  set energyvar = "$&energy"
  set simplot = $curplot
  setplot const
  let energies[run] = $energyvar
  destroy $simplot
  let run = run + 1
end

let energy_fj = energies[0]
let energy_step_change_fj = abs(energies[1] - energies[0])
echo "energy_fj = $&energy_fj"
echo "energy_step_change_fj = $&energy_step_change_fj"
.endc
.end
