Offset calibration
==================

PLETA's logic trims the comparator's offset in the foreground. CAL held high
for twelve cycles makes the logic hold both top plates at VCM, search an
8-bit trim code for the comparator from the top, and then convert again with
that code. The code stays in use until the next calibration or reset, and it
can be read on TRIM[7:0].

The trim array sits in the drawn comparator (layout/pleta_comparator.py,
14.19 um by 45.22 um with the array), and every bench runs it extracted. It
was held out of the converter for one commit, on a test-mode miss that turned
out to be a stopped transient in the bench (doc/failures.rst).

The trim array
--------------

The trim is a set of NMOS gate capacitors on the preamp outputs FN and FP,
each with its source and drain on a static trim line. A line at VSS forms the
channel and the element adds its gate capacitance to FN or FP. A line at VDDA
leaves only the overlap. More capacitance on FN slows FN's fall during
integration, so the preamp needs more input to balance it and the trip point
(the differential input at which Q turns high) rises. A code step moves about
0.073 fF from FP to FN.

Each coarse element on FN has a twin on FP driven by the complement of its
line, so every bit moves as much capacitance off one side as onto the other
and the sum on FN and FP stays the same for every code. Bits 2 to 0 and the
half step TRIMH are smaller than the smallest element. Each side has a wide
and a minimum-width element of minimum length on opposite lines, and the bit
moves the difference of the two. The complements are made by small inverters
inside the comparator, which switch only between trials. The sizes and their
reasons are beside the devices in spice/pleta_comparator.spice.

The code is offset binary with 128 in the middle, so bit 7 is the sign of the
correction and bits 6 to 0 its size. TRIMH raises the trip point by about half
a step and is only used for the last trial of a calibration.

The sequence
------------

CAL is synchronised by two flip-flops like TEST and taken at the start of
cycle 11, where a conversion ends, so the conversion under way always
finishes. CAL must have been seen low since the last calibration, reset or
test mode, so a CAL held high starts one calibration only. While calibrating:

=========  =======================================================================
Signal     Level
=========  =======================================================================
SMPB       low: the sampler is open and the bottom-plate drivers hold mid-code
SMPT       high: the top switches hold both top plates at VCM
TESTEN     low: the comparator reads the top plates, as in a conversion
CLKC       every cycle
DOUT       the last code, unchanged
=========  =======================================================================

The comparator thus sees both top plates at VCM, its common mode in
conversion, whatever the pins do. The search starts from code 128 and tries
bit 7, then bits 6 to 0, then the half step. Each trial waits one cycle for the
trim lines and FN and FP to settle and then takes 16 decisions. Nine or more
high decisions keep the trial bit, because a high decision with equal inputs
means that the trip point is still below zero. The half-step trial raises
TRIMH on top of the code and rounds the code up by one if it still reads high
(at 255 the code stays). Nine trials of 17 cycles take 153 cycles, 127.5 us at
1.2 MHz. DONE pulses for one cycle at the start of the following cycle 11,
and conversions resume there with a fresh sample.

RST_N low clears the code to 128 and stops a calibration. CAL has no effect in
test mode. TEST raised during a calibration takes effect at the cycle 11 that
ends it.

The search registers are clocked only during a calibration, through the kit's
clock-gating cell, so the calibration costs no clock power in conversion.

Co-simulation
-------------

ngspice's d_cosim carries at most 32 bits on a port with Icarus, and the
logic's output vector already holds 26. The trim lines therefore leave the
co-simulated logic through a second output port of the wrapper
(rtl/pleta_sar_cosim.sv), which d_cosim joins after the first. TRIM7 travels
inverted, because ngspice starts with every bridge output low, and the middle
code is then the reset state. Kit buffers drive the comparator's trim lines
and the TRIM pins.

Results
-------

The rows of the calibration are the project's own, in signoff/pleta.toml.
Their figures, from the CI run named in the README, are in the README and the
datasheet. The search runs on the extracted comparator with the co-simulated
logic, with its inputs at VCM through the top switches and the multiplexer
and each array stood in for by one cap_cmim of its 2.2 pF, and the offset deck
of offset_sigma then measures the trip point with the code it found on the
same sample (cal_residual, three samples at each corner). At tt the same run
converts the eight levels of dc_levels with that code preloaded and no offset
removed (dc_levels_calibrated), and calibrates the model from its block
simulations of that sample (model_trim_match), so that the search runs once
a sample. Because the converter's code edges lie half an LSB below those of
the rounding transfer, a perfect converter reads one LSB low at each of these
levels, so dc_levels_calibrated's limit of 1 LSB leaves half an LSB for the
trimmed offset and every other error. The whole converter calibrates once at
tt on sample 2, the one of the three with the largest offset, and must land
within one step of the comparator's search (cal_converter).

The trim deck (comparator_trim) bisects the trip point at the end codes and
on both sides of the carry into every bit. Its mean step is 0.130 mV at tt,
0.099 mV at ss_cold and 0.171 mV at ff_hot, and no carry steps backwards at
any corner. The largest single step is 0.186 mV at ff_hot, where trim_step
is judged, but 0.23 to 0.25 mV at the carries into bits 5 to 7 at ss_cold,
where the coarse bits weigh more than binary (the extracted comparator, CI
run of 187752c).

The search and the offset deck see the comparator in different surroundings:
the search through the multiplexer's top path and its reservoirs, the offset
deck with 1 kOhm and 2.2 pF straight at each input. While the preamp
integrates, the input pair kicks its inputs, and behind the multiplexer the
kick lands on the reservoirs first. With 200 fF reservoirs the two disagreed
by up to four codes, and the search left 0.51 mV on sample 1 at tt; with the
300 fF of the design it leaves 0.25 mV there (doc/failures.rst). The converter converts in
the same surroundings as the search, so its code is the one that suits
conversion.

Temperature
-----------

The trim shifts the trip point by about n U_T times the capacitance it moves
over the capacitance of FN, and n U_T grows with absolute temperature, while
the offset it corrects moves in its own way. A code found at one temperature
therefore leaves a residual that grows with the distance from it. The recorded run ``make
record-cal-temperature`` (tt, three samples, the extracted comparator, the
multiplexer's reservoirs at 300 fF, commit b43a543, 2026-12-26) calibrates at 27 C and then measures the offset with the
same code at 0, 27 and 105 C:

======  ======  ==========  ==========  ==========
Sample  Code    0 C         27 C        105 C
======  ======  ==========  ==========  ==========
1       108     +0.40 mV    +0.25 mV    -0.25 mV
2       171     -0.07 mV    +0.22 mV    +1.07 mV
3       123     -0.16 mV    -0.10 mV    +0.07 mV
======  ======  ==========  ==========  ==========

Sample 2 carries the largest correction (43 codes, about 5.5 mV) and moves
0.85 mV from 27 to 105 C, about 0.011 mV a degree. A part should therefore be
calibrated again after its temperature has moved by more than about 25 C
from the last calibration, or at every power-up where the temperature is not
known.

With a signal on the pins
-------------------------

The calibration holds the sampler open and the top plates at VCM, so the pins
should not reach the comparator. The recorded run ``make record-cal-sine``
(ss_cold at 1.08 V, sample 2, commit b43a543, 2026-12-26) calibrates the whole
converter from CAL with the pins held at VREF/2, then again with a 10 kHz sine
at -0.5 dBFS on them, against the search on the comparator alone. All three
found code 183, and DONE pulsed 134.9 us after CAL rose. An earlier run of the same
record, on the comparator as drawn before its last resizing and with 200 fF
reservoirs, stopped with a timestep too small in the half-step trial of the
run with the sine, before the search decks carried their 1 TOhm shunt
(doc/failures.rst).

The model
---------

The model calibrates with the same RTL. doc/model.rst gives its trim
equations and doc/model_records.rst its residual over 200 drawn offsets with
comparator noise. Against the transistors at tt (``signoff sim`` of the
calibration bench, commit b43a543, 2026-12-26) its code was 109, 169 and 125
on samples 1 to 3 where the search on the comparator found 108, 171 and 123,
1, 2 and 2 steps apart (model_trim_match allows 1). With the 200 fF reservoirs
of an earlier drawing it missed by 4 and 2 steps on samples 1 and 2. The model takes its trim
weights from the two end codes, which cannot show the array's departure from
binary under mismatch, and its offset from the offset deck, which differs from
the converter's surroundings as above.
