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

Every operating point of the chain needs ngspice's dynamic gmin stepping, about 550 iterations and 0.4 s,
while each leaf alone converges in 20 to 50 iterations. The DC loop of the gyrator (M1, Y, Z, M2, X, G1) has a
high gain. A node set on the tank nodes cures it for res_core alone but not in the chain, and removing any one
other block does not cure it either. The operating point dominates the trim search, so the search now reads
both modes of the unloaded conductance from one current injected into tankp, which halves the analyses per
code pair, and surveys five f0 codes at every q code before fine sweeps near the target. The cause is still
open.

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
