Comparator layout
=================

The comparator is drawn by layout/pleta_comparator.py with klayout.db and the
kit's PCells (SG13_dev nmos, pmos, ptap1 and ntap1). The script reads the
devices, their sizes and their nets from spice/pleta_comparator.spice each time
it runs, so a resized device is picked up without an edit. The placement and
the wiring are written by hand, in terms of the devices' strips and gates, and
the script stops if the netlist lacks a device that it places, has one that it
does not place, or no longer fits a diffusion it shares. ``make layout`` writes
build/layout/pleta_comparator.gds, and ``make layout-picture`` draws
doc/pleta_comparator_layout.png from it with layout/picture.py.

.. image:: pleta_comparator_layout.png

The cell is 14.19 um wide and 45.22 um tall, of which the trim array under
the comparator takes the lower half. Almost every wired node of the
comparator switches once a decision, and about 1.4 fJ comes with each
femtofarad on them, so the drawing is kept compact: devices that share a node
share a diffusion where they can, NMOS and PMOS gates that share a net share a
poly column, and wires are of minimum width and run in Metal1 where they can.

Floorplan
---------

The cell is drawn about the vertical axis x = 0. From the bottom up it holds:

=======  =====  ===========================================================
Row      Type   Devices
=======  =====  ===========================================================
trim     NMOS   twelve rows of the trim array (TRIM_ROWS in the script), each with
                its element on FN at the right, its partner on FP mirrored at
                the left and the inverter of its line on the axis, bit 7 at the top
bottom   NMOS   XMTAIL, turned upright on the axis, and a substrate tie
0        NMOS   cross-quad, lower half (XMPAIRP, XMPAIRN), with end devices
1        NMOS   cross-quad, upper half, with dummies
2        NMOS   XMLATP and XMLATN, XMINVPN and XMINVNN
3        PMOS   XMRSTFP and XMRSTFN on the axis, XMLATPP and XMLATPN,
                XMRSTLP with XMINVPP and XMRSTLN with XMINVNP, XMDETP and
                XMDETN, a well tie at each end
4        PMOS   XMLOADP and XMLOADN
5        NMOS   XMHOLDN, XMDECN, SR latch NMOS, clock NAND with XMCKIN,
                XMCKBN with XMCLR, substrate tie
6        PMOS   XMHOLDP, XMDECP, SR latch PMOS, XMCKIP, clock NAND PMOS,
                XMCKBP, well tie
=======  =====  ===========================================================

The latch NMOS and PMOS of each side share one poly column, so LP reaches the
gates of XMLATN and XMLATPN with one contact, and likewise LN on the other side.
The drain of XMLATN sits straight under that of XMLATPN. The inverters that
follow the latch do the same, one column joining XMINVNN to XMINVNP. In the two
logic rows every gate pair of the SR latch, the clock NAND and the inverters
is one poly column through the gap between the rows, with its contact in the
gap.

These devices share a diffusion, in this order from left to right:

==========  ==================  ===============================
Diffusion   Devices             Strips
==========  ==================  ===============================
RESET_F     XMRSTFP, XMRSTFN    FP, VDDA, FN
RESET_LN    XMRSTLN, XMINVNP    LN, VDDA, LNB
RESET_LP    XMINVPP, XMRSTLP    LPB, VDDA, LP
NOR_Q_N     XMQN1, XMQN2        VSS, Q, VSS
NOR_Q_P     XMQP1, XMQP2        VDDA, QPS, Q
NOR_QB_N    XMQBN2, XMQBN1      VSS, QB, VSS
NOR_QB_P    XMQBP2, XMQBP1      QB, QBPS, VDDA
NAND_N      XMCKNA, XMCKNB,     CLKIB, CKS, VSS, CLKI
            XMCKIN
NAND_P      XMCKPA, XMCKPB      VDDA, CLKIB, VDDA
CLEAR_N     XMCKBN, XMCLR       CLKCB, VSS, DEC
==========  ==================  ===============================

Devices of one diffusion must keep the same width, length and bulk. If a
resize breaks that, the script names the pair and stops.

Input pair
----------

XMPAIRP (A) and XMPAIRN (B) are split into four parts each, of a quarter of the
width and one finger. The lower row reads AABB and the upper row BBAA, so the
pair is a common-centroid cross-quad. Each row shares one diffusion, with TAIL
on the outer and middle strips and the drains (FN, FP) on the two strips
between. A device of one finger's size stands at each end of both rows on its
own diffusion, with source and drain on VSS. In the upper row these are dummies
with their gates on VSS too, so LVS drops them. In the lower row they are the
gate capacitors XMCAPN and XMCAPP of the schematic, each beside the half of the
pair that drives its net, with its gate on FN or FP. An end device sharing the
end strip would put its gate capacitance on TAIL.

The capacitors' gates are contacted at the lower of the two drain levels and
rise in Metal1 to the upper one, so FN and FP carry the same riser although
they cross on different levels, and each joins its net's Metal2 level. A
0.46 um Metal2 stub on FP's level balances the 0.04 fF that FN still picks up
from its level. Without the stub the drawn comparator had 0.17 mV of offset at
tt, and with a poly riser to each net's own level 0.25 mV.

Each drain strip runs to the level of its own net between the rows, where FN
and FP cross on two Metal2 levels. A drain that comes down from the upper row
steps outward before it drops, clear of the other net rising from the lower
row, so both nets have one short and one long stub. The middle TAIL strips are
joined in Metal1 on the axis, and the outer ones by a Metal2 bar across each
row. The gates of each half row meet on a poly bar below the lower row and
above the upper one. INP and INN leave the bars in Metal3 and cross below the
tail device.

XMTAIL stands upright under the axis, with TAIL facing the pair and its gate
contacted on both sides, so CLKI reaches it on the axis in Metal3.

Symmetry
--------

One femtofarad more on FN than on FP moves the offset by 5.5 mV
(comparator_offset at tt on the schematic with a 1 fF cparasitic added on FN),
and an unequal coupling from CLKI onto FN and FP kicks them apart when the
evaluation starts. The right half (FN, LN, LNB, QB) and the left half (FP, LP,
LPB, Q) are therefore drawn as mirror images, with each device and net
exchanged for its partner. Where two partners cross, they must use different
levels, and the levels are chosen so that the difference cancels:

- Between the latch rows, LN and LP cross on two levels. Each crossing is in
  Metal2 on one side of the axis and in Metal3 on the other, so LN and LP never
  run side by side in one metal, and the two are still mirror images. A level
  within about 1 um of the PMOS row and its well picks up more capacitance than
  one further down (0.95 fF more on LN with 0.34 um to spare, none with
  1.14 um), so the PMOS row stands 1.14 um above the upper level.
- Above the loads, FN and FP cross to the opposite load gates. Both gate pads
  sit on the upper level, so both nets have the same stubs. FN takes the upper
  level there and the lower one between the pair rows. With FN on the lower
  level at both places, CLKI coupled 0.036 fF more onto FN than onto FP and
  the systematic offset was 0.42 mV.
- CLKI, TAIL, the supplies and the well ties are symmetric about the axis as
  far as the resets and the tail device reach. The loads reach the supply
  outward only, so that no supply rail runs along the CLKI level.

The logic in the top two rows is not symmetric. Its nets reach FN, FP, LN and
LP only through the detectors and the inverters, which are.

Ports
-----

Every port has a pin and a label on the metal of the top cell.

=====  ======  ====================================================
Port   Metal   Place
=====  ======  ====================================================
INP    Metal3  riser right of the cross-quad
INN    Metal3  riser left of the cross-quad
CLKC   Metal2  pad between the clock NAND and the CLKCB inverter
Q      Metal2  drain of the SR latch PMOS, left of the axis
QB     Metal2  drain of the SR latch PMOS, right of the axis
VDDA   Metal3  riser at the right-hand well tie
VSS    Metal3  riser at the left edge
=====  ======  ====================================================

Results
-------

The figures come from the CI run of commit 187752c on 2026-12-26
(signoff/pleta_comparator.toml ended SIGNOFF PASS, and the comparator benches
of signoff/pleta.toml ran on the extracted layout), with the pair at
w=6.8u l=0.5u ng=4 and the trim array of spice/pleta_comparator.spice, unless
a figure names another run.

====================================  =========================================
Check                                 Result
====================================  =========================================
DRC, kit KLayout deck                 no violation
LVS (Magic and netgen)                88 devices, 16 ports match
Kit rules (``make kit-rules``)        no violation
Cell                                  14.19 um x 45.22 um, 641.4 um2
Planted fault (quad drain)            caught by LVS
====================================  =========================================

====================================  ==========  ==========  ==========
Bench                                 tt          ss_cold     ff_hot
====================================  ==========  ==========  ==========
comparator_delay at +-1 mV            5.3 ns      8.6 ns      4.5 ns
comparator_energy, middle trim code   148 fJ      122 fJ      266 fJ
====================================  ==========  ==========  ==========

The energy row of the specification is judged at tt (at most 150 fJ).

Before the trim array (CI run of commit a8e0df5, 2026-12-25) the wiring
capacitance per net, counted with its couplings, was 4.25 fF on FN
and on FP, 4.13 fF on LN and 4.16 fF on LP (difference 0.04 fF), 4.16 fF on
CLKI, 3.82 fF on DEC, 3.08 fF on DECB and 2.82 fF on TAIL. The systematic
offset was 0.07 mV at tt and 0.10 mV at ss_cold and 105 C. Before the gate
capacitors it was 0.015 mV at tt, with 3.44 fF on FN and on FP. With the trim
array at its middle code, the trip point without mismatch is 0.10 mV at tt, 0.16 mV at ss_cold and 0.02 mV at ff_hot
(the trim deck of the run above), and the extracted netlist holds
9.52 fF of wiring capacitance on FN and 9.56 fF on FP (counted with
their couplings), 4.17 fF on LN and on LP, and 65.3 fF in all.

The energy bench decides at +1 mV, so its figure also follows the systematic
offset, because a decision at a smaller net input takes longer. While the
layout was being drawn, a version with 0.83 mV of offset against the input
spent 124 fJ at tt, and one with 0.04 mV on nearly the same wiring spent
119 fJ. An energy figure is therefore only worth comparing with the offset
beside it.

Against the schematic, which carries no wire load, the drawn comparator
compares as follows (schematic figures from ``signoff sim --schematic`` on
2026-12-25):

==============================  ==========  ==========
Bench at the corner             Schematic   Extracted
==============================  ==========  ==========
comparator_delay, tt            3.9 ns      4.8 ns
comparator_delay, ss_cold       6.1 ns      7.6 ns
comparator_energy, tt           105 fJ      141 fJ
==============================  ==========  ==========
