Resonator core layout
=====================

The resonator core (res_core) is drawn by layout/res_core.tcl, one Magic script that places the kit's devices
with Magic's own generators and wires them with paint, vias and labels. ``make layout`` writes
build/layout/res_core.gds and then adds the nSD layer that Magic leaves out of its rhigh cells
(layout/rhigh_nsd.py). The rules bench of the main configuration (``python3 -m lorgyrotank.rules``) measures
LU.b and the wide-line spacing on that GDS, and layout/plot.py draws doc/res_core_layout.png from it.

.. image:: res_core_layout.png
   :width: 600

Floorplan
---------

The differential axis is the vertical centre line. Every row of matched transistors is centred on it, the
P side's own wiring runs on the left and the N side's on the right, and the shared bias devices sit at the
ends of the rows. From the top down the core holds:

- the X sources (MX), the Y sources (MY1) and the Y cascodes (MY2) in one vdd well, with the icore diode,
  the vcas source and the vbpc diode at the left end of the MY2 row and the three Q inverter PMOS at its
  right end;
- the M1 cascodes (M1C), the M1 devices and the level-shift sinks (MLS), then a row with the ils diode, the
  vbpc sink, the vcas diode and the Q inverter NMOS;
- the resistor bank (Rf base and rhigh branches of both sides) with the Q switches directly under the feet
  of their branch resistors;
- the M2 devices, each side in its own n-well at its tank node;
- the CLS and CT arrays across the bottom, with the RAP/RAN pair between the two CLS plates, C1 at the two
  sides and the three switch decoupling capacitors beside the rows.

The bounding box is 171.2 x 128.4 um. The CT capacitors at the outer corners set the width.

Matching
--------

M1, M1C, M2, MX, MY1 and MY2 each form one row in ABBA order, the P device split into its two outer cells
and the N device into the two inner ones, with a two-finger dummy at each end whose drain, gate and source
share one plate on the row's rail (vdd, vss, or for the M2 row vss in a well of its own). MY1 has 45 fingers a
side, so its P cells have 23 and 22 fingers and its N cells 22 and 23. The two wells of the M2 row hold the
outer P cells and the inner pair of N cells, and each well is tied to its own tank node.

The resistor bank interleaves the sides (R4P, R2N, R1P, RBN, RBP, R1N, R2P, R4N from left to right), so each
resistor has its mirror image about the axis and the sides alternate. RAP and RAN stand as a mirrored pair
between the CLS plates, next to the tank and g1 plates they connect. CT, C1 and CLS of the two sides are placed
mirror-symmetrically. The switch decoupling capacitors are shared and do not need a matched place.

Wiring
------

Each row connects its drains and sources through narrow M3 buses across the whole row, so that the P and N
buses have the same length. Vertical M4 tracks carry the core nodes between rows, the P side's at negative x
and the N side's mirrored: g1 at 1.5 um, the tank at 3.0 um, ymid and w sharing 4.5 um at different heights,
and z at 6.0 um. The y tracks run on M5 at 6.0 um. Capacitor top plates are reached on TopMetal1. vss comes
down two M2 trunks at 19.5 um to the bottom plates, and vdd joins the three PMOS rails at their ends.

The Q span of the core is very sensitive to capacitance at the a nodes (between a branch resistor and its
switch) and at y, and much less to capacitance at the tank, g1 or ymid. The wiring follows from that:

- the MY2, M1C, M1 and switch fingers keep their source and drain strips on Metal1 alone, and the M1 and
  switch fingers are contacted over their middle half, because full-length Metal1 and Metal2 strips couple
  drain to source by about 1 fF a finger;
- each Q switch stands upside down under the foot of its rhigh branch, and its drains are strapped on
  Metal1 straight into the resistor head, so that an a node carries 0.6 to 1.3 fF of wiring;
- the y buses of the two sides take the outer slots of their rows and the y lines over the bank stand
  2.6 um apart, because coupling between yp and yn costs twice its value in the differential mode.

Ports
-----

All ports are labelled on metal in the top cell.

======== ======= ==============================
Port     Layer   Place
======== ======= ==============================
vdd      Metal2  left end of the MX row rail
vss      Metal2  right vss trunk
tankp    Metal4  P tank track
tankn    Metal4  N tank track
q_0..q_2 Metal4  q tracks right of the rows
icore    Metal4  icore track left of the MX row
ils      Metal4  ils track left of the MLS row
======== ======= ==============================

Substrate ties and wide lines
-----------------------------

Every NMOS row has a substrate tie strip along its rail, and the strip of the bias row is also the nearest tie
of the Q switches. Every PMOS rail carries a well tie, and each M2 well has its own tie strip at its tank node.

Kit workarounds
---------------

- The generator's M2 gate bar sits 0.1 to 0.15 um from the drain strips of narrow or long fingers (M2.b),
  so every device is generated without gate vias and the script adds its own Metal1 extension, Via1 and M2
  bar 0.4 um above the poly contacts.
- The cap_cmim generator stops at 30 um unless its wmax and lmax are raised. The kit's rules set no upper
  size, so CT (31 um) and CLS (44 um) are drawn at the schematic's sizes with raised limits.
- The Metal2 heads of the 0.5 um resistors are under the 0.144 um2 Metal2 area (M2.d), so each head is
  extended.

Figures
-------

Figures from ``signoff run signoff/res_core.toml`` in the sign-off run of ``.ci/run`` on a fresh clone of
commit f9b54a3, on the drawn core with the Rf base of 1.71 kOhm and the 35 uS branches, extracted netlist with
capacitance only, and from the rules bench on the same GDS.

=========================================== ========================================
Figure                                      Value
=========================================== ========================================
DRC, kit KLayout main and maximal decks     0 errors
LVS, Magic and netgen                       match
Area (bounding box)                         21987 um2, 171.2 x 128.4 um
Wiring capacitance, all nets (pex)          856 fF
Tank nodes tankp / tankn                    146 / 149 fF
y nodes yp / yn                             36 / 35 fF
z nodes zp / zn                             31 / 31 fF
w nodes wp / wn                             32 / 32 fF
g1 node g1p                                 51 fF
a nodes a1 / a2 / a4 (P side)               0.6 / 0.9 / 1.3 fF
LU.b, farthest N+ from a tie                16.4 um (limit 20 um)
Wide-line spacing margin                    0.09 um (M2.e)
core_q_span at tt / ss_cold / ss_hot / ff   0.563 / 0.421 / 0.325 / 0.843 mS (at least 0.2)
=========================================== ========================================

The node capacitances are the sums of the extracted wiring capacitors on each net, read from the netlist that
the same run extracted.

Wiring and the Q span
---------------------

The Q span of the first drawn core, with the Rf base of 2.14 kOhm and 31 uS branches, failed the block row at
ss_hot (0.175 mS against 0.2). Without any wiring capacitance the extracted devices gave 0.340 mS there, so the
wiring cost the rest. On the schematic at ss_hot, 10 fF on each side lowered the span by 0.041 mS at y, by
0.047 to 0.065 mS at the a nodes and by about 0.009 mS at z or w, while the tank, g1 and ymid were almost free.
An earlier placement, with the resistor bank below all rows and the switches 30 um below their resistors, gave
about zero at tt and at both slow corners. The layout changes listed under Wiring brought the span to
0.175 mS, and the Rf base and branches set again on the extracted core (design notes, trims on the drawn core)
brought it to the figures above.
