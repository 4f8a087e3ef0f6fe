Design review
=============

The plan was reviewed before any design work by reviewers who had the specification, the locked rows, the
plan and the reference on degenerated gyrators, and nothing else. They worked cases by hand and by scripted
nodal arithmetic. Every finding below held for the plan and was fixed in it before the circuits were drawn.
A second reading of the plan added the cases marked S. Each row names the test or run that covers it, or
the part of the work that will.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The Q switches shorted their segments with the pin high, so q = 7 was the smallest Rf and the
       lowest Q. At ff_cold the stability row would have judged a stable code while q = 0 oscillated.
     - blocker
     - Each q pin drives an inverter in res_core. A high pin opens the switch and inserts its segment,
       so q = 7 is the largest Rf.
     - The stability bench scans the unloaded conductance over every q code at the trimmed f0 code and
       fails its run unless q = 7 is the smallest. The planted fault ``q_inverters_dropped`` wires the
       switch gates straight to the pins and must fail that bench.
   * - R2
     - The unloaded conductance falls by about 0.05 mS per f0 code above the trimmed one at q = 7, so
       codes far above the trim oscillate unloaded. The first bench ran codes 0, 16 and 31.
     - blocker
     - The stability row judges each sample's own trimmed f0 code and its two neighbours at q = 7.
       Codes far above the trim are stated in the datasheet as not for use unloaded.
     - Stability bench, row ``ringdown_unloaded`` (ff_cold, 20 mismatch samples, each trimming
       itself). The datasheet sweep of Gu over f0 codes is built with the datasheet.
   * - R3
     - A level-shift bypass of five times the gate capacitance passes only 0.83 of the tank voltage to
       M1, and the Miller term of Cgd1 advances its phase. f0 fell to 394 MHz with a best loaded Q of 6.
     - blocker
     - C_LS is sized from the gate admittance for v(G1)/v(X) of at least 0.93 with under 3 degrees.
       M1 is cascoded, which also removes the Miller multiplication of Cgd1.
     - Core bench figures ``g1_ratio`` and ``g1_phase_deg`` at every corner. The model row
       ``model_f0`` uses the ratio once the model is built.
   * - R4
     - A conductance at Y appears at X multiplied many times (about 13 at the drawn C1/C2 ratio, more
       than the plan's 8), so an uncascoded M1 kept the loaded Q below 5.
     - blocker
     - M1 and the Y source are both cascoded, the Y conductance is held near 30 uS, and Rf is set so
       that Gdg covers the whole loss.
     - Core bench figure ``g_y_us`` and the ``q_loaded`` row at every corner.
   * - R5
     - Switch gates tied to pins driven through 1 kOhm are no AC ground and add 0.2 to 0.6 mS at X.
     - major
     - Each switch gate is driven by its inverter and decoupled by 1 pF of cap_cmim.
     - Core bench figures ``gu_q0_ms`` to ``gu_q7_ms``, pins driven through 1 kOhm.
   * - R6
     - A fixed divider set V(X) at 1.5 VGS1, so at ff, 85 C and 1.08 V M1 entered triode on the
       troughs of the Y swing.
     - major
     - The level shift is a constant-gm current through R_A, which rises with temperature as VGS
       falls and holds V(X) near 0.85 V.
     - The crossing runs (ff at 1.08 V and 85 C among them), recorded with the corner closure. Not run
       yet; listed in the pending list.
   * - R7
     - The f0 DAC floor was above the current that ff_cold needs, and both trims ended at their stops.
     - major
     - The DAC spans 28 to 59 units of current, typical near code 15, and the search is joint.
     - Trim bench at every corner (row ``f0_error``) and the hand model of both trims
       (doc, "Hand model of the two trims").
   * - R8
     - The loaded-Q window was computed at typical Ct and load, so ff_cold with bcs MIM fell out of it.
     - major
     - The window is computed at each corner from that corner's own effective tank capacitance and load.
       The search reads the loaded Q from the -3 dB bandwidth of the chain.
     - Trim bench at every corner (row ``q_loaded``, figure ``gu_window_high_ms``).
   * - S1
     - At fast transistors with typical or wcs passives, 1.32 V and -20 C, q = 7 lowers f0 and raises x
       so that Gu can reach about -0.5 mS, while the row runs with bcs passives alone.
     - major
     - The stability bench also runs at ff_cold with typical and with wcs passives.
     - Rows ``ringdown_typ_passives`` and ``ringdown_wcs_passives`` of the project's configuration.
   * - S2
     - The shift bench waited for the small-signal phase of atan(2 Q 0.01), but Q falls with drive, so
       it reported too large an input amplitude.
     - major
     - At each amplitude the drive frequency is searched until the output phase equals its small-signal
       value at f0. That frequency is the shifted f0, and the amplitude of a 1% shift is interpolated.
     - Shift bench (rows ``vin_1pct`` and ``dynamic_range``).
