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

The cure is a nodeset of 0.45 V on Y of both sides in the chain fixture, next to the one on the tank
nodes, which the fixture does not carry yet. Newton iteration then converges in 25 to 45 iterations to the
same point as gmin stepping (Y within 33 uV). The value must stay well below X less a threshold, because
at 0.6 V against X at 0.8 V M2 starts below threshold and the iteration fails again. The nodeset on the
tank nodes alone does not help. The only circuit change that cured
the iteration was opening the loop at M2's gate, and the gyrator cannot work that way unless M2's gate is
biased from a replica through a large resistor, with Z coupled to it by a capacitor and Y given its own
slow dc control. That costs a capacitor at Z and a second loop to fix a simulator problem, so the circuit
is left as it is.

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

The constant-gm reference gives 0.68 of its typical current at ss_cold, and the DAC and the core follow it,
so the highest code reaches only 406 MHz there. At ss_hot the degeneration grows faster with current than the
loss does, and every code pair above 342 MHz has an unloaded conductance under 0.1 mS. At ff_cold q = 7 is
unstable unloaded at the trimmed f0 code. These are the corner misses listed in the pending list, to be closed
with the corners.

Start-up bench and the start-up branch
--------------------------------------

With the start-up branch of the bias removed, the reference still starts from leakage, in 4.46 us at ss_cold
and sooner elsewhere, so the start-up row cannot tell whether the branch is there. A planted fault that drops
the branch would not be caught by it, so the planted circuit fault targets the Q-switch inverters instead. A
bench that starts the reference from its zero-current state is still to be written.
