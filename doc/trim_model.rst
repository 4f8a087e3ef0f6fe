Hand model of the two trims
===========================

The f0 DAC sets the core current, and with it gm1 and gm2. The Q trim sets Rf, and with it the degeneration
that cancels the tank's losses. Both act on f0 and on the unloaded conductance Gu, so the trim bench searches
them jointly. The model below predicts where each corner lands before the search is run.

f0 trim
-------

The DAC sinks 27 base units and the binary code n from the core diode MPD, one unit being a tenth of the
bias reference's 10 uA. The X and Y sources of both sides mirror that diode at 5.9 and 5.3 times, so the core
takes about 23.4 times the DAC current. Over the DAC range the chain's f0 follows a power of the current,

.. math::

   f_0 = k \, (27 + n)^{p}

with p = 0.57 to 0.62 over the corners (a fit to the coarse survey of the trim bench at q = 4) and k
gathering the bias reference's current, the transistors, the temperature and the MIM at the corner. One code
step moves f0 by p / (27 + n), which is 2.1 to 2.3 % near the bottom of the range and 1.0 % at the top. The ±1 %
row therefore relies on the Q trim, which moves f0 by 0.6 to 0.9 of a code step for each q step, so that two
or more admissible q codes split a DAC step.

Q trim
------

Rf is a fixed rppd base R_a across which three rhigh branches of 1, 2 and 4 times a unit conductance are
switched in. A high pin opens its branch, so

.. math::

   R_f(q) = \frac{1}{G_a + (7 - q)\, g}, \qquad g = \frac{1}{R_1 + R_{on}}

where R_1 is the single-unit branch and R_on the on-resistance of one 2u switch finger. The larger branches
are built from two and four fingers, so R_on keeps the same share of every branch. The values below are the
kit's resistors and switch at each corner's supply and temperature, with the switch held at the Y and Z level
of that corner (operating points of single devices, schematic models).

.. list-table::
   :header-rows: 1

   * - corner
     - R_a (kOhm)
     - R_1 (kOhm)
     - R_on (kOhm)
     - g (uS)
     - Rf at q = 0
     - Rf at q = 7
   * - tt
     - 1.85
     - 28.6
     - 0.87
     - 34.0
     - 1.29 kOhm
     - 1.85 kOhm
   * - ss_cold
     - 2.02
     - 39.6
     - 1.19
     - 24.5
     - 1.50 kOhm
     - 2.02 kOhm
   * - ss_hot
     - 2.06
     - 31.1
     - 2.86
     - 29.4
     - 1.45 kOhm
     - 2.06 kOhm
   * - ff_cold
     - 1.66
     - 23.9
     - 0.47
     - 41.0
     - 1.13 kOhm
     - 1.66 kOhm

Near the landing of every corner, Gu moves by 2.2 to 2.8 times the change of the Rf conductance, so each q
step moves Gu by 45 to 100 uS on the drawn core. The steps are nearly equal because the branches are short rhigh bars whose
own capacitance stays small (doc "Design notes", Q trim steps). The rhigh branches spread more over process
than the rppd base (their sheet resistance runs from 1020 to 1700 Ohm against 234 to 286 Ohm), which makes g
smallest at the slow corners and largest at ff_cold.

The corner's window for Gu runs from 0.1 mS (stability, the common mode is not damped by the load) to the
value at which the loaded Q falls to 8, computed from the tank's effective capacitance (the susceptance
slope, about 1.3 Ct) and the load at that corner.

Landing table
-------------

The figures come from ``signoff sim`` of the core bench at each corner on the drawn core (extracted,
capacitance only), with the Rf base and branches of this page. The admissible q codes are those of the coarse
survey, interpolated over f0 codes, whose f0 lies within 2 % of 434 MHz, whose loaded Q lies within 8 to 20
and whose Gu is at least 0.1 mS.

.. list-table::
   :header-rows: 1

   * - corner
     - f0 code for 434 MHz (q = 0 to 7)
     - admissible q codes by f0 code
     - Gu at q = 7, trimmed code
     - Gu window
     - trim bench's choice
   * - tt
     - 9.0 to 14.0
     - 10: 2 to 4; 11: 2 to 5; 12: 4, 5
     - 0.003 mS
     - 0.10 to 0.55 mS
     - code 12, q 5, 0.04 % off, Q 13.6
   * - ss_cold
     - 26.1 to 29.9 (q = 0 to 4)
     - 26: 0 to 2; 27: 0 to 3; 28: 0 to 3
     - -0.023 mS
     - 0.10 to 0.62 mS
     - code 27, q 1, 0.11 % off, Q 12.3
   * - ss_hot
     - 19.9 to 27.9 (q = 0 to 6)
     - 20: 0 to 2; 21: 0 to 2; 22: 1, 2
     - -0.060 mS
     - 0.10 to 0.62 mS
     - code 21, q 1, 0.44 % off, Q 13.2
   * - ff_cold
     - 0.6 to 3.9
     - 3: 6, 7; 4: 6, 7
     - 0.266 mS
     - 0.10 to 0.46 mS
     - code 3, q 6, 0.12 % off, Q 8.5

The table was taken with the Rf base of 1.86 kOhm and a DAC base of 29 units. The DAC base is now 27 units, so
each f0 code of the table gives the same core current two codes higher on the present DAC. The Rf base is now 1.71 kOhm for the ring-down at ff_cold with
wcs passives (design notes), which raises Gu at every q code by about 0.1 mS. The sign-off run of ``.ci/run`` on
commit f9b54a3 trims to code 12, q 6 at tt (0.44 % off, Q 13.0), code 27, q 3 at ss_cold (0.25 %, Q 13.0),
code 20, q 2 at ss_hot (0.28 %, Q 12.1) and code 3, q 7 at ff_cold (0.38 %, Q 8.4), with Gu at q = 7 of 0.107,
0.033, 0.010 and 0.381 mS at the trimmed codes. At ff_cold only q = 7 now lies inside the window.

Every corner keeps at least two codes of f0 range beyond its landing, and every corner has at least two
admissible q codes at the f0 codes next to its target. At ff_cold the window is narrowest (its bcs MIM lowers
the tank capacitance and its bcs load raises the load's conductance), and only q = 6 and q = 7 fit. At both
slow corners q = 6 and q = 7, and at tt q = 7, are undamped or nearly so at the trimmed code. These codes are
outside those corners' windows, and the datasheet's damped code region lists them.

The drawn core moved every landing. Its wiring adds about 35 fF at Y, 31 fF at Z and 146 fF at each tank node
against the 10 to 20 fF estimated on the schematic, which raised x and lowered Gu by 0.2 to 0.3 mS at every
corner and moved f0 down by about four codes. The Rf base and branches and the DAC base were set again on the
extracted core (design notes, trims on the drawn core).

Gu at q = 7 falls by about 40 uS for each f0 code above the trimmed one at ff_cold, so the stability row at
ff_cold judges the trimmed code and both neighbours at q = 7 on every mismatch sample. Over its 20 samples on
the drawn core, Gu at q = 7 at each sample's own trimmed code ran from 0.18 to 0.28 mS (a standard deviation of
26 uS), and the envelope ratio from 0.06 to 0.39.
