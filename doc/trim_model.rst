Hand model of the two trims
===========================

The f0 DAC sets the core current, and with it gm1 and gm2. The Q trim sets Rf, and with it the degeneration
that cancels the tank's losses. Both act on f0 and on the unloaded conductance Gu, so the trim bench searches
them jointly. The model below predicts where each corner lands before the search is run.

f0 trim
-------

The DAC sinks 26 base units and the binary code n from the core diode MPD, one unit being a tenth of the
bias reference's 10 uA. The X and Y sources of both sides mirror that diode at 5.9 and 5.3 times, so the core
takes about 23.4 times the DAC current. Over the DAC range the chain's f0 follows a power of the current,

.. math::

   f_0 = k \, (26 + n)^{p}

with p = 0.58 to 0.59 at every corner (a fit to the coarse survey of the trim bench at q = 4) and k
gathering the bias reference's current, the transistors, the temperature and the MIM at the corner. One code
step moves f0 by p / (26 + n), which is 2.0 % at the bottom of the range and 1.0 % at the top. The ±1 %
row therefore relies on the Q trim, which moves f0 by about 0.5 of a code step for each q step at every
corner, so that two admissible q codes split a DAC step.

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
     - 2.13
     - 32.2
     - 1.24
     - 29.9
     - 1.48 kOhm
     - 2.13 kOhm
   * - ss_cold
     - 2.33
     - 44.8
     - 1.71
     - 21.5
     - 1.72 kOhm
     - 2.33 kOhm
   * - ss_hot
     - 2.36
     - 35.1
     - 2.92
     - 26.3
     - 1.65 kOhm
     - 2.36 kOhm
   * - ff_cold
     - 1.91
     - 27.0
     - 0.56
     - 36.3
     - 1.29 kOhm
     - 1.91 kOhm

Near the landing of every corner, Gu moves by 2.5 to 2.9 times the change of the Rf conductance, so each q
step moves Gu by 60 to 100 uS. The steps are nearly equal because the branches are short rhigh bars whose
own capacitance stays small (doc "Design notes", Q trim steps). The rhigh branches spread more over process
than the rppd base (their sheet resistance runs from 1020 to 1700 Ohm against 234 to 286 Ohm), which makes g
smallest at the slow corners and largest at ff_cold.

The corner's window for Gu runs from 0.1 mS (stability, the common mode is not damped by the load) to the
value at which the loaded Q falls to 8, computed from the tank's effective capacitance (the susceptance
slope, about 1.3 Ct) and the load at that corner.

Landing table
-------------

The figures come from ``signoff sim`` of the core bench at each corner (schematic, the circuits of the commit
that introduced the rhigh branches, with the estimated wire loads then still in res_core). The admissible q
codes are those of the coarse survey, interpolated over f0 codes, whose f0 lies within 2 % of 434 MHz, whose
loaded Q lies within 8 to 20 and whose Gu is at least 0.1 mS.

.. list-table::
   :header-rows: 1

   * - corner
     - f0 code for 434 MHz (q = 0 to 7)
     - admissible q codes by f0 code
     - Gu at q = 7, trimmed code
     - Gu window
     - trim bench's choice
   * - tt
     - 9.7 to 14.6
     - 11: 3, 4; 12: 3 to 5; 13: 4, 5
     - 0.089 mS
     - 0.10 to 0.46 mS
     - code 12, q 4, 0.43 % off, Q 9.4
   * - ss_cold
     - 26.1 to 30.9 (q = 0 to 5)
     - 26: 0 to 2; 27: 0 to 3; 28: 1 to 3
     - -0.044 mS
     - 0.10 to 0.56 mS
     - code 28, q 2, 0.37 % off, Q 12.7
   * - ss_hot
     - 20.0 to 27.0 (q = 0 to 6)
     - 20: 0 to 2; 21: 0 to 3; 22: 1 to 3
     - -0.038 mS
     - 0.10 to 0.54 mS
     - code 21, q 1, 0.41 % off, Q 11.3
   * - ff_cold
     - 1.8 to 4.9
     - 4: 7; 5: 6, 7
     - 0.229 mS
     - 0.10 to 0.41 mS
     - code 5, q 7, 0.58 % off, Q 9.6

Every corner keeps at least three codes of f0 range beyond its landing, and every corner but ff_cold has
three or four admissible q codes at the f0 codes next to its target. At ff_cold the window is narrowest
(its bcs MIM lowers the tank capacitance and its bcs load raises the load's conductance), and only q = 6 and
q = 7 fit, at f0 code 5. At ss_cold and ss_hot q = 6 and q = 7 are undamped at the trimmed code. These codes
are outside every slow corner's window, and the datasheet's damped code region lists them.

Gu at q = 7 falls by about 40 uS for each f0 code above the trimmed one at ff_cold. Over the 20 mismatch
samples of the stability row at ff_cold, Gu at q = 7 at each sample's trimmed code ran from 0.22 to 0.27 mS
(a standard deviation of about 17 uS), so the trimmed code and one code above it keep Gu above 0.1 mS plus
three standard deviations.
