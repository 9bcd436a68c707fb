Sampling-path records
=====================

Between the falling edge of SMPT and the end of a conversion the two top plates
float. Each holds about 2.2 pF at ff_hot (1025 units, the wire load and the
200 fF reservoir at the comparator input), so 135 pA leaking out of the pair
over the 8 us of a conversion moves their difference by 0.25 LSB. At 1.08 V
the plates also swing to within 90 mV of either rail, where the off switches
have almost no reverse bias.

Every run below was made outside CI on 2026-12-25 from the schematics, with the
comparator netlist of that day's working tree. Commands are given from the
root of the repository. A run in a scratch copy means a copy of the tree with
the committed blocks and the changes named, and the new sampling bench. These
runs load the plates with the schematic comparator. Since the drawn comparator
went into the converter, the CI run of commit f6dafd6 gives a droop of
0.217 LSB at ff_hot and 0.538 LSB there at 1.08 V, and 37 pA of comparator
input current at ff_hot (README).

Sampling bench with the comparator as load
------------------------------------------

benches/sampling.sp now loads CMPP and CMPN with pleta_comparator held in reset
(CLKC low) instead of 20 fF, through 0 V sources that measure its input current
over both holds (cmp_input_na). The figures of the tree as it stands come from
``signoff sim signoff/pleta.toml sampling --corner tt,ss_cold,ff_hot -j 2``.
Because ``--corner`` replaces every row's corners, the low-supply row adds a
run at 1.08 V for each corner, which at ss_cold is the corner itself.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_error_lsb
     - dac_error_lsb
     - droop_lsb
     - cmp_input_na
     - vcm_kick_lsb
   * - tt
     - 0.00056
     - 0.0040
     - 0.037
     - 0.019
     - 0.022
   * - tt at 1.08 V
     - 0.00063
     - 0.0014
     - 0.034
     - 0.018
     - 0.019
   * - ss_cold
     - 0.017
     - 0.019
     - 0.010
     - 0.014
     - 0.019
   * - ff_hot
     - 0.00011
     - 0.024
     - 0.2496
     - 0.054
     - 0.013
   * - ff_hot at 1.08 V
     - 0.00026
     - 0.019
     - 0.574
     - 0.040
     - 0.0068

sampling_settling, dac_transfer and top_plate_droop are met. top_plate_droop
is met at ff_hot by 0.0004 LSB, under 1 uV, which is no margin at all, and
top_plate_droop_low_supply is missed (0.574 against 0.25 LSB). The
comparator's input current is the gate current of its input pair (3.4 um2 of
gate, drains reset to VDDA). It flows out of the gate into a low plate, 54 pA
at ff_hot with the plate at 0.21 V, and almost vanishes at a high one.

The committed blocks with this bench (run in a scratch copy, same command) gave
droop figures of 0.231 (tt), 0.039 (ss_cold), 0.931 (ff_hot) and 1.588 LSB
(ff_hot at 1.08 V), against 0.82 and 1.48 LSB with the 20 fF load.

Droop of a held code
--------------------

The droop row holds the first trial code for 8 us after sampling +-1.0 V. Both
plates creep towards VCM, the low one faster, so the figure is the sum of what
flows into the low plate and out of the high one.

We found two causes. The first is a simulator artifact. With each of the 1024
units hanging directly on the plate behind the kit's 55 mOhm, ngspice loses
charge from the floating node at a rate set by the time step. A scratch deck
with only the units, a plate set to 1.1 V through an ideal switch and nothing
else (ff corner models, 105 C, gear, reltol=1e-4) shows it:

.. list-table::
   :header-rows: 1

   * - Array on the floating plate
     - Drift in 8 us, 10 ns max step
     - Drift in 8 us, 2 ns max step
   * - 1024 units on one node
     - -1991 uV
     - -397 uV
   * - 1024 units, method=trap
     - -280 uV
     -
   * - one unit of the same area
     - 0 uV
     - 0 uV
   * - rows of 16 behind 10 Ohm
     - +3 uV
     - -17 uV

Tighter abstol (1e-15), vntol (1e-9) or reltol (1e-6) left the 1991 uV
unchanged. In the sampling bench about 1.3 mV of the fall of the high plate
was this artifact, and no device current accounted for it.

The second cause is real leakage. We put 0 V sources on every drain and bulk
that touches a plate and averaged their currents over the holds (a probe copy
of the bench in a scratch copy). The table gives the current into the low
plate (VD = +1.0 V, P side) in pA, for the committed blocks with the DAC rows
and for the blocks kept.

.. list-table::
   :header-rows: 1

   * - Into the low plate
     - committed, 1.32 V
     - kept, 1.32 V
     - committed, 1.08 V
     - kept, 1.08 V
   * - plate at
     - 0.21 V
     - 0.21 V
     - 0.09 V
     - 0.09 V
   * - top-switch NMOS stack, channel from VCM
     - -8
     - 1
     - 328
     - 164
   * - top-switch PMOS, drain junction
     - 34
     - 20
     - 30
     - 18
   * - multiplexer PMOS, well junctions
     - 35
     - 17
     - 31
     - 15
   * - pin-path PMOS (XIPB)
     - 10
     - 10
     - 8
     - 8
   * - comparator input
     - 54
     - 54
     - 39
     - 40
   * - sum
     - 125
     - 101
     - 436
     - 245

Out of the high plate (1.11 V at 1.32 V supply, 0.99 V at 1.08 V) the committed
NMOS stack took 79 and 72 pA and the kept one 19 and 17 pA. The top-switch
PMOS channel takes 29 pA more at 1.08 V, where its gate is only 90 mV above the
plate. The sums, 111 pA at 1.32 V and 299 pA at 1.08 V for the kept blocks,
account for about 80 and 95 % of the measured droop. The rest flows through
terminals without an ammeter, the gates among them.

The device that leaks is the off NMOS of the top switch next to the low plate.
At 1.08 V its source, the plate, sits 90 mV above its gate and bulk, and its
drain, the stack node, only 45 mV above that. On this kit the 0.13 um NMOS has
a higher threshold than longer ones, so it leaks less per um but conducts five
times less at ss_cold. A 1u device with its source at 0.09 V and its drain at
0.14 V leaks 75 pA at L=0.13u, 207 pA at 0.2u and 573 pA at 0.5u (ff, 105 C),
and conducts 72, 336 and 692 nA at ss_cold with VGS 0.54 V and VDS 10 mV.
The ratio is best near 0.2u to 0.3u. The PMOS conducts best near 0.3u (40,
79 and 87 nA at 0.13u, 0.2u and 0.3u), and its drain junction leaks about
30 pA per um of width into a low plate whatever its length.

Three attempts were made, each kept and measured on top of the one before:

.. list-table::
   :header-rows: 1

   * - Attempt
     - droop ff_hot
     - droop ff_hot, 1.08 V
     - settle ss_cold
     - dac ss_cold
   * - committed blocks
     - 0.931
     - 1.588
     - 0.00059
     - 0.0054
   * - 1: DAC units in rows of 16 behind 10 Ohm
     - 0.418
     - 1.073
     - 0.00064
     - 0.0058
   * - 2: top switch, NMOS stacks 1u/0.2u, PMOS 0.6u/0.5u, dummy 1u/0.2u
     - 0.303
     - 0.618
     - 0.016
     - 0.019
   * - 3: multiplexer top-plate PMOS 0.3u/0.2u (was 0.6u/0.13u)
     - 0.2496
     - 0.574
     - 0.017
     - 0.019

All figures are in LSB, from ``signoff sim signoff/pleta.toml sampling --corner
ff_hot,ss_cold -j 2`` in a scratch copy for each attempt. For the third we
also ran the multiplexer PMOS at 0.3u/0.13u (0.242 and 0.570 LSB, but
dac_error_lsb 0.112 at ss_cold because the short PMOS conducts half as well
there)
and at 0.3u/0.3u (0.259 and 0.580 LSB, 0.0175 at ss_cold). The 0.2u device
was kept.

The low-supply row stays out of reach by sizing. Without any top-switch
leakage the other terminals would put about 70 pA on the plates at 1.08 V, so
the top switch may take about 65 pA of the 135 pA. It now takes 228 pA, and
it can give up at most about a quarter of its conductance. The settling error
grows as exp(-t/tau), so 0.017 LSB at ss_cold leaves only about a third more
tau before 0.25 LSB.
The row measures the worst case, a plate held at its extreme for a whole
conversion. In a real conversion the plates close in on VCM bit by bit, and
the codes near the ends below are within 1 LSB at every corner and at 1.08 V.
With the kept blocks dc_levels converts its eight levels with no error at
ss_cold and at ff_hot with 1.08 V, also in three mismatch samples at each
(``signoff sim signoff/pleta.toml dc_levels --corner ss_cold,ff_hot --at
vdd=1.08 -j 2``).

Codes near the ends of full scale
---------------------------------

benches/dc_ends.sp converts 0 V and then +0.96, -0.96, +0.99 and -0.99 V
differential (+-0.48 and +-0.495 V on each pin), each straight after a step of
nearly full scale. The measurement is pleta.dc_levels with ``--record
dc_ends.dat --conversions 5``, which removes the offset of the 0 V conversion.
The runs at tt and at ff_hot with 1.08 V were the two commands of ``make
record-ends`` (``signoff sim records/sampling.toml dc_ends --corner ff_hot
--at vdd=1.08`` and ``--corner tt``), run side by side, 2.7 and 3.0 minutes
each on one thread. ss_cold and ff_hot at 1.32 V came from ``signoff sim
records/sampling.toml dc_ends --corner ss_cold,ff_hot -j 2`` in 2.8 minutes.

.. list-table::
   :header-rows: 1

   * - Input
     - Ideal code
     - tt
     - ss_cold
     - ff_hot
     - ff_hot at 1.08 V
   * - 0 V
     - 512
     - 511
     - 511
     - 511
     - 511
   * - +0.96 V
     - 1004
     - 1003
     - 1003
     - 1002
     - 1002
   * - -0.96 V
     - 20
     - 19
     - 20
     - 20
     - 20
   * - +0.99 V
     - 1019
     - 1018
     - 1018
     - 1018
     - 1018
   * - -0.99 V
     - 5
     - 4
     - 4
     - 4
     - 4
   * - worst error after the offset
     -
     - 0 LSB
     - 1 LSB
     - 1 LSB
     - 1 LSB

Every corner reads 511 at 0 V, so the offset removed is one code. At ff_hot
both 0.96 V conversions land one code nearer mid-scale, which is the direction
the droop takes. At ss_cold only -0.96 V does.

Coherent sine through sampler and DAC
-------------------------------------

benches/sampler_sine.sp drives a 10.9 kHz sine of 0.944 V peak differential
(-0.5 dBFS, 7 cycles in 64 samples) through the sampler, both arrays, the top
switches and the multiplexer into the comparator in reset. It samples every
10 us with 1.25 us of tracking as the converter does, holds the DAC at 512 and
reads the plate difference one cycle after each sampling instant.
pleta.spectrum takes the harmonics from the FFT of the 64 samples and rejects
a record that is not coherent. Its THD runs to the 9th harmonic, because at
ss_cold the 5th and 7th come out above the 3rd.

The run was ``make record-sine`` (``signoff sim records/sampling.toml
sampler_sine --corner tt,ss_cold -j 2``), 4.1 minutes for both corners side
by side.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fundamental
     - HD2
     - HD3
     - THD to the 9th
   * - tt
     - 0.846 V
     - -132 dBc
     - -114 dBc
     - -102 dBc
   * - ss_cold
     - 0.846 V
     - -120 dBc
     - -87 dBc
     - -77 dBc

HD3 is below -75 dBc at both corners, as finding 11 of the design review asks.
At ss_cold the 7th harmonic (-80 dBc) and the 5th (-82 dBc) are the largest,
which points at the switches' resistance near the rails rather than at
mid-scale.

Failures met
------------

Charge lost from a node of 1024 capacitors
   With every unit of an array on the plate node, ngspice lost up to 2 mV in
   8 us from a floating plate at 1.1 V, more with longer time steps. It looked
   like leakage at the high plate and doubled the droop at ff_hot. The units
   now stand in rows of 16, each row behind 10 Ohm, which leaves under 20 uV.

The shortest multiplexer PMOS
   Halving the multiplexer's top-plate PMOS to 0.3u/0.13u halved its junction
   leakage but raised dac_error_lsb at ss_cold from 0.019 to 0.112 LSB, because
   at 0.13u this kit's PMOS conducts half as well as at 0.2u. The 0.2u device
   conducts better and leaks the same.

Low-supply droop out of reach by sizing
   At 1.08 V the low plate sits 90 mV above VSS, and the top switch's NMOS
   stack leaks 164 pA into it at the smallest width that settles at ss_cold.
   The droop is 0.574 LSB against 0.25 LSB.
