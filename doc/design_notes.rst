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

Start-up from the zero-current state
------------------------------------

The start-up row is now backed by a bench that starts the reference from its zero-current state with the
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

The buffer's sinks mirror the constant-gm output at 60 to 1, and the constant-gm current rises with
temperature. At ss_hot the buffer drew 1.25 mA, over its 1.2 mA block budget. The sinks now have 57
fingers. In a scratch operating point of the chain (f0 code 17, q code 1) the buffer draws 1.14 mA at tt,
0.74 mA at ss_cold, 1.19 mA at ss_hot and 1.13 mA at ff_cold, and the outputs sit at 0.33 V at ss_cold,
which keeps the sink's VDS well above 0.15 V. The power bench at tt (``signoff sim``, schematic, trim codes 17
and 1 as before) reads 2.66 mW against 2.73 mW for the first cut, with f0 0.45 % off and a loaded Q of 8.9.

At the crossing of ff, 1.08 V and 85 C the bias current rises to 12.2 uA with typical passives and
14.1 uA with bcs passives, and the buffer draws 1.42 mA and 1.65 mA. A sink ratio that holds 1.2 mA there
(about 41) would take the buffer to 0.82 mA at tt, so the crossing is left open in the pending list.
