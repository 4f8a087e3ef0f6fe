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
       fails its run unless q = 7 is the smallest (row ``q_order``). The planted fault
       ``q_inverters_dropped`` wires the switch gates straight to the pins in the schematic; the chain
       simulates the drawn core, so the fault is caught by LVS of the core's own configuration.
   * - R2
     - The unloaded conductance falls by about 0.05 mS per f0 code above the trimmed one at q = 7, so
       codes far above the trim oscillate unloaded. The first bench ran codes 0, 16 and 31.
     - blocker
     - The stability row judges each sample's own trimmed f0 code and its two neighbours at q = 7.
       Codes far above the trim are stated in the datasheet as not for use unloaded.
     - Stability bench, row ``ringdown_unloaded`` (ff_cold, 20 mismatch samples, each trimming
       itself). The model bench writes the unloaded conductance at every code pair, and the datasheet gives
       the damped code region at every corner (model), checked on the chain at tt (stability bench, q = 7
       grows at codes 11 to 13). The tuning controller resets the filter code to 0.
   * - R3
     - A level-shift bypass of five times the gate capacitance passes only 0.83 of the tank voltage to
       M1, and the Miller term of Cgd1 advances its phase. f0 fell to 394 MHz with a best loaded Q of 6.
     - blocker
     - C_LS is sized from the gate admittance for v(G1)/v(X) of at least 0.93 with under 3 degrees.
       M1 is cascoded, which also removes the Miller multiplication of Cgd1.
     - Core bench figures ``g1_ratio`` and ``g1_phase_deg`` at every corner. The model bench measures
       v(G1)/v(X) in an ac of res_core alone, and row ``model_f0`` holds its f0 to the chain's at every
       corner (0.46 to 1.10 % in the sign-off run of ``.ci/run`` on commit f9b54a3).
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
     - The crossing runs (``make crossings``, ff at 1.08 V and 85 C among them), recorded in the crossing
       runs page. Every limit is met on the schematic.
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

Review of the first chain and of the trim ranges
------------------------------------------------

The first chain at typical was reviewed with its netlists and figures, and the revised trim section of the plan
was reviewed against the same figures. The findings marked L came from the chain, those marked R9 to R12 from
the trim ranges. Each was repaired in the circuits or the benches named below.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The f0 DAC was centred 13 % low in f0 (tt at code 20 of 31), so both slow corners needed about
       code 37 and ended 6 % and 21 % low.
     - blocker
     - The core diode is 34u instead of 40u (current scaled by 1.18). The DAC base is 27 units (D8); on
       the drawn core ff_cold lands at code 5, tt at 14, ss_hot at 22, ss_cold at 29.
     - Trim bench at every corner (rows ``f0_error`` and ``function``); landing table in the hand
       model of the trims.
   * - L2
     - q = 7 was undamped at every corner, the Q steps alternated because the switch on-resistance was
       comparable to the smallest segment, and the degeneration saturated near x = 1.
     - blocker
     - Rf is a fixed rppd with three switched rhigh branches (1, 2 and 4 units of 35 uS), switches of
       one, two and four 2u fingers. Steps of 27 to 101 uS on the drawn core, smooth at every corner.
     - Core bench figures ``gu_q0_ms`` to ``gu_q7_ms``, ``q_step_min_ms`` and ``q_step_max_ms`` at
       every corner, row ``q_order``; planted fault ``q_inverters_dropped``.
   * - L3
     - At ff_cold with typical or wcs passives the static Q range can leave q = 7 undamped near the
       trimmed f0 code.
     - major
     - Rows kept. With wcs passives and the Rf base of 1.86 kOhm q = 7 rang (3.91). The base is 1.71 kOhm, which
       damps q = 7 with wcs passives and leaves ff_cold with bcs passives only q = 7 for a loaded Q near 8.4
       (design notes, ring-down at ff_cold with wcs passives). The model's trim yield at ff_cold, a stretch
       row, falls with it and is listed. An Rf switched from the f0 code is not used (R11).
     - Rows ``ringdown_typ_passives`` (0.078) and ``ringdown_wcs_passives`` (0.59), and the trim yield bench
       at ff_cold (0 %, a stretch row, listed), in the sign-off run of ``.ci/run`` on commit f9b54a3.
   * - L4
     - R_A was drawn at about 19.6 kOhm against a comment of 15 kOhm. At ss_hot, with 1.4 times the
       typical core current, V(X) reached 0.94 V and the X source fell into triode.
     - major
     - R_A is 16.5 kOhm (0.34 V at tt). V(X) is 0.86 V at ss_hot with 0.22 V across the X source
       (saturation at 0.18 V).
     - Operating points at the trimmed codes (design notes, level shift at ss_hot); row ``vin_1pct`` at
       every corner.
   * - L5
     - The start-up row could not tell whether the bias start-up branch is there, because the reference
       also starts from leakage. gm_in's own reference start-up was not shown.
     - major
     - A bench clamps the reference's loop node with the supply up and releases it (at most 1 us). A
       second bench starts bias and gm_in from the supply ramps.
     - Rows ``startup_from_zero`` and ``gm_in_startup`` at every corner; planted fault
       ``startup_branch_dropped``.
   * - L6
     - The chain's operating point needed gmin stepping at most codes; a second equilibrium would be a
       start-up hazard.
     - major
     - Newton iteration lost each gyrator's dc loop from the default start. The chain fixture now sets a
       nodeset on Y of both sides, and the trim surveys run with no gmin stepping. A ramp transient settled
       to the operating point, so no second equilibrium was found and no row was added.
     - Every chain bench through the fixture; the ramp against .op comparison at tt and ss_hot in the design
       notes, operating point of the chain.
   * - L7
     - The buffer drew 1.25 mA at a hot corner, over its 1.2 mA budget, and the bias outputs lost up to
       4.5 % of current over their compliance range.
     - minor
     - Buffer sinks of 41 fingers (0.81 mA at tt, 1.17 mA at ff, 85 C, 1.08 V with bcs passives). Bias
       mirror of 32u/4u (worst loss 2.9 %).
     - Row ``bias_compliance`` at every corner; buffer current bench of the crossing runs.
   * - R9
     - The Q steps alternated (tt: 81, 137, 58, 249, 33, 61 and 19 uS) because each switch left its
       on-resistance in Rf.
     - major
     - The switches sit in series with branches of 8 to 32 kOhm, and each branch's switch has one finger
       per unit, so the on-resistance keeps one share. The hand model carries R_on at each corner.
     - Core bench per-step figures at every corner; the hand model's Q table.
   * - R10
     - At ff_cold only one q code was admissible, so the search could not split a DAC step of 2 %.
     - blocker
     - The Q range was set from a continuous-Rf sweep of every corner so that each window holds at least
       two q codes at the f0 codes next to the target.
     - Trim bench at every corner (row ``f0_error``); the landing table lists the admissible q codes.
   * - R11
     - An Rf switched from the upper f0 bits puts a 2 % f0 step and a loss of margin at each boundary.
     - major
     - Not adopted.
     - Nothing further.
   * - R12
     - ss_cold and ss_hot land on the same f0 code but need different degeneration, which no code tells
       apart.
     - major
     - One static range spans both. The rhigh branches add conductance at 85 C, which lifts Gu at ss_hot.
       ss_cold has q = 0 to 3 and ss_hot q = 0 to 3 admissible at their trimmed codes.
     - Trim bench at ss_cold and ss_hot (rows ``f0_error``, ``q_loaded``); the landing table.

Controller sequences and the model
----------------------------------

The controller's sequences were worked through by its self-checking testbench around the model's f0 table
before the controller was taken through the flow, and the planted circuit slip of the model was run on the
chain. The findings are marked C.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The controller held its count gate for window_cycles + 1 clocks, so every count read 0.125 % high and
       the choice between two neighbouring codes leaned to the lower one.
     - major
     - The gate closes after exactly window_cycles clocks.
     - Logic bench (row ``logic_bench``), 12 targets over each corner's span of the model's f0 table.
   * - C2
     - A floor code above 0 that read one count over the target on its second window raised range_error.
     - major
     - Only code 0 reading over the target is out of range.
     - Logic bench, targets over the span and 2 % beyond each end (row ``logic_bench``).
   * - C3
     - The filter code reset to 16, which applies an unfinished code to the filter, and code 16 oscillates
       unloaded at the highest Q (R2).
     - major
     - The filter code resets to 0 and changes only on the clock where done rises.
     - Logic bench checks the filter pins on every clock and their reset value; reset test (row
       ``logic_reset``); planted fault ``sar_compare_flipped``.
   * - C4
     - A slip in a block that stays schematic, such as a digit of the bias resistor, moves every gm and the
       model's f0 at a code, and the chain must catch it.
     - major
     - None needed in the circuit.
     - Planted fault ``bias_resistor_digit`` (R1 of bias 58.8 um for 50.8 um): the f0 trim at ss_cold ends
       at code 31 with f0 10.9 % low (7.5 % at ss_hot), so row ``f0_error`` fails; at tt the trim moves from
       code 14 to 25 (sign-off run of ``.ci/run`` on commit 2a669e9).

Review of the model landing
---------------------------

Once the specification stood, the landing of the model (commit 52be650) was read against the code, against the
runs that made its figures and on a fresh clone, and revision 3 of the plan was then read against the sign-off
run's figures. Those findings are marked V. Where a finding is later work, the part of the work that will answer
it is named, and nothing covers it yet. The further points that the same reading kept for the designers are marked
D and were not rated.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The model read its parameters from a port-admittance matrix of the unloaded chain at 434 MHz and solved
       v(G1)/v(X) from it (0.852 at -9.6 degrees, against 0.930 at +0.3 degrees from the core bench). It then
       read back the chain's own admittance, so ``model_f0`` could not fail.
     - blocker
     - The parameters come from block benches at the same corner (bias with f0_dac, res_core alone, gm_in and
       the buffer alone). The chain's port matrix is no longer read.
     - Model bench, row ``model_f0`` at every corner, with the block benches' figures printed: 0.52, 0.46,
       0.78 and 1.10 % at tt, ss_cold, ss_hot and ff_cold in the sign-off run of ``.ci/run`` on commit f9b54a3. The model's loaded Q
       reads 7.3 to 12.4 against the chain's 8.4 to 13.0 and its noise 20 to 25 % below the chain's, with the
       terms it leaves out printed (design notes, model of the core from block benches).
   * - V2
     - ``ringdown_wcs_passives`` was marked out of reach, although its third attempt met it (0.60 with every
       binding row held) and was reverted for the stretch trim yield of a model that reads Q 6 % low there. The
       first two attempts changed nothing aimed at the row.
     - blocker
     - The Rf base and the split of Cs between C1 and C2 were searched on the block-bench model (``make
       q-range``). The window lies within the model's own error, so the chain decided, and the Rf base of
       1.71 kOhm is restored. The records say what each run of the row changed, and the removal of
       ``out_of_reach``, which lies outside the project, is asked for.
     - Bench ``stability_wcs`` (row ``ringdown_wcs_passives``): 0.59 at ff_cold in the sign-off run of ``.ci/run`` on commit f9b54a3, with
       every binding row met. ``make q-range`` for the search.
   * - V3
     - The flow's slacks in the README and the datasheet came from a controller older than three of its fixes.
     - minor
     - The slacks are taken from a run of the current RTL, and the run is named.
     - ``make flow`` on a fresh clone of commit f99c380 reads 0.273 ns at the slow library and 0.116 ns at the
       fast library (both hold), with no detailed-route violation.
   * - V4
     - The trim yield's 200 samples were Gaussian draws from the covariance of 8 chain samples at the trim pair,
       with one offset added at every code pair.
     - major
     - The spread comes from fixed-seed mismatch samples of the block benches at the codes that the search
       visits, and the bench's description says what is drawn.
     - Yield bench (row ``trim_yield``) at every corner: 8 fixed-seed block-bench samples, 200 draws; 100 % at
       tt, ss_cold and ss_hot and 0 % at ff_cold in the sign-off run of ``.ci/run`` on commit f9b54a3, where the model's loaded Q reads
       7.3 against the chain's 8.4. The miss is listed in signoff/pending.
   * - V5
     - The model's tests built the reference's design point from f0 and Q0 and read them back, so the loaded Q of
       12 was never checked (the model gave 10.8) and nothing tied the noise to section IV of the reference.
     - major
     - Known answers from outside the model. Table II of the reference gives Q0 and the loaded Q at the design
       point of its Table I, the Rf noise term is checked in the ideal limit, and the code pair is stated.
     - tests/test_model.py: the loaded Q with 5 kOhm reads 10.5 against Table II's 12.2 and 12 (bound 20 %,
       low because Table I lists only the added capacitors), the loaded noise 307 uVrms at a stated gamma of 1
       against 244 and 249 uVrms (bound 30 %), and the Rf noise term in the ideal limit within 2 % of its closed
       form.
   * - V6
     - A trim without an admissible code pair returned its nearest miss, and every bench but trim went on with
       it, so a mismatch sample that could not be trimmed still passed the stability row.
     - major
     - ``search.settle`` prints the nearest miss (codes, f0, Q and Gu against their bounds) as information lines
       and raises. Every bench trims first, so it fails and prints no figure.
     - tests/test_benches.py: the search itself, the trim from its surveys, and every bench of the chain
       (no simulation runs after the failed search). The stability bench exits non-zero.
   * - V7
     - After four phase steps that had not converged, the 1 % shift search appended a frequency that it had
       extrapolated and never simulated.
     - minor
     - The drive frequency at each amplitude is found by ``measure.secant_search``, which returns only a
       frequency that it simulated. It raises when the last simulated phase error is above 2 mrad after four
       steps, and the shift bench then fails with the step and the drive amplitude named.
     - tests/test_measure.py (a known frequency, a phase that cannot converge, too few steps for a curved
       law) and tests/test_benches.py (only simulated shifts are printed, and a stuck step fails the bench).
   * - V8
     - At the typical trim pair f0 moves by -4.3 % at 1.08 V and +4.0 % at 1.32 V, and by -3.7 % at -20 C and
       +3.8 % at 85 C, because neither the reference mirrors nor the DAC legs are cascoded.
     - major
     - Later work (f0 over supply and temperature, and the core redrawn). Cascoded bias mirrors and DAC legs.
     - Not covered yet. Planned rows ``f0_supply_drift`` and ``f0_temp_drift``.
   * - V9
     - At ss_hot the M1 cascode is in triode (VDS - VDSAT of -8 mV), the X source has 32 mV and gm_in's load
       18 mV, and the Y conductance rises by half.
     - major
     - Later work (f0 over supply and temperature, and the core redrawn). A wide-swing cascode bias, with vcas
       left undecoupled because it damps the common mode.
     - Not covered yet. Planned rows ``headroom`` and ``cm_damping`` from the core bench.
   * - V10
     - The controller sets only the f0 code, and at ff_cold a step is 2.0 to 2.6 % of f0, so the nearest code at
       the trimmed q can miss 434 MHz by up to 1.3 %.
     - major
     - Later work (f0 over supply and temperature, and the core redrawn). DAC steps of at most 1.6 % of f0 over
       the codes that the corners use.
     - Not covered yet. Planned row ``f0_code_only``.
   * - V11
     - The ring-down row's worst figure (0.06 to 0.39) was the common mode's residue near the numerical floor,
       about 1e-4 of its first cycles, while the differential ratios were 0.006 to 0.03. A flat floor would
       read about 1 and fail a good sample.
     - major
     - The stability bench prints the differential and common-mode ratio of each code apart. A mode's floor is
       1e-3 of its own peak envelope over cycles 2 to 11. A mode is left out only while cycles 51 to 60 and
       cycles 91 to 100 both lie below its floor, and a mode whose late window reaches the floor always counts.
       ``envelope_ratio`` is the worst counted mode's ratio. If no mode counts, it is the largest late peak over
       its own reference, which lies below 1e-3.
     - tests/test_measure.py, with the planted case
       ``test_growing_mode_below_the_floor_fails_the_row`` (a common mode that grows from 3e-4 of its
       reference through the floor), and the stability bench's test in tests/test_benches.py (modes printed
       apart, a decayed common mode left out, a growing one counted).
   * - V12
     - At the trimmed f0 code q = 7 oscillates unloaded at ss_cold and ss_hot (q = 6 too at ss_hot) and sits
       at +0.003 mS at tt, while only ff_cold is judged.
     - major
     - Gu at q = 7 is printed and stated for every corner, and the Q range is searched again with the crossing
       of V2.
     - Core bench figure ``gu_q7_ms`` at every corner and a table in the datasheet: 0.107, 0.033, 0.010 and
       0.381 mS at tt, ss_cold, ss_hot and ff_cold in the sign-off run of ``.ci/run`` on commit f9b54a3. Read at the tank's own
       frequency the model places ss_hot's trimmed code outside the damped region (datasheet).
   * - V13
     - The two M2 wells tied to the tanks differ (about 33 and 24 fF to substrate) and are not extracted.
       Adding them moves f0 by 0.5 to 0.6 %.
     - major
     - Later work (f0 over supply and temperature, and the core redrawn). Four equal wells, their junctions
       simulated, and a pending row that names the extraction gap.
     - Not covered yet. The core bench and the chain rows on the redrawn core.
   * - V14
     - No substrate tie lies below the bias rows. The switch row, the tank wells, the resistor bank and the MIMs
       sit 24 to 37 um from a tie.
     - major
     - Later work (f0 over supply and temperature, and the core redrawn). Ties around every device group.
     - Not covered yet. ``rule_lu_b`` on the redrawn GDS.
   * - V15
     - The N side always takes the upper bus slot (tank to icore 10.4 against 13.8 fF), and the switch source
       buses run 0.23 um apart.
     - minor
     - Later work (f0 over supply and temperature, and the core redrawn). Mirrored slots and 1 um between the
       switch buses.
     - Not covered yet. The side-to-side wiring capacitance, printed within 2 %.
   * - V16
     - MY1 has 45 fingers, MPD has other finger widths and no dummies, the Ct and C1 pairs are single plates
       139 um apart, and one decoupling capacitor is on the N side only.
     - minor
     - Later work (f0 over supply and temperature, and the core redrawn). Even fingers, a matched MPD, and
       capacitors in common centroid about the axis.
     - Not covered yet. The redrawn GDS and its LVS.
   * - V17
     - ``make chain``, the README's first command, failed on a fresh clone, because the trim bench needs the
       drawn core and the target built only the netlists.
     - major
     - ``make chain``, ``make plots`` and ``make crossings`` build the drawn core as well as the netlists.
       ``make chain`` runs both of its benches in one folder, and ``make plots`` makes its own plot run.
     - The README's commands in order on a fresh clone of commit f99c380 with an empty HOME. All passed, and
       their times are in the README under Use.
   * - V18
     - A master with a fixed q code cannot track the filter, because one q step moves f0 by 0.9 to 1.4 % and
       the trimmed q differs between the corners.
     - blocker
     - Later work (the master-slave tuning loop). The master's q switches follow the filter's q pins, and the
       target count is set once for each part.
     - Not covered yet. Planned master tracking row on the mismatch samples.
   * - V19
     - A tail-limited cross-coupled pair limits only near 135 mV, five times the tank amplitude of a 1 % pull.
     - blocker
     - Later work (the master-slave tuning loop). An amplitude loop from a peak detector to the pair's tail.
     - Not covered yet. Planned amplitude and stability rows of the master.
   * - V20
     - At ss_hot the X source, M1 and its cascode share 150 to 160 mV of slack, while V(X) moves 71 mV between
       the slow corners, and cascoded bias outputs would fail ``bias_compliance``.
     - major
     - Later work (f0 over supply and temperature, and the core redrawn). The X source and MPD redrawn larger,
       and only the bias loop cascoded.
     - Not covered yet. Planned ``headroom`` row; ``bias_compliance`` stays.
   * - V21
     - Cascodes remove only the supply term. About 4 % of the 7.7 % temperature drift remains, because the
       core runs at a gm/ID of 19 to 21 and the reference near 10.
     - major
     - Later work (f0 over supply and temperature, and the core redrawn). A share of the reference resistor in
       rsil for a compensating temperature coefficient.
     - Not covered yet. Planned row ``f0_temp_drift``.
   * - V22
     - The master's start-up at every visited code and corner would cost 120 to 170 CPU-min, past what CI has
       left for new benches.
     - major
     - Later work (the master-slave tuning loop). Power-up once per corner at the most damped code, and the
       sweep and the closed loop as recorded make targets.
     - Not covered yet. CI time.
   * - D1
     - gm_in's loads carry 3 to 9 uA more than its tail per side, and the difference flows into the tank.
     -
     - Later work (f0 over supply and temperature, and the core redrawn).
     - Not covered yet.
   * - D2
     - The design notes described the buffer's sinks as 57 fingers, while the cell has 41.
     -
     - The design notes give the cell's 41 fingers and the crossing run that holds them.
     - Design notes, buffer current at the hot corners.
   * - D3
     - The tuning controller's page called the model's f0 table provisional.
     -
     - The page says what the table holds and which run generated it.
     - Tuning controller, results.
   * - D4
     - The pending list's header called its figures schematic figures, although they come from the extracted
       core.
     -
     - The header names the extracted core.
     - signoff/pending.
   * - D5
     - The model's channel-noise factor was typed in.
     -
     - It is taken from a one-device .noise deck of sg13_lv_nmos at M1's bias
       (``blocks.channel_noise_factor``).
     - tests/test_blocks.py and the model bench, figure ``m1_gamma``: 0.72 to 0.73 at the four corners in
       the sign-off run of ``.ci/run`` on commit f9b54a3.
   * - D6
     - The controller's testbench checks against an f0 table with uneven steps. Near the top codes of tt,
       ss_cold and ss_hot one step each is 0.43 to 0.49 %, about half of its neighbours.
     -
     - The table is generated again by ``make f0-table`` from the model built on block benches.
     - Logic bench (row ``logic_bench``) around the new table, generated on commit 7b73675: 344 checks and no
       failure in the sign-off run of ``.ci/run`` on commit f9b54a3. The steps fall smoothly from 2.3 to 2.5 % at code 0 to 0.8 to
       1.0 % at code 31.

Review of the ring-down and of CI time
--------------------------------------

The sign-off run on commit 03a6801 was read against the bench logs of its ring-downs, and the plan for the
ring-down floor was then read against a probe of the nominal ff_cold ring-down. Those findings are marked W, and
X for the second reading. W1, W9, W10, X1 and X5 are repaired in the benches below, and W5 in the configuration.
W2 to W4, W6 and X2 are repaired in the model, the yield bench and the records. The others are later work, named
in each row, and nothing covers them yet. The model figures below come from the sign-off run of ``.ci/run`` on a
fresh clone of commit 6f88c8f (model and yield benches, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D7
     - The datasheet implied that every code pair is safe loaded and that q = 7 at tt's trimmed code rings
       unloaded, and never said how far f0 moves at a held code pair.
     -
     - Damped code region, Load and Trim corrected.
     - Datasheet.
   * - D8
     - At fast transistors, bcs passives, 1.32 V and 85 C every code pair lay above 434 MHz (1.66 % at code 0).
     - major
     - DAC base of 27 units instead of 29.
     - Rows ``f0_error_ff_hot``, ``q_loaded_ff_hot`` and ``function_ff_hot``; crossing 7.
   * - W1
     - A ring-down mode was left out while both of its windows lay below 1e-3 of its own first cycles. Every
       ff_cold sample took that path, and the printed figure was the late window over the first cycles. A
       differential mode that grows 90-fold wholly below that floor read 8.6e-4, and one that doubles beside a
       decaying common mode read the common mode's 0.12.
     - major
     - The floor is measured (X1) and printed in volts. Each window's envelope is fitted cycle by cycle at the
       ring frequency with the rest level's offset and slope, so a drift does not read as a ring. The figure is
       the worst late-over-early ratio of the modes resolved above the floor. A mode that decays below it
       counts with the floor over its early window. The differential mode must be resolved in its early window
       at every sample and code, or the bench fails. An unresolved common mode is printed with its unloaded
       conductance from the bench's own scan, which must be positive.
     - tests/test_measure.py with the planted cases of tests/cases/ (``ringdown_growth_below_old_floor``
       and ``ringdown_growth_beside_decay`` must fail, ``ringdown_clean_decay`` must pass with its known
       ratio), and the stability tests of tests/test_benches.py. Rows ``ringdown_unloaded``,
       ``ringdown_typ_passives`` and ``ringdown_wcs_passives``: 0.015 to 0.93 over the 20 samples (every one a bound, the worst a common mode just above the floor), 0.080 with typical and 0.60 with wcs passives, in the sign-off run of ``.ci/run`` on commit 533faf6.
   * - X1
     - A floor taken from the same deck with the kick at zero reads about 0 V, because nothing moves at the
       operating point, and a fit residue inside one run (7e-12 V at cycle 91) does not show the run's error.
     - major
     - The floor is the kicked run's own numerical error. The run and the same deck at tighter tolerances
       (reltol 1e-4, vntol 1e-8, abstol 1e-14, half the maximum step) are demodulated alike, and the floor is
       the level of the first cycle where their envelopes part by more than 10 %. Where they never part, the
       floor is the smaller last envelope, a bound. It is taken once per corner and passive set at the trimmed
       code, on the nominal sample. The 20 mismatch samples use a bound of 2 nV, which the project row
       ``ring_floor`` holds to the nominal floor.
     - Bench ``ring_floor`` (row ``ring_floor``) and the measured floors printed by ``stability_typ`` and
       ``stability_wcs`` (``floor_nv``): 0.72 nV at ff_cold with bcs passives (the differential envelopes part from cycle 82), and bounds of 0.97 nV with typical and 176 nV with wcs passives, whose runs do not part, in the same run. tests/test_measure.py (a floor where two runs
       part, a bound where they do not, the joint floor of both modes).
   * - W10
     - The conductance scan read every q code's unloaded Gu at the trimmed pair's loaded f0. A q code moves the
       tank's own resonance, so q = 7 read +0.033 mS at ss_cold and +0.010 mS at ss_hot while its unloaded
       ring-downs grew.
     - major
     - Each q code's Gu is read where its susceptance rises through zero, and that frequency is printed beside
       it (``gu_q*_ms``, ``f_q*_mhz``) by the core bench and by the stability benches' scans. Where the scan and
       a ring-down disagree, the ring-down decides.
     - Core bench at every corner and the datasheet's Gu table: q = 7 reads 0.090, -0.067, -0.141 and 0.391 mS at 432.3, 417.6, 409.7 and 438.5 MHz at tt, ss_cold, ss_hot and ff_cold in the same run. tests/test_search.py (the
       crossing read from a synthetic admittance).
   * - W9
     - CI took 178 CPU-min on a fresh clone, past its budget of about 150.
     - major
     - Cuts inside the benches' own runs, with no row, corner, sample or code dropped. Each cut bench shows its
       figures before and after at every corner in Bench CPU time.
     - CI time in the README: 78 CPU-min and 12.0 min wall on 8 cores for ``.ci/run`` on a fresh clone of commit 533faf6, against 178 CPU-min on 03a6801.
   * - X5
     - The cuts named no bench's share, and a tighter-tolerance floor run costs about two to three ring-downs.
     - major
     - Every bench prints its own CPU seconds, and ``make test`` tabulates them by bench and corner at the end
       of the CI log (``python3 -m lorgyrotank.cputime build/signoff``).
     - tests/test_cputime.py and the table in the CI log; the README records each bench's share.
   * - W2
     - The model's Q (4 to 12 % low) and noise (20 to 25 % low) have no row, and its noise leaves out gm_in,
       the buffer and the level shift.
     - major
     - Rows ``model_q`` and ``model_noise``. The Q error had two named terms, found from the nodal residuals of
       the model on res_core alone's own ac voltages: each resistor taken without its end contacts (Rf 2.1 %
       low), and each on Q-switch node merged into Z where it follows Y (Design notes). gm_in's and the
       buffer's noise and the buffer's gain come from the stage deck over the noise band, R_A and the level
       shift's source enter at G1, and each noise device takes its own channel-noise factor from a one-finger
       deck (benches/channel_noise.sp, PMOS 1.16 to 1.46). The model bench prints a conductance budget per side,
       the negative conductance of equation (7), the inductance and Ct, and the chain's unloaded conductance
       beside the model's.
     - Rows ``model_q`` (1.98, 2.15, 1.06 and 2.37 % at tt, ss_cold, ss_hot and ff_cold) and ``model_noise``
       (2.44, 2.82, 1.08 and 0.80 %). Unloaded conductance per side, chain against model: 197 and 186, 269 and
       257, 316 and 325, 391 and 408 uS. tests/test_model.py (equation (15) with M1, M2, the current sources, a
       cascode and a level shift, kT/C, a hand-solved admittance, Table II within the spread of what the paper
       leaves unstated, two tight Table II cases kept as listed misses), tests/test_core_block.py (one kit
       resistor in ngspice, the branch node against a nodal solve) and tests/test_blocks.py.
   * - W3
     - model_f0 is compared only at the trimmed pair, while the controller's table, the damped-code table and
       the yield use interpolated codes.
     - minor
     - Row ``model_f0_codes``: the model's f0 against the chain's at the trimmed q code, at the trimmed f0 code,
       four codes each side of it and one code between benched codes.
     - Row ``model_f0_codes``: 0.28, 0.26, 0.73 and 0.23 % at tt, ss_cold, ss_hot and ff_cold.
   * - X2
     - model_f0_codes at codes 0 and 31 cannot be measured, because the chain's sweep spans 300 to 600 MHz and
       ff_cold code 31 at q = 7 is undamped.
     - major
     - Compare at the trimmed code, four codes each side (codes 0 and 31 left out) and one code between benched
       codes, on the chain's sweep of 300 to 600 MHz, which holds every compared code.
     - Row ``model_f0_codes`` at codes 8, 12, 14 and 16 (tt), 23, 27 and 29 (ss_cold), 16, 20, 22 and 24
       (ss_hot), 3, 5 and 7 (ff_cold).
   * - W4
     - A yield sample's blocks sit in separate decks, so the bias, the DAC's diode copy and the core's mirror
       draw apart, and a sample is not one die.
     - major
     - Every block deck of a sample places the die's five blocks in one order ahead of any other kit device,
       with the bias feeding the die's own receivers, so every device takes the same draw in every deck. The
       bench checks each block's drawn delvto and factuo in every deck and prints the nominal margins in
       standard deviations of the eight one-die samples.
     - Yield bench at every corner (the draw check passes, trim_yield 100, 100, 100 and 69 %, stretch, listed in
       signoff/pending). tests/test_blocks.py runs ngspice to show the kit's draws in deck order whatever the
       wiring.
   * - W5
     - ``ringdown_wcs_passives`` carried out_of_reach at 0.59, and the row is met.
     - minor
     - The project's configuration carries no out_of_reach.
     - signoff/lorgyrotank.toml, and row ``ringdown_wcs_passives`` met in the sign-off run named above.
   * - W6
     - The README's fresh-clone record named another commit than its figures, and the crossing table is older
       than the Rf base of 1.71 kOhm.
     - minor
     - The README's fresh-clone record, its CI record and the crossing table are rerun on commit 6f88c8f and
       name it.
     - README and Crossing runs (0 misses of 56 figures on a fresh clone of 6f88c8f).
   * - W7
     - The loaded-Q floor has only 2 to 9 % margin wherever the passives are fast.
     - major
     - Later work (the Q floor). Lower losses and a larger wCt against the load.
     - Not covered yet.
   * - W8
     - q = 7 at the trimmed f0 code can ring unloaded at tt, ss_cold and ss_hot, while only ff_cold is judged.
     - major
     - Later work (the Q floor). Row ``ringdown_top`` at tt, ss_cold and ss_hot.
     - Not covered yet. The core bench prints the scan's Gu and frequency of every q code at every corner.
   * - X3
     - Damping q = 7 at ss_hot with the loaded-Q floor held needs Ct about 1.31 times larger and a core current
       near 1.16 mA.
     - major
     - Later work (the Q floor). Every binding row first, then ``ringdown_top``, then a loaded Q of 9.6 at the
       fast-passive corners as a goal.
     - Not covered yet.
   * - X4
     - The Q-floor figures of 03a6801 move once the X source is redrawn and the cascode re-biased.
     - major
     - Later work (the Q floor, after f0 over supply and temperature and the core redrawn). The baseline is
       measured again at that head.
     - Not covered yet.
