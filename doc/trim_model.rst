Hand model of the two trims
===========================

The f0 DAC sets the core current, and with it gm1 and gm2. Over the DAC range the chain's f0 follows a power of
the core current,

.. math::

   f_0 = k \, f_{ref} \left( \frac{I}{I_{ref}} \right)^{p},
   \qquad I = s_b \, (28.5 + 1.02\,\mathrm{code}) \ \mu\mathrm{A}

where :math:`s_b` is the bias reference's current at the corner against typical, :math:`k` gathers the
transistors, the temperature and the MIM at a fixed current, and :math:`f_{ref}` = 308 MHz at
:math:`I_{ref}` = 28.5 uA. The exponent p = 0.633 is fitted to the typical survey between codes 0 and 31 at
q = 2. The Q trim moves f0 by a further 1 to 2 percent a code step, downwards as Rf rises, and the joint search
uses that to split the DAC steps of 1.2 to 1.8 percent.

The constants come from one run: the coarse surveys of the trim bench in the whole ``signoff run`` of the
first-cut schematics (all figures schematic, none extracted or from the model), with :math:`s_b` from the bias
cell's own operating points. The last column is from a later whole run, after the input stage's start-up fix
and with the search ranking pairs within 0.5 % of 434 MHz by their Q margin.

.. list-table:: Expected landing of each corner
   :header-rows: 1

   * - corner
     - :math:`s_b`
     - :math:`k`
     - code needed for 434 MHz
     - f0 at the end of the range
     - trim bench's choice
   * - tt
     - 1.00
     - 1.00
     - 20
     - inside the range
     - code 17, q 1, 0.41 % off
   * - ss_cold
     - 0.68
     - 1.04
     - 38
     - 403 MHz at code 31 (simulated 399 at q 2)
     - code 31, q 0, 6.0 % low
   * - ss_hot
     - 1.04
     - 0.81
     - 37
     - 409 MHz at code 31 (simulated 397 at q 2)
     - code 16, q 0, 21 % low: higher codes fall under the conductance floor
   * - ff_cold
     - 1.00
     - 1.19
     - 8.5
     - inside the range
     - code 8, q 4, 1.8 % off: the Q window and the conductance floor leave no closer pair

The model shows the same misses as the simulations. Two causes stand out. The constant-gm reference gives only
0.68 of its current at ss_cold while the core needs more current there, not less, and at ss_hot the devices
are slower at a given current, so that both slow corners need about code 37 of a 31-code range. At ss_hot the
degeneration also grows as the square of the current while the loss grows linearly, so that the codes that
would reach 434 MHz have an unloaded conductance below 0.1 mS. Both are corner work, and the rows stay in the
pending list until then.
