Comparator records
==================

These runs explain the comparator's energy and offset rather than judge them,
so they stay outside CI. Each one is a make target that writes into
build/records/comparator/, and should be run again by hand after the comparator
is resized or redrawn. The configuration is records/comparator.toml, which adds
three benches to signoff/pleta.toml. Since signoff/pleta.toml names the
comparator's layout, the targets pass ``--schematic``, except the extracted
energy split.

Every figure below was made on 2026-12-25 from the schematic in this tree
(spice/pleta_comparator.spice with the resized loads, keepers and inverters and
no wire loads), unless the extracted netlist is named.

==================================  ========================================  ===========
Target                              Run                                       Wall time
==================================  ========================================  ===========
record-energy-split                 comparator_energy_split, tt               7 min
record-energy-split-extracted       the same on the extracted comparator      7 min
record-offset-cm                    comparator_offset_cm, ff_hot, 6 samples   14 min
record-offset-split                 comparator_offset_split and               22 + 36 min
                                    comparator_offset on 30 samples, tt
==================================  ========================================  ===========

The wall times were taken with other simulations sharing the machine. Every run
is limited by count (samples, bisection steps), never by time.

Energy by device group
----------------------

benches/comparator_energy_split.py takes the comparator netlist that signoff
hands it, schematic or extracted, and gives every device group its own 0 V
source from VDDA. It then runs the transient of comparator_energy at +1 mV and
integrates each source over the same four whole periods, so the groups add up
to the energy row's figure. A device joins a group by the nets on its drain and
source:

================  ==============================================================
Group             Devices
================  ==============================================================
Clock buffers     CLKCB inverter, the CLKC-and-not-decided gate, CLKI inverter
Preamp            input pair, tail, cross-coupled loads, FN and FP resets
Latch             latch PMOS, LN and LP resets
Decided latch     detectors, keepers, DECB inverter, XMCLR
SR latch          LN and LP inverters, NOR latch
Wiring            extracted capacitors with one end on VDDA
================  ==============================================================

A node's charge is booked to the group that pulls it up, so the wiring of FN and
FP counts under the preamp. The detectors are the one exception we had to
handle. They take their current from LN or LP rather than VDDA, so a 0 V source
sits in series with each detector's source and moves that charge from the
latch to the decided latch. A capacitor between VDDA and a node that returns to
its level after four periods draws no net charge, which is why the wiring group
is nearly zero.

Energy a decision at tt, +1 mV, on the schematic, on the first drawing
(channel-routed, 139 fF of wiring) and on the compact drawing now in
layout/pleta_comparator.py (35 fF):

================  ==============  ================  ================
Group             Schematic (fJ)  First drawing     Compact drawing
================  ==============  ================  ================
Clock buffers     16.3            71.9              23.1
Preamp            29.2            74.3              38.0
Latch             11.1            38.6              16.3
Decided latch     21.4            65.8              33.4
SR latch          4.8             16.2              7.7
Wiring            (none)          0.2               0.05
Sum               82.7            267.0             118.6
================  ==============  ================  ================

Of the decided latch's share, 11.3 fJ (schematic), 38.5 fJ (first drawing) and
18.5 fJ (compact drawing) passes through the detectors. The sum equals the
supply energy of the same run within 1e-4 %, and each total is the figure of
comparator_energy at tt on the same netlist. The schematic column comes from
``make record-energy-split``, the two drawn ones from ``make
record-energy-split-extracted`` with each GDS in turn (the compact one in the
run of 17:30 on 2026-12-25).

With the trim array in place of the fixed gate capacitors, the same split of
the extracted comparator at the middle code (``make
record-energy-split-extracted``, tt, 2026-12-26) reads:

================  ====================  ======================
Group             Before the trim (fJ)  With the trim (fJ)
================  ====================  ======================
Clock buffers     23.1                  22.4
Preamp            60.0                  66.6
Latch             16.3                  16.6
Decided latch     33.4                  35.3
SR latch          7.7                   7.1
Trim inverters    (none)                0.1
Sum               140.6                 148.2
================  ====================  ======================

The first column is the compact drawing above with the 22 fJ of the fixed gate
capacitors booked to the preamp, as in the CI run of commit a8e0df5. Of the
decided latch's share, 20.3 fJ passes through the detectors. The array's
wiring is 9.6 fF a side on FN and FP against 4.25 fF before, which is where
the preamp's extra 6.6 fJ goes. The inverters of the trim lines switch only
between trials, so they take almost nothing.

On the schematic the preamp takes the largest share, and the decided latch
comes second, half of it through the detectors. The first drawing spent two
and a half to four and a half times as much in every group, because its 139 fF
of wiring sat almost entirely on nodes that switch once a decision (CLKI, LN,
LP, FN, FP, TAIL, DEC), 21.6 fF on CLKI alone. This table showed where the
compact drawing had to save: it keeps every switching net under 4.2 fF and
brings every group to within 1.6 times its schematic share.

Every split above ran with the energy bench's former 0.1 ns step limit, which
read about 2.5 fJ low (doc/failures.rst). The split deck now runs with the
energy bench's 25 ps step limit and tight truncation tolerance. With those
settings the drawing as built, with the NMOS keeper on DEC and 0.8 um
detectors, and the drawing of the third recorded attempt at a lower energy,
without that keeper and with 0.2/0.2 um detectors, read (``make
record-energy-split-extracted`` on each, tt, 2026-12-27):

================  ======================  ================================
Group             As built (fJ)           Without the keeper (fJ)
================  ======================  ================================
Clock buffers     23.0                    22.9
Preamp            67.6                    64.5
Latch             16.8                    14.9
Decided latch     35.9                    18.7
SR latch          7.1                     6.8
Trim inverters    0.05                    0.05
Sum               150.4                   127.9
================  ======================  ================================

Through the detectors pass 20.5 fJ with the keeper and 7.1 fJ without it. A
detector that has to overpower the keeper charges DEC late and slowly, and
the losing side of the preamp draws the tail current until the self-timed
reset, so the keeper costs the decided latch 17 fJ and the preamp 3 fJ. The
drawing without the keeper was left out because it moved two calibration
rows (doc/failures.rst); an intermediate one with 0.3/0.13 um detectors read
125.5 fJ but lost a decision at ff_hot.

Offset against input common mode
--------------------------------

In conversion the comparator sees its inputs at VDDA/2, 0.66 V at ff_hot. The
review of the plan (finding 4) expected the offset to move by 1 to 1.7 mV per
sigma if the test-mode pins sit at 0.5 V instead. benches/comparator_offset_cm.sp
finds the offset by the same bisection as comparator_offset (to 0.05 mV) at
common modes of 0.50, 0.54, 0.58, 0.62 V and VDDA/2, on the same mismatch
sample, and prints each offset's shift from the one at VDDA/2.

``make record-offset-cm`` (signoff sim records/comparator.toml
comparator_offset_cm --corner ff_hot --samples 6 -j 2), six fixed seeds:

==================  ====================  =====================  =================
Common mode (V)     Offset range (mV)     Shift range (mV)       Shift sigma (mV)
==================  ====================  =====================  =================
0.50                -1.42 to 4.32         -0.26 to 0.09          0.15
0.54                -1.39 to 4.38         -0.21 to 0.09          0.13
0.58                -1.36 to 4.41         -0.18 to 0.06          0.10
0.62                -1.30 to 4.50         -0.09 to 0.03          0.06
0.66 (VDDA/2)       -1.22 to 4.58         (reference)
==================  ====================  =====================  =================

The offset sigma over these six seeds is 2.3 mV at every common mode, and
moving the inputs from VDDA/2 down to 0.5 V shifts the offset by at most
0.26 mV, about a tenth of a sigma. The review's estimate was a hand calculation
through the preamp gain and the beta term. Here a narrow tail in triode sets the
current (doc/design.rst), which is a likely reason that the common mode matters
so little. The test-mode pins are
still meant to sit around VDDA/2, and testmode_trip covers what is left.

Offset sigma by device group
----------------------------

The review (finding 7) asked for latch NMOS and FN/FP loads of at least
0.25 um2, expecting about 3.4 mV of offset sigma in all. The loads are now
0.15/2 (0.30 um2) and the latch NMOS 0.5/0.5 (0.25 um2).

benches/comparator_offset_split.py runs the nominal comparator at tt and moves
one device at a time, first its threshold (delvto) by 10 mV and then its
current factor (factuo) by 5 %. It finds the offset of each run by bisection to
0.02 mV. Two decks share the devices and run side by side, each with its own
nominal run, and the two nominal offsets must agree. Each shift is scaled to the
kit's one-sigma draw of that term for that device (delvto_mm and factuo_mm over
the square root of its area), and the parts add in quadrature. Only the 19
devices with a terminal on INP, INN, TAIL, FN, FP, LN or LP are moved. The
clock buffers and the NOR latch act after LN and LP have split, so they cannot
move the trip point. The table of every device is offset_split.csv in the run
folder.

The kit also draws each device's width and length, by fixed amounts (4 nm and
2 nm at one sigma), and the split leaves these draws out. They are not
negligible here. We read back the draws of each of the 30 samples of
comparator_offset at the operating point (a check outside the records, on the
same day). Summing the threshold and current-factor shifts, with the width and
length draws counted only through the current factor, the predicted offsets
differ from the simulated ones by 0.70 mV rms, while their sigma agrees
(2.44 mV against 2.48 mV). With the width and length of the 19 devices set to
the same draws as well, samples 5 and 29 came out at -0.31 and -2.71 mV against
-0.31 and -2.68 mV in the mismatch run. Width and length moves in the split
decks stalled ngspice twice (doc/failures.rst), so they are not part of the
record yet.

``make record-offset-split`` (signoff sim records/comparator.toml
comparator_offset_split --corner tt, then signoff sim signoff/pleta.toml
comparator_offset --corner tt --samples 30 -j 2):

=================  =====================  ==============  ==============  ===========
Group              Devices                Threshold (mV)  Factor (mV)     Sigma (mV)
=================  =====================  ==============  ==============  ===========
Input pair         XMPAIRP, XMPAIRN       3.00            0.17            3.00
Latch NMOS         XMLATN, XMLATP         1.12            0.12            1.13
Latch PMOS         XMLATPN, XMLATPP       0.17            0.02            0.17
Loads              XMLOADN, XMLOADP       0.07            0.01            0.07
Rest               tail, resets,          0.06            0.02            0.06
                   detectors, inverters
All                                                                       3.22
=================  =====================  ==============  ==============  ===========

The 30-sample sigma of comparator_offset in the same target is 2.48 mV, and
its offsets run from -5.99 to 4.09 mV. The split predicts 3.2 mV for the
population. A 30-sample sigma scatters by about 13 %, so 2.48 mV is low but
not out of reach, and the per-sample check above shows that the split
reproduces these 30 seeds (2.44 mV). The pair carries nearly all of the
offset. The latch NMOS, at 0.10 mV of offset for each mV of their threshold,
add 1.1 mV, and the loads at 0.30 um2 add under 0.1 mV, well below the review's
3 to 4 mV for minimum-size devices.

The table comes from the split part of this target, run on its own on
2026-12-25 from 17:16 to 17:38 (signoff sim records/comparator.toml
comparator_offset_split --schematic --corner tt), with a nominal offset of
-0.007 mV. The 30-sample sigma is the one of the same day's offset run in
that target. On the drawn comparator the 30 samples of
comparator_offset in the CI run of commit f6dafd6 give 3.05 mV, close to the
split's 3.2 mV.
