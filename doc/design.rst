PLETA design
============

PLETA is a fully differential charge-redistribution SAR converter. Each side
samples its input on the bottom plates of a binary-weighted array of 1024
cap_cmim units while the top plates are held at VCM. The top switches open
first and set the sampling instant, the bottom plates are then driven from VREF
or VSS by the trial code, and the comparator reads the two top plates once a
bit. This note describes the blocks as built and where they depart from the
plan. Its figures come from single-bench runs of the schematic with
``signoff sim`` while the blocks were designed, unless a run is named. The
comparator is drawn (doc/layout.rst), and the sign-off figures, with its
extracted netlist in every bench, are in the README.

Conversion
----------

A conversion takes twelve cycles of the 1.2 MHz clock. Cycle 11 and the first
half of cycle 0 track the input (1.25 us). The top plates open at the falling
edge in cycle 0, the bottom-plate gates at the next rising edge, and in cycles
1 to 10 the logic sets one trial bit at the rising edge and the comparator
decides in the second half of the cycle. The logic registers the last bit at the
start of cycle 11, loads DOUT and raises DONE for one cycle.

With the P array driven by the code and the N array by its complement, the top
plates differ by ``-VD + (code - 511.5) LSB``. A high Q clears the trial bit. An
ideal converter therefore reads 511 at 0 V and has its code edges half a LSB
from the specification's transfer, which is why dc_levels removes the offset
measured at mid-code. For example, +0.3 V converts to 665.

Comparator
----------

The comparator is a double-tail comparator with a source-driven latch, after
"Design of power-efficient two-stage dynamic comparators for biomedical signal
acquisition in 90nm technology" (sections 3 and 3.1). The preamp outputs FN and
FP drive the sources of the latch NMOS, and cross-coupled PMOS loads on FN and
FP raise the preamp gain.

The plan sized the tail from a pair in weak inversion at 0.54 V at ss_cold. In
sg13_lv the threshold there is about 0.35 V, so the pair would draw some 90 uA
and never limit the current. A narrow, long tail (0.15/1) in triode sets the
current instead, 10 to 12 uA at every corner, so T_OD = 2 V_TN C_L / I_T of
section 3.2 is set by the tail.

C_L is the capacitance on FN and FP. With only the pair's drains and the wiring
there, T_OD was 1.2 ns at tt and 105 C (comparator_noise on the schematic,
``signoff sim`` on 2026-12-25), and the noise estimate of the preamp came to
0.51 LSB at 105 C on the extracted comparator (CI run of commit f6dafd6),
which held the model's SNDR near 55 dB. A gate capacitor of one pair finger
(1.7u/0.5u NMOS, source and drain on VSS) on each of FN and FP doubles the
integration time. Extracted, the noise estimate fell to 0.27 LSB and the
energy rose from 118.6 to 140.6 fJ a decision at tt (CI run of commit
a8e0df5). Its gate sits in inversion for as long as FN and FP are above V_TN,
which is the whole of the integration. The offset trim array has since taken
its place. At the middle code half of each coarse element pair is in
inversion on each side, which holds about the same capacitance on FN and FP
and so the integration time (doc/calibration.rst).

Once a latch output has fallen far enough, a decided latch stops the internal
clock until CLKC falls, so the comparator evaluates exactly once a CLKC pulse
and then rests. The detectors are PMOS with their source on one latch output
and their gate on the other, so they conduct only when the outputs have split,
never on a common-mode dip. The latch outputs drive identical inverters into a
NOR SR latch, so their load does not depend on the stored state.

DAC, sampler and switches
-------------------------

Each array has 2^i units for bit i and one dummy unit, with a transmission gate
per bit from the sampling bus VS to its bottom plates. The bit drivers are
plain inverters between two rails that are switched to VREF and VSS by one
enable pair per array while SMPB is low. While sampling, the rails float and
every bottom plate sits at VS, so the inverters joining plates through the
floating rails do no harm. The data inputs of the array are active low, so the
P array takes DN and the N array DP, with no inverter in the bit cell.

The top switches are transmission gates with two stacked 1u/0.2u NMOS and a
0.6u/0.5u PMOS, sized between settling at ss_cold and leakage into a held plate
at ff_hot. The units of each array are strapped in rows of 16, each row behind
its own 10 Ohm strap to the top plate. VCM comes from an
rhigh divider of 4.4 MOhm with about 15 pF of cap_cmim decoupling.

The test multiplexer connects the comparator to the top plates through small
transmission gates, or to the pins through a T-switch whose middle node is held
at VCM while it is off. The device next to the comparator is a long PMOS,
because it touches a floating top plate in normal operation. A 300 fF
cap_cmim on each comparator input absorbs the comparator's kickback, so that
the trip point at the pins in test mode equals the comparator's own offset,
and the calibration, which reads the comparator through the top path, finds
the code that nulls the offset bench's trip point (200 fF left up to 0.51 mV
there, and 400 fF slowed the pin path too far, doc/failures.rst).

Logic
-----

The conversion control is synchronous SystemVerilog (rtl/pleta_sar_logic.sv).
In the converter decks it runs inside ngspice through d_cosim on Icarus. Its
outputs pass through kit inverters on VDDD, two for each control so that both
polarities have real edges. DOUT, DONE and CMP drive the pins straight from the
bridges, because they drive no analog block. The wrapper carries SMPB and SMPT
inverted, so that ngspice's operating point, solved with every bridge output
low, is the reset state with the top plates at VCM.

The same RTL goes through the kit's stock OpenROAD flow on sg13g2_stdcell
(flow/, ``python3 -m pleta.flow``), timed with the slow and fast Liberty
corners one at a time and a 5 % derate. CLKC is the AND of a registered enable
and the inverted CLK. The enable changes only at the rising edge, while CLK is
high, so CLKC cannot glitch. The SDC checks that as a data check on the gate,
because OpenSTA infers no gating check for a clock that leaves the netlist.
The flow's ``make lvs`` fails as installed and is not run. The power bench
synthesises the RTL with the flow's synthesis step and simulates its gates on
the kit's cell netlists in place of d_cosim, which gives the logic power on
VDDD.

The real-number model of sampler, DAC and comparator around the same RTL is
described in doc/model.rst.

Test mode
---------

TEST is synchronised, and TESTEN changes only at the start of cycle 11. While
TESTEN is high the logic holds the DAC at mid-code, keeps the top and bottom
switches open, clocks the comparator every cycle and drives CMP from Q. The
pins should sit around VDDA/2 in test mode, the comparator's common mode in
conversion.

Offset calibration
------------------

CAL held high for twelve cycles makes the logic hold both top plates at VCM
and search the comparator's 8-bit trim code from the top, 16 decisions a
trial, with a final half-step trial that rounds to the nearest code. doc/calibration.rst describes
the array, the sequence and its results.

Start-up
--------

The VCM divider (1.1 MOhm seen from VCM, about 15 pF) has a time constant of
about 16 us by hand calculation. Every converter bench of signoff/pleta.toml
starts from the operating point, with VCM at mid-supply. The power-up itself
is a recorded run (``make record-powerup`` at tt on 2026-12-25, the converter
with the extracted comparator, in the datasheet): with VDDA, VDDD and
VREF ramped from 0 in 10 us and RST_N released 1 us later, the first
conversion of +0.3 V reads 668 and every later one the settled 665, while VCM
is still 0.14 V short of mid-supply. The sampled charge is differential, so at tt
after a 10 us ramp the code settles long before VCM does. VCM itself settles with a time constant of
about 24 us in that run.

Mismatch
--------

Rows with samples run each sample with the kit's mismatch sections
(mos_tt_mismatch, cap_typ_mismatch and res_typ_mismatch at tt) and a fixed
seed a sample. The capacitor draw is on when a run loads the section
cap_typ_mismatch of cornerCAP.lib, which sets the cap_cmim parameter mm_ok to 1.
Each cap_cmim then scales its capacitance by an agauss draw of sigma 1 %
divided by the square root of its area in square micrometres, about 0.88 % for
our 1.14 um unit. The sample decks of signoff sim load that section, as their
first lines show. The row dc_levels_mismatch converts the eight DC levels of
dc_levels at tt on three samples, with every transistor and capacitor of the
converter drawn.
