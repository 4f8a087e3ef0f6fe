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
gm_in described below: with M4's gate back at vcm, the chain at codes 0 and 0 does not converge by plain Newton
iteration even with 1000 iterations allowed, and with the fix it converges in 100 to 150 (tt, run by hand in a
scratch folder with the chain's own deck). With any f0 bit above the lowest or any q bit high, plain Newton
iteration still does not converge within 3000 iterations, and gmin stepping reaches the same point; that part
of the cause is still open, so the decks keep ngspice's default iteration limit. The operating point
dominates the trim search, so the search reads both modes of the unloaded conductance from one current
injected into tankp, which halves the analyses per code pair, and surveys five f0 codes at every q code
before fine sweeps near the target.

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
