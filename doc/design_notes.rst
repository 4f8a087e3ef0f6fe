Design notes
============

Each design failure met while building the chain is kept here with its cause and its fix, or the reason it is
still open. Figures come from schematic simulations at the corner named.

Loss at Y multiplied at the tank
--------------------------------

The first one-side prototype of res_core, with an uncascoded M1 (100u/0.5u) and ideal bias currents, had an
unloaded conductance of +1.15 mS at tt however Rf was set. The output conductance of M1 at 0.23 mA and
0.3 V is about 0.23 mS, and a conductance at Y reaches X about 13 times larger with C1/C2 near 3 (nodal
solution of the degenerated gyrator, which gives -0.86 mS with no loss at Y and +1.59 mS with 0.23 mS).
M1 is now cascoded (100u/0.3u, gate from a weak diode), and so is the Y source. The core bench prints the
resulting Y conductance (``g_y_us``, about 33 uS at tt).

Cascode bias in triode
----------------------

The first cascode gate came from a 2u/0.5u diode and sat at 0.35 V, which left M1 at 18 mV of drain voltage
and the loop far from its design point. The diode is now 0.5u/2u, so vcas is about 0.56 V at tt and M1 keeps
about 0.2 V.

Operating point of the chain
----------------------------

Every operating point of the first chain needed ngspice's dynamic gmin stepping, about 550 iterations and
0.4 s, while each leaf alone converged in 20 to 50 iterations. Part of the cause was the start-up state of
gm_in described below. With M4's gate back at vcm, the chain at codes 0 and 0 does not converge by plain
Newton iteration even with 1000 iterations allowed, and with the fix it converges in 100 to 150 (tt).

The rest of the cause is the dc loop of each gyrator (X, R_A to G1, M1 and its cascode to Y, Rf to Z, M2
back to X). Y sits between two cascoded current sources and Z carries no dc current, so the loop alone
defines both. The kit's PSP transistors are loaded as compiled Verilog-A, which limits no Newton step.
From the default start, Newton iteration passes through a state in which M2 is cut off. X then rises to
1.18 V, G1 to 0.73 V and M1 drops into triode, and Y and Z, with the loop open, jump between 0.85 V and 1.35 V
on alternate iterations. At tt with codes 17 and 1 the iterates leave the supply range and reach NaN at
iteration 768, so any further iterations are wasted. Whether an iteration falls into that state
depends on the codes and the corner in no regular way (tt 31/0 converges in 106 iterations, tt 1/0 does
not converge). The table gives the runs, made on the schematic with scratch copies of the chain deck and
plain Newton iteration (itl1 = 3000, with gmin stepping, source stepping and ngspice's transient operating
point turned off).

.. list-table::
   :header-rows: 1

   * - change to the chain deck
     - code pairs converged (of 8)
     - iterations
   * - none
     - 2
     - 147, 1480
   * - bias outputs, cascode gates, icore diode or level shift replaced by ideal sources
     - 1 or 2
     - 150 to 1813
   * - 100 kOhm to 3 MOhm from Y to vss, or from Z to a 0.45 V source
     - 1 to 3
     - 56 to 1533
   * - Y source without its cascode, or M1 without its cascode
     - 3 or 4
     - 50 to 248
   * - M2's gate held at 0.446 V (loop open at dc)
     - 8
     - 38 to 47
   * - nodeset of 0.3 V or 0.45 V on Y of both sides (Z optional)
     - 8
     - 25 to 45
   * - nodeset of 0.45 V on Z of both sides
     - 8
     - 31 to 65
   * - nodeset of 0.6 V on Y and Z
     - 1
     - 117

The code pairs were tt 0/0, 1/0, 0/1, 0/4, 15/3, 17/1, 31/7 and ss_hot 15/3 (f0 code/q code). At ss_hot,
plain Newton iteration with 3000 iterations allowed converges at every pair tried (57 to 1480 iterations,
133 at 31/7). The default limit of 100 iterations is too few, so gmin stepping starts there as well.

The chain has only one dc equilibrium. A transient from a 200 ns supply ramp (loaded, trapezoidal
integration, 46 ps maximum step, 3 us) settles at tt with codes 17 and 1 to the operating point within
2 uV at every node. At ss_hot with codes 31 and 7 the loaded chain oscillates differentially at 374 MHz and
100 mV peak to peak across the tank. Every node's mean over the last 100 ns is within 2.0 mV of the
operating point (Y, tank, G1 and Z the largest). icore, vcas, vbpc, the bias and gm_in nodes are within
0.08 mV. A transient from the operating point with a 1 mV kick grows into the same oscillation within
200 ns, so the equilibrium itself is unstable at that code pair, which the trim never picks (it picks 16
and 0 at ss_hot).

The cure is a nodeset on Y of both sides in the chain fixture, next to the one on the tank nodes. With 0.45 V,
Newton iteration converged in 25 to 45 iterations to the same point as gmin stepping (Y within 33 uV). The value
must stay well below X less a threshold, because at 0.6 V against X at 0.8 V M2 starts below threshold and the
iteration fails again. The fixture now sets 0.35 V, near Y's level at the four corners after the level-shift
change (0.28 to 0.42 V), and the trim surveys at tt and ss_hot then ran with no gmin stepping at all. The
nodeset on the tank nodes alone does not help. The only circuit change that cured the iteration was opening the
loop at M2's gate, and the gyrator cannot work that way unless M2's gate is biased from a replica through a
large resistor, with Z coupled to it by a capacitor and Y given its own slow dc control. That costs a capacitor
at Z and a second loop to fix a simulator problem, so the circuit is left as it is.

Input stage off after power-up
------------------------------

The tone bench, which starts from the supply ramp, showed 0.06 mV at the output during the burst and the
inputs of gm_in at 0.03 V. The gate of gm_in's reference cascode M4 sat at the input common mode vcm, which
gm_in's own reference sets, so the reference and its cascode formed a loop with a state of zero current, and
the ramp left it there. M4's gate now goes to vdd. The burst then passes at 3.5 mV differential at the output (tt).

Ring-down frequency read 1.5 % low
----------------------------------

With the input stage fixed, the ring-down at tt read 427.3 MHz against an AC peak of 432.2 MHz. The ring was
timed by its rising crossings through the mean of the window, and the mean of a decaying ring is weighted to
its start, so the late small cycles crossed a level that was no longer their centre. Cycle by cycle through
the rest level the ring ran at 431.7 MHz, which is the damped frequency of a pole at 432.2 MHz with Q 9. The
measurement now times the rising zero crossings of the slope, which carries neither the rest level nor a bias
from the decay, over the second to tenth cycle after the burst, while the ring is well above the
simulator's floor. A test with a ring of Q 9 on a rest level catches the old reading (1.1 % off).

Trim range at the slow and fast corners
---------------------------------------

In the first chain the constant-gm reference gave 0.68 of its typical current at ss_cold, and the DAC and the
core followed it, so the highest code reached only 406 MHz there. At ss_hot every code pair above 342 MHz had an
unloaded conductance under 0.1 mS, and at ff_cold q = 7 was unstable unloaded at the trimmed f0 code. The f0
DAC was centred about 13 % low in f0 (tt at code 20). Its base is now 26 units instead of 28 and the core diode
MPD is 34u instead of 40u, which scales the core current by 1.18 at a given code and lowers the base by two
units. The core bench then lands ff_cold at f0 code 5, tt at 12, ss_hot at 21 and ss_cold at 28 (schematic,
``signoff sim`` of the core bench at each corner), which leaves four codes of range at the bottom and three at
the top.

Q trim steps
------------

The first Q trim shorted three series segments of Rf (173, 330 and 681 Ohm) with 10u/0.13u switches. Their
on-resistance (84 Ohm at ff_cold to 194 Ohm at ss_hot) was comparable to the smallest segment, so the steps
alternated in size, and q = 7 was below zero at every corner. Four layouts of the trim were simulated before one
held at every corner. The figures are schematic, from scratch copies of the chain's netlist and later from
``signoff sim`` of the core bench.

1. Series segments of 132, 264 and 528 Ohm, each shorted by a switch whose width followed the segment's
   conductance (60u, 30u and 15u), so that the on-resistance kept one share of each segment. The gate and
   junction capacitance of the wide switches, about 120 fF at the smallest segment, sat inside Rf, and Gu was
   no longer monotonic in the code (tt: 0.83, 0.79, 0.43 and 0.67 mS for q = 1 to 4). Rejected.
2. Rf as a fixed rppd across which three branches of 1, 2 and 4 times 31 uS are switched in, each branch an
   rppd 0.5 um wide with its switch at the Z end. A high pin opens its branch, so q = 7 is still the largest
   Rf, and a switch in series with a branch of several kOhm needs no width. The steps were equal at tt and
   ff_cold but alternated at the slow corners (ss_hot: 60, 85, 49, 82, 33, 62 and 6 uS), and q = 7 held the
   smallest Gu at ss_hot by only 6 uS. With ideal resistors in place of the branch rppd the same run gave
   smooth steps from 83 down to 41 uS, so the cause was the capacitance of the long branch resistors (62 um for
   32 kOhm). An open branch left an RC line hanging on Y, whose conductance appears about eight times larger at
   X.
3. The switch between two halves of each branch, so that an open branch leaves half a line on each side.
   Gu fell by 0.13 mS at ss_hot and q = 7 no longer had the smallest Gu there (-9 uS). Rejected.
4. The branches in rhigh, five times shorter for the same resistance (9.9, 4.9 and 2.4 um), with the switch
   at the Z end and the switches built from 2u fingers (one, two and four), so that the on-resistance keeps
   one share of each branch. The steps are now smooth at every corner (tt 75 to 90 uS, ss_hot 33 to 75 uS,
   ff_cold 93 to 107 uS), and q = 7 has the smallest Gu with at least 33 uS to spare. This is the drawn
   design. The negative temperature coefficient of rhigh (about -2300 ppm/K) raises the branch conductance at
   85 C, which lifts Gu at ss_hot where the plan expected the curve to need it.

The base Rf (2.14 kOhm) and the branch step (31 uS) were set from a sweep of a continuous Rf at every corner:
Gu must lie between 0.1 mS and the corner's own bound for a loaded Q of 8, and the union of those windows over
the four corners runs from about 0.47 mS of Rf conductance (ff_cold, Gu near 0.2 mS at q = 7) to about
0.69 mS (ss_hot). The hand model of the two trims gives the landing table.

Trims on the drawn core
-----------------------

The first drawn core, simulated extracted in the chain, lowered Gu by 0.2 to 0.3 mS at every corner and moved
f0 down by about four codes, so that both slow corners kept only q = 0 (f0 1.8 % and 1.3 % off) and ff_cold
kept 0.05 mS at q = 7. The wiring puts about 35 fF on Y and 31 fF on Z, where the schematic carried 10 fF
estimates, and a capacitance at Y raises x almost in proportion because C2 is the smaller of the two
capacitors of the degeneration. A run of the block bench on the schematic at ss_hot gave the cost of 10 fF a
side: 0.041 mS of Q span at Y, 0.047 to 0.065 mS at the node between a branch resistor and its switch, 0.009 mS
at Z or W, and almost nothing at the tank, G1 or the Y cascode node. The layout was reworked for those nodes
(doc "Resonator core layout"), which left Y at 35 fF.

The trims were then set again on the extracted core, three times:

1. Rf base 1.91 kOhm and branches of 47 uS. Every corner had at least three admissible q codes, but a q step
   now moved f0 by 1.45 % at tt, nearly the 1.5 % of a DAC step, so every reachable pair fell on one lattice
   of 1.5 % and the best admissible pair at tt was 0.69 % off.
2. Rf base 1.86 kOhm, to lift Gu at q = 7 at ff_cold from 0.15 mS to 0.26 mS, with the same branches. The
   f0 lattice stayed.
3. Rf base 1.86 kOhm and branches of 35 uS (rhigh 8.72, 4.31 and 2.11 um). A q step now moves f0 by 0.6 to
   0.9 of a DAC step, so the pairs interleave, and the trim lands within 0.44 % at every corner with the
   admissible q codes of the landing table. This is the drawn design. A base of 1.71 kOhm was tried later and
   not adopted (section Ring-down at ff_cold with wcs passives).

The DAC base went from 26 to 29 units at the same time, which put ff_cold at code 3 and ss_cold at 27. It is 27
units now, which puts ff_cold at code 5 and ss_cold at 29 (design review, D8). The
figures are ``signoff sim`` of the core bench at each corner, extracted core, capacitance only.

Level shift at ss_hot
---------------------

R_A was drawn 0.5u x 38u (about 19.6 kOhm) against a comment of 15 kOhm. With the core current of ss_hot
(1.4 times typical at its trimmed code) it lifted V(X) to 0.94 V, which left the X source 0.14 V against a
saturation voltage of 0.18 V. R_A is now 0.5u x 31.84u (16.5 kOhm, 0.34 V at 20.8 uA at tt). The operating
points at the trimmed codes are below (schematic, op of the chain fixture).

.. list-table::
   :header-rows: 1

   * - corner
     - VGS1
     - shift
     - V(X)
     - X source VSD (VDSAT)
     - M1 VDS (VDSAT)
     - M1 cascode VDS (VDSAT)
   * - tt, 1.2 V
     - 0.446
     - 0.340
     - 0.786
     - 0.414 (0.150)
     - 0.194 (0.135)
     - 0.182 (0.129)
   * - ss_cold, 1.08 V
     - 0.530
     - 0.261
     - 0.791
     - 0.289 (0.130)
     - 0.154 (0.111)
     - 0.126 (0.111)
   * - ss_hot, 1.08 V
     - 0.471
     - 0.391
     - 0.862
     - 0.218 (0.180)
     - 0.265 (0.145)
     - 0.153 (0.152)
   * - ff_cold, 1.32 V
     - 0.416
     - 0.303
     - 0.719
     - 0.601 (0.127)
     - 0.146 (0.123)
     - 0.199 (0.111)

Every device of the stack is at or above its saturation voltage, with the least room for the M1 cascode at
ss_hot and ss_cold. Lowering X further would take that room from the cascode, because Y follows X down by
VSG2.

Ring-down read while the input stage settles
--------------------------------------------

With the trims closed, the tone bench at ss_cold read a ring-down 1.10 % above 434 MHz while the AC peak of
the same code pair was 0.46 % above it. The tank's own AC peak agreed with the output's (436.0 MHz), so the
transient did not run at the operating point. The input stage's common-mode level vcm was still rising during
the burst (0.62 V at 600 ns against 0.77 V settled), and the tank sat 8 mV above its settled level. The burst
now starts 3 us after the supply ramp, inside the 5 us that the start-up rows allow.

The wait was later stepped more coarsely to save CPU time. Left to the truncation error alone, with steps of
about 62 ns, the trapezoidal rule rang from step to step on the core's yp node by 4 mV and growing, and the bench's
settle check failed at ss_cold. The wait is held to steps of 1.4 periods, where that ringing decays to nanovolts.
A first run of the same deck up to the burst must show every watched node (outputs, tank, inputs, bias nets, yp
and yn, gm_in's tail, pbias and vcm) within 1 mV of its level at the burst for 0.5 us or longer, and the figure's
own run must hold them there over the 20 cycles ahead of the burst, or the bench fails. The input inp settles last
at every corner, at 1.31 to 1.93 us (tone bench, ``signoff sim`` on f444aac).

Start-up from the zero-current state
------------------------------------

With the start-up branch of the bias removed, the first reference still started from leakage, in 4.46 us at
ss_cold and sooner elsewhere, so the supply-ramp start-up row could not tell whether the branch was there. The
start-up row is now backed by a bench that starts the reference from its zero-current state with the
supply already up. A bench NMOS (10u/0.13u) clamps the loop node to vss for 2 us, its gate driven through
1 kOhm, and is then released. The row ``startup_from_zero`` takes the time until the reference current is
within 2 % of its final value and allows at most 1 us. A reference that never leaves its held level reads
the whole 10 us window, because a band around a near-zero final value would otherwise pass at once.

While the loop node is clamped the branch already pulls pg down to about 0.53 V (ff_cold), so the
reference overshoots on release and the 2 % time is set by the recovery of pg through the M4 diode. The
schematic figures below come from ``signoff sim`` of the bench at each corner, with the planted fault
``startup_branch_dropped`` applied to a scratch copy for the second line.

.. list-table::
   :header-rows: 1

   * - case
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - with the branch
     - 0.37 us
     - 0.40 us
     - 0.36 us
     - 0.35 us
   * - branch removed
     - 3.0 us
     - not started in 10 us
     - 1.63 us
     - 5.5 us

Leakage alone starts the reference fastest at ss_hot, which sets the 1 us limit between the two lines.
With the longer mirror below, the supply-ramp row also sees the missing branch at ss_cold (39.6 us), but
not at the other corners.

Bias output compliance
----------------------

The first mirror (16u/2u PMOS) lost 4.51 % of its output current at ff_cold as an output moved from 0.3 V
to vdd - 0.25 V. Every mirror device (M3 to M8) is now 32u/4u, so the width over length and the overdrive
are kept. R1 was shortened from 51 um to 50.8 um because the longer mirror moved the outputs to 9.91 to
9.94 uA at tt. In the chain's operating point at tt (f0 code 17, q code 1) the four outputs now read 9.96
to 9.99 uA. The row ``bias_compliance`` allows at most 3 %. The bench forces all four outputs from one
source and prints the worst loss. The figures below are schematic figures from ``signoff sim`` of that bench
at each corner.

.. list-table::
   :header-rows: 1

   * - mirror
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - 16u/2u (first cut)
     - 3.75 %
     - 3.71 %
     - 3.26 %
     - 4.51 %
   * - 32u/4u
     - 2.42 %
     - 2.37 %
     - 2.16 %
     - 2.89 %

Lengthening the mirror does not reach 1.5 %. At ff_cold the loss was 2.24 % at L = 6 um and 1.87 % at
L = 8 um, and a wider device at 4 um (48u/4u) gave 2.94 %. About half of the loss falls in the last
0.25 V below the top of the range, where the output device leaves strong saturation, so a longer channel
helps less there. A cascode would need two saturation voltages inside 0.25 V at ss_cold, so it was not
tried. The gate area on pg is four times the first cut's, which slows the recovery after the start-up
kick, and the bias loop gain stays at 0.46 to 0.48.

Buffer current at the hot corners
---------------------------------

Each buffer sink has 41 fingers of 3u/1.5u and mirrors one 10 uA bias output through a diode of one such
finger, so the two sinks draw about 0.82 mA at typical. The constant-gm current rises with temperature, and
the ratio is set by the hottest crossing, not by typical. The first cut mirrored at 60 to 1 and drew 1.25 mA at
ss_hot, over the buffer's 1.2 mA block budget. A ratio of 57 held ss_hot but not the crossing of ff, 1.08 V and
85 C, where the bias current rises to 12.2 uA with typical passives and 14.1 uA with bcs passives and the
buffer drew 1.42 mA and 1.65 mA. At 41 fingers the crossing runs read 1.17 mA at that crossing with bcs
passives and at most 1.12 mA at the others (crossing runs, results).

Tuning controller count window and floor range check
----------------------------------------------------

The tuning controller as first written held its count gate high for window_cycles + 1 clocks, because the
window timer ran down to 0 after being loaded with window_cycles. Every count came out 0.125 % high with a
window of 800 clocks, about 2.7 counts at 434 MHz, which moved the choice between two neighbours towards the
lower code. The logic bench on that version chose code 10 for a target nearer code 11 at all four corners of
the model's provisional table (failures 1, 2, 1 and 1 at tt, ss_cold, ss_hot and ff_cold). The gate now
closes after exactly window_cycles clocks.

The same version raised range_error whenever the floor code read above the target on its second window. A
floor code is found from a count at or below the target, so a floor above code 0 can read one count over it
on the next window through quantisation alone. At ss_cold a target of 1612 counts (322.4 MHz) ended at code
8 with range_error. Only code 0 reading over the target is out of range now.

The filter code also reset to 16, which applied an unfinished code to the filter until the first search
ended. At ff_cold and the highest Q that code oscillates unloaded (design review, R2), so the filter code now
resets to 0.

Model of the core from block benches
------------------------------------

The model takes no figure from the chain. The model bench runs three block benches at its corner, through the
corner header and the cells netlist that the sign-off tool hands over:

* the die as the top cell wires it, the DAC's output into the core's own diode MPD, for the core and
  level-shift currents at each f0 code used;
* res_core alone, extracted, fed those currents, with the q pins through 1 kOhm and the dc current that gm_in
  leaves in each tank. ngspice's ``show`` gives gm, gds, gmb and the charge matrix of every transistor on a
  side's net, the resistors' resistance with their contacts and the MIM capacitances; the wiring capacitances are read from the
  extracted netlist, and v(G1)/v(X) from an ac at 434 MHz with the tanks driven in antiphase;
* gm_in and the buffer, fed by the bias block, for their admittance at the tank's dc level, gm_in's dc output
  current, and their gain and noise over the noise band, and one finger of each noise device of the core at its
  own bias in a .noise deck for its channel-noise factor.

Each transistor's charge matrix is gathered onto the nodes of its terminals, and each node keeps its own row.
Two faults of the first cut are kept here. ngspice reports a transistor's values with its source where the
channel's source is, whichever way the netlist names it, and half of the M1C and MY2 fingers are named with
drain and source swapped. Taken by name, about 100 fF of gate charge landed at Y, and the model's f0 came out
16 % below the chain's at tt. The source of each role is now fixed by its role. Next, the charge matrix was made
symmetric by taking the mean of each pair of transcapacitances. A saturated M1C's drain charge follows its source
(cds of -1.8 fF for each finger), so the mean put half of that coupling in W's row, and the model's f0 lay 1.1 to
1.4 % below the chain's with v(W), v(Y) and v(Z) 3 to 5 % low. A deck of one M1 and one M1C finger matched
ngspice's own ac to 0.02 % with the rows kept apart, and the model now writes X to Z, Z to X, W to Y and Y to W
as four parameters. Its f0 then lies 0.20 to 0.78 % from the chain's at the four corners (``signoff sim
signoff/lorgyrotank.toml model`` on commit a3d305a, Rf base 1.86 kOhm, extracted core).

Every one of these decks places the die's five blocks in one order ahead of its own sources and meters, so that a
mismatch sample of the yield bench is one die (Trim yield with one die a sample, below).

What the model leaves out is printed by its bench: the G1 node's own loads, which the measured ratio carries,
the Y source's inner node (taken as ground under its cascode), couplings between different nodes of the two
sides (taken to ground) and the body capacitance of rppd and rhigh (about 2 fF an end). Three faults that held
its Q and noise off the chain's are described next.

Rf read without its contacts
----------------------------

The model took each resistor's conductance as 1 / r_ac from ngspice's ``show``. For the kit's r3_cmc resistors,
r_ac is the body alone, and the two end contacts add 35 Ohm to Rf's 1.67 kOhm base. An ac of that one rppd at
434 MHz conducts 1 / r_dc to 0.01 % (tests/test_core_block.py), so the model's Rf was 2.1 % low and each
rhigh branch 2.3 % low. With more degeneration current than the chain has, its f0 read 438.15 MHz against
435.90 MHz and its loaded Q 12.41 against 12.97 at tt (model bench on a72b3d4). With 1 / r_dc the same
parameters give 436.35 MHz and 13.19 (model bench on 0a9eca6).

Q-switch node merged into Z
---------------------------

A branch of the Q trim is an rhigh from Y to its node and a switch from that node to Z, and the model merged the
node into Z whenever the switch was on. The switch conducts less than its resistor, so the node follows Y. In an
ac of res_core alone at ff_cold, code 3, q = 7, the node a1 swung 3.345 V at 106.5 degrees per volt at the tank,
against 3.380 V at 116.3 degrees at Y and 1.576 V at 48.4 degrees at Z. About 13 fF of junction and overlap
capacitance therefore loaded Z in the model and Y in the circuit, and the model's unloaded conductance read
462 uS against the chain's 391 uS, with a loaded Q of 7.66 against 8.36. Each on branch node is now a node of its
own while the capacitances are gathered, and it is then eliminated at 434 MHz with its capacitances to ground, to
Y and to Z. This gives 408 uS, a loaded Q of 8.16 and an f0 error of 0.17 % (model bench on 1375513). The same
change moves tt by 1.6 uS, because its trimmed q = 6 leaves the largest branch off.

Noise sources left out of the model
-----------------------------------

The model's output noise read 248 uVrms against the chain's 311 uVrms at tt. It applied M1's NMOS
channel-noise factor of 0.72 to every device, and it left out gm_in, the buffer and the level shift. One finger
of each noise device, alone at its own bias in benches/channel_noise.sp, gives 1.17 to 1.20 for M2 and 1.38 to
1.46 for the X and Y current sources, which are PMOS, and 0.77 to 0.80 for the level shift's source. gm_in's
output noise (half the difference of its two output currents), the buffer's own output noise with the tanks
held, and the buffer's gain over 400 to 500 MHz now come from an ac and two .noise runs of the stage deck. R_A
and the level shift's source enter at G1 and reach M1's drain through the measured ratio. The model then reads
318.7 uVrms against 311.1 uVrms, with 51.5 uVrms from gm_in and 21.2 uVrms from the buffer (model bench on
1375513). The buffer's gain from the block deck, 0.8113 at the chain's f0, equals the chain's own.

Trim yield with one die a sample
--------------------------------

The yield bench ran each block deck of a mismatch sample on its own, and the kit draws each device's mismatch as
ngspice expands the deck. The bias of the current deck and the bias of the stage deck were therefore two draws,
and the DAC fed a copy of the core's diode that the die does not have. Toy decks under the kit's mismatch
sections show that a device's draws follow its position among the kit devices of the expanded deck, card by
card and depth first, whatever the wiring, and that a device placed after a block leaves it unchanged
(tests/test_blocks.py runs this in ngspice). Every block deck now places res_core, bias, f0_dac, gm_in and the
buffer in that order ahead of any other kit device, each wired as its measurement needs, and the bench fails
unless each block's drawn delvto and factuo agree in every deck of a sample and differ between samples. The
stage and current decks then hold the extracted core, and the yield bench costs 191 to 296 CPU-s a corner
against 86 to 164 before (sign-off runs of ``.ci/run`` on 6f88c8f and on 533faf6). The samples' order differs from the top cell's,
so a yield sample is not the chain's die of the same seed.

Damped region at tt
-------------------

The model's unloaded conductance at each code pair, read at the tank's own natural frequency, showed that at tt
q = 7 is damped only up to f0 code 7, while the trim lands on code 12. The stability bench at tt confirmed it on
the chain: unloaded and kicked at q = 7, the envelope ratio is 1.32 at code 11, 2.25 at code 12 and 3.33 at code
13, although the conductance read at 434 MHz is still 0.003 mS at code 12. The specification's ring-down row holds
only at ff_cold, where the trimmed code lies well inside the damped region. Nothing was changed. The damped region
of every corner is given in the datasheet, and the controller leaves the filter at code 0 until a search finishes.

Ring-down at ff_cold with wcs passives
--------------------------------------

The project row ringdown_wcs_passives kicks the unloaded tank at q = 7 at the trimmed f0 code and its
neighbours, at ff_cold with wcs rppd and MIM. wcs passives raise x = w Rf Cs, and the trim raises the core
current to restore f0, so the degeneration at q = 7 outgrows the losses a code or two above the trimmed one. On
the drawn core with the Rf base of 1.86 kOhm, q = 7 grows at codes 19 to 21 (envelope ratio up to 3.91),
although its conductance read at 434 MHz is 0.06 mS, because it rings at its own lower frequency.

The only change aimed at the row lowers the Rf base to 1.71 kOhm (rppd 2 x 12.92 um). The trim at ff_cold
(bcs) then takes q = 7 for a loaded Q near the floor of 8, because every resistor of the core moves with the
passive corner and the top of the static Q range is bounded by the wcs damping limit on one side and the loaded
Q of 8 at ff_cold on the other. The base was reverted once for the model's trim yield at ff_cold, which is a
stretch row, and is restored, because a met row is not given up for a stretch figure.

``make q-range`` searched the Rf base from 1.50 to 2.10 kOhm and C1 from 0.8 to 1.5 times its drawn value on the
block-bench model, at the four corners and at ff_cold with typical and wcs passives. With C1 as drawn, the window
lies near 1.80 kOhm in the model and has no width: q = 7 is damped with wcs passives below it, and the loaded Q at
ff_cold reaches 8 above it. A larger C1 moves x toward 1, which brings the q = 7 conductance of the bcs and wcs
corners together, but it lowers the loaded Q at ff_cold as well, so the window does not widen. The model's
conductance error of 20 to 45 uS is as wide as the window, so the chain decides, and the 1.71 kOhm base is the
design that the chain showed to hold every binding row and this one. The records under doc/records say what
each run of the row changed.

Fixture values read back by ngspice
-----------------------------------

The chain's test fixture is a plain deck whose source values are expressions of its parameters (codes, supply
and drive). Left to ngspice, the ring-down figures of the stability bench at ff_cold moved against the
fixture that wrote numbers directly, by up to 2 % in a small common-mode envelope ratio (sample 2, 0.0273 against
0.0279) and by 3e-4 in the worst ratio of sample 1, while every trim figure agreed to the last digit. numparam
prints a value with 16 digits, and ngspice reads a number by multiplying its digits by a power of ten, which
is not correctly rounded. 3.000000000000000e-05 (the kick current) is read one unit in the last place away
from 3e-05, and so are 5e-09, 3e-06, 2e-07 and 0.6 in their long forms. The benches now have the Python
evaluate each expression of the deck and write it with 6 digits, as the fixture did before, and only a hand
run leaves the expressions to ngspice. The zero-amplitude tone sources of the deck leave a ring-down
transient unchanged to the last digit, so they stay in every variant.

Tone left running after the burst
---------------------------------

The tone bench ends its 40-cycle burst with a second source per side, of opposite sign, started 40 periods
later. That start time is written with 6 digits (3.09217 us for 3 us and 40 periods of 434 MHz), 4.1 ps late,
so 1.1 % of the tone (56 uV differential at the source) keeps running at exactly 434 MHz through the
ring-down. The tone bench's own deck at tt (f0 code 12, q code 5, extracted core, the other blocks as
schematics), run again by hand with only the stop time written in full, read a ring-down of 433.224 MHz
(0.18 %) against 434.055 MHz (0.013 %) from ``signoff sim`` of the tone bench, and the same 433.224 MHz came
from the bench with the fixture's expressions left to ngspice. The burst amplitude (4.868 mV) did not change.
The stop time is now written in full (any fixture value that 6 digits do not hold is), and the tone bench
reads 0.18, 0.12, 0.11 and 0.40 % at tt, ss_cold, ss_hot and ff_cold (``signoff sim`` of the tone bench,
extracted core), against 0.01, 0.13, 0.32 and 0.43 % with the tone left running (run of 717fc8c).

Ring-down judged below an assumed floor
---------------------------------------

The stability bench took each mode's floor as 1e-3 of its own peak over cycles 2 to 11 and left a mode out
while both of its windows lay below it. In the sign-off run on 03a6801 every ff_cold sample took that path, so
the printed figure was a late-window peak over the first cycles rather than late over early. Two analytic rings
run through that code passed where they must fail: a differential mode growing 90-fold wholly below the floor
read 8.6e-4, and a differential mode doubling beside a decaying common mode read the common mode's 0.12. Both
are now planted cases in tests/cases and fail.

The floor is now the run's own numerical error. The same deck is run at reltol 1e-4, vntol 1e-8, abstol 1e-14
and half the maximum step, both runs are demodulated at the same ring frequencies, and the floor is the envelope
level of the first cycle at which they part by more than 10 %. At ff_cold with bcs passives, at the trimmed code 3, the differential envelopes part from cycle 82 at 0.72 nV and the common mode's from cycle 48 at 0.59 nV (bench ``ring_floor`` in the sign-off run of ``.ci/run`` on 533faf6). The 20 mismatch samples take a bound of 2 nV, which the ``ring_floor`` row holds to that floor, so their figures are upper bounds (datasheet, ring-down).

Rest-level drift read as a ring
-------------------------------

The window peak of the common mode read 1.7e-8 V over cycles 51 to 60 of the nominal ff_cold ring-down at code
3, which is a slow drift of the tanks' rest level after the kick, not a ring. Each cycle is now fitted with a
cosine and a sine at the ring frequency plus an offset and a slope, and the envelope is the fitted amplitude.
The ring frequency is searched once per block of ten cycles between 0.7 and 1.3 times 434 MHz, because the
unloaded tank at q = 7 rings up to 7 % away from 434 MHz (405 MHz at ss_hot on 03a6801). The same window reads 3e-10 V demodulated.

Unloaded conductance read at the loaded f0
------------------------------------------

The stability bench's scan read every q code's unloaded conductance at the trimmed pair's loaded f0. A q code
moves the tank's own resonance, so at ss_cold and ss_hot q = 7 read positive (0.033 and 0.010 mS on 03a6801)
while its unloaded ring-downs grew, ringing at 417 and 405 MHz. The scan now reads each mode where its
susceptance rises through zero and prints that frequency beside the conductance. In the sign-off run on 533faf6 q = 7 reads -0.067 mS at 417.6 MHz at ss_cold and -0.141 mS at 409.7 MHz at ss_hot (core bench), in line with those ring-downs. The ring-down, not
the scan, judges stability.

1 % shift interpolated across a doubling of the drive
-----------------------------------------------------

The shift bench doubled its drive from 4 mV until f0 had moved by 1 %, then interpolated the amplitude linearly
between the last two points. The shift grows about as the square of the drive, so a straight line across a
doubling reads low. At ss_cold it read 55.51 mV between 31.68 mV (0.343 %) and 63.37 mV (1.217 %), while a run
at 56.62 mV shifts f0 by 1.000 % (``signoff sim`` of the shift bench at ss_cold, before and after 470f8ab). The
bench now places each next amplitude where the shift law through its points puts 1 %, stops at a simulated
shift within 3 % of 1 %, and joins that point to its neighbour along the square law.
