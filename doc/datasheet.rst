lorgyrotank datasheet
=====================

lorgyrotank is a 434 MHz differential band-pass resonator for IHP SG13G2 with 1.2 V sg13_lv devices. Each side
of the tank is a grounded gyrator active inductor. An Rf-C1 section at the output of the first transconductor
degenerates the gyrator, which turns its input conductance negative and cancels its own losses, so no
cross-coupled negative resistor is used. A 5-bit current DAC sets f0 and a 3-bit Rf trim sets Q, both from static
pins. An input transconductor drives the tank, and source followers carry the tank voltage to a mixer input.
A SystemVerilog controller for a master-slave f0 tuning loop comes with the IP.

Block diagram
-------------

::

    inp ──┐                  tankp ───────────────┐
          ├─[gm_in]──────────┤                    ├─[buffer]── outp ──► mixer input
    inn ──┘                  tankn ───────────────┘           outn ──►
                               │      │
                       [res_core: two degenerated active inductors,
                        Rf with Q switches, C1, Ct, level shifters]  ◄── q_2..q_0
                               ▲ core bias current
                            [f0_dac] ◄── f0_4..f0_0 ◄── filter_code of f0_tune
                               ▲ reference current
    [bias: constant-gm, start-up] ──► gm_in, buffer, f0_dac, res_core level shift

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - cell
     - function
   * - bias
     - NMOS constant-gm reference (K = 8, rppd resistor) with a start-up branch and four 10 uA PMOS outputs
   * - gm_in
     - NMOS differential pair with its own PMOS loads, inputs biased inside through rppd
   * - res_core
     - both active inductors (cascoded NMOS M1, PMOS follower M2), the rppd Rf base with three switched rhigh
       branches, C1, Ct, the level shifters with their bypass capacitors and the Q-switch inverters; drawn
   * - f0_dac
     - 5-bit binary current DAC, 27 to 58 unit currents of 1 uA at typical
   * - buffer
     - NMOS source followers with mirrored sinks
   * - f0_tune
     - digital tuning controller (rtl/f0_tune.sv), successive approximation on a frequency count

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - port
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - inp, inn
     - input
     - RF input, AC-coupled by the source, biased inside
   * - outp, outn
     - output
     - buffered tank voltage into the mixer input
   * - tankp, tankn
     - inout
     - tank nodes, for the 5 kOhm differential load and test access
   * - f0_4 .. f0_0
     - input
     - static f0 code, CMOS levels; a higher code gives more core current and a higher f0
   * - q_2 .. q_0
     - input
     - static Q code, CMOS levels; a higher code gives a larger Rf and a higher Q

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - condition
     - value
   * - supply
     - 1.08 to 1.32 V
   * - temperature
     - -20 to 85 C
   * - source
     - 100 Ohm differential (2 x 50 Ohm rppd) through 2 pF cap_cmim couplers
   * - load
     - 5 kOhm rppd across tankp and tankn
   * - mixer input, each output
     - 2 pF cap_cmim coupler into 0.25 pF cap_cmim and 2 kOhm rppd to mid-supply
   * - trim pins
     - driven through 1 kOhm

The characterised corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_cold
(1.32 V, -20 C, bcs passives). Figures are after trim at that corner's own supply and temperature, with the
best code pair chosen at each corner by the joint search described under Trim. ff_cold's transistors, supply and
passives at 85 C, where f0 code 0 lies highest, are held to the f0, Q and ring rows as well.

Electrical characteristics
--------------------------

All figures come from the sign-off run of ``.ci/run`` on a fresh clone of commit 2a669e9 (``signoff run
signoff/lorgyrotank.toml``), with res_core drawn and extracted (capacitance only) and the other blocks as
schematics with their estimated wire loads. The model rows come from the model bench and the trim-yield bench of
the same run. Typical is tt, and minimum and maximum are taken over the four corners; the rows at 85 C give
ff_cold's transistors, supply and passives at 85 C alone. The plots are drawn by
``make plots`` (lorgyrotank/plots.py) from the spec folder of that run.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 16 20

   * - parameter
     - min
     - typ
     - max
     - limit
     - source
   * - f0 error after trim
     - 0.25 %
     - 0.44 %
     - 0.44 %
     - at most 1 %
     - chain, extracted core
   * - loaded Q after trim
     - 8.4
     - 13.0
     - 13.0
     - 8 to 20
     - chain, extracted core
   * - output noise, 400 to 500 MHz
     - 237 uVrms
     - 311 uVrms
     - 311 uVrms
     - at most 600 uVrms
     - chain .noise, extracted core
   * - input amplitude for a 1 % f0 shift (differential peak)
     - 56.6 mV
     - 57.6 mV
     - 72.7 mV
     - at least 10 mV
     - chain transient, extracted core
   * - dynamic range at the 1 % shift
     - 34.1 dB
     - 35.3 dB
     - 37.2 dB
     - at least 26 dB (stretch)
     - chain, extracted core
   * - ring frequency after a tone burst, error
     - 0.16 %
     - 0.21 %
     - 0.62 %
     - at most 1 %
     - chain transient from power-up, extracted core
   * - f0 error after trim at 85 C (project row f0_error_ff_hot)
     - 
     - 
     - 0.62 %
     - at most 1 %
     - chain, extracted core, code pair (1, 7)
   * - loaded Q after trim at 85 C (project row q_loaded_ff_hot)
     - 
     - 
     - 10.5
     - 8 to 20
     - chain, extracted core
   * - ring frequency after a tone burst at 85 C, error (project row function_ff_hot)
     - 
     - 
     - 0.88 %
     - at most 1 %
     - chain transient from power-up, extracted core
   * - unloaded ring-down at q = 7, 20 mismatch samples, ff_cold
     - 0.017
     - 
     - 0.98
     - envelope ratio at most 0.99
     - chain transient, extracted core; upper bounds on a floor of 2 nV
   * - core current (res_core and f0_dac)
     - 
     - 0.96 mA
     - 
     - at most 1.2 mA
     - chain transient, extracted core
   * - total power
     - 
     - 2.33 mW
     - 
     - at most 5 mW
     - chain transient, extracted core
   * - bias loop gain peak
     - 0.46
     - 0.47
     - 0.48
     - at most 0.8
     - bias deck, schematic
   * - bias start-up, supply ramps of 1 us and 100 us
     - 0 us
     - 0.06 us
     - 0.22 us
     - at most 5 us
     - bias deck, schematic
   * - model f0 against the chain at the trim codes
     - 0.004 %
     - 0.10 %
     - 0.38 %
     - at most 2 %
     - model from block benches against chain .ac, extracted core
   * - model f0 at the compared codes (project row model_f0_codes)
     - 0.25 %
     - 0.25 %
     - 0.68 %
     - at most 2 %
     - model against chain .ac, extracted core
   * - model loaded Q (chain Q)
     - 8.16 (8.36)
     - 13.22 (12.97)
     - 13.27 (12.99)
     - none
     - model
   * - model loaded Q error (project row model_q)
     - 1.06 %
     - 1.98 %
     - 2.37 %
     - at most 10 %
     - model against chain .ac
   * - model output noise (chain noise)
     - 235 uVrms (237)
     - 319 uVrms (311)
     - 319 uVrms (311)
     - none
     - model
   * - model noise error (project row model_noise)
     - 0.80 %
     - 2.44 %
     - 2.82 %
     - at most 15 %
     - model against chain .noise
   * - trim yield, 200 drawn samples from 8 one-die samples
     - 65.5 %
     - 100 %
     - 100 %
     - at least 99 % (stretch)
     - model, missed at ff_cold

The project's own rows (start-up from the held zero-current state 0.35 to 0.40 us, gm_in start-up 0.93 to
1.99 us, bias output compliance 2.2 to 2.9 %, Q order margin 0.084 to 0.113 mS, ring-down at ff_cold with
typical passives 0.080 and with wcs passives 0.60, ring-down floor 1.41 nV) pass in the same run.

The model is built from block benches at each corner. Each deck places the die's five blocks ahead of its own
sources and meters: the whole die with the DAC feeding the core for the core currents at each code; res_core
alone (extracted), fed those currents, for every device's gm, gds and charge matrix, each resistor with its
contacts, the switches' on-resistance, the wiring capacitance and v(G1)/v(X); gm_in and the buffer for their
admittance at a tank node and for their gain and noise over 400 to 500 MHz; and one finger of each noise device
at its own bias in a .noise deck for its channel-noise factor (0.72 for M1, 0.77 to 0.80 for the level shift's
source, 1.16 to 1.20 for M2 and 1.38 to 1.46 for the X and Y current sources). The model bench prints the
unloaded conductance per side taken apart term by term. At tt it is 186 uS against the chain's 197 uS, and the
model's output noise of 319 uVrms holds 52 uVrms from gm_in and 21 uVrms from the buffer.

The trim yield draws 200 samples on the model at each corner. Eight fixed-seed mismatch samples (seeds 1 to 8)
are each one die: every block deck of a sample holds the die's five blocks in one order ahead of any other kit
device, so every device takes the same draw in every deck, and the bench checks each block's drawn threshold
shift in every deck. They are run at the f0 codes within two of the trimmed one and at every q code. Each
sample's parameters less the nominal ones at each of those code pairs, less their mean over the eight, span the
spread. Each drawn sample adds one Gaussian combination of the eight, with the same weights at every pair, to
the nominal parameters and is trimmed by the chain's joint search on the model. At ff_cold 65.5 % of the drawn
samples meet the rows. The nominal model trims there to a loaded Q of 8.16 (the chain reads 8.36), 1.17
standard deviations of the one-die samples above the floor of 8 after each sample's own trim, because q = 7 is
the top of the Q range there (Damped code region). The chain's own 20 mismatch samples at ff_cold all trim
inside the window.

.. list-table:: Nominal model's margin to each limit at its trimmed pair, in standard deviations of the eight one-die samples after each sample's own trim (yield bench)
   :header-rows: 1

   * - corner
     - f0 within 1 %
     - loaded Q at least 8
     - loaded Q at most 20
     - unloaded conductance at least 0.1 mS
   * - tt
     - 2.78
     - 3.79
     - 4.92
     - 1.07
   * - ss_cold
     - 3.72
     - 4.50
     - 5.75
     - 2.37
   * - ss_hot
     - 3.01
     - 6.12
     - 12.6
     - 7.22
   * - ff_cold
     - 1.70
     - 1.17
     - 86.9
     - 28.3

.. image:: datasheet_ac.png
   :width: 560

The loaded response from the source to the output after trim at each corner (the chain's fine sweep of the trim
bench at the chosen codes, extracted core, the same run).

.. image:: datasheet_noise.png
   :width: 560

The loaded differential output noise density at the trim codes (chain .noise, extracted core, same run).

.. image:: datasheet_ringdown.png
   :width: 560

The last cycles of a 10 mV, 40-cycle tone burst at 434 MHz and the free ring-down that follows, at tt from
power-up (tone bench, extracted core, same run).

Ring-down
---------

The ring-down rows kick the unloaded tank on one side with 1 mV at q = 7, at the trimmed f0 code and its two
neighbours, and follow the differential and the common mode for 100 cycles. Each mode's envelope is the
amplitude of a cosine and sine fitted cycle by cycle at its ring frequency, with an offset and a slope that take
out the drift of the rest level. The figure is the worst late-over-early ratio, the peak envelope of cycles 91 to
100 over that of cycles 51 to 60, of the modes that stand above the floor. The floor is the run's own numerical
error: the envelope level at which the run and the same deck at reltol 1e-4, vntol 1e-8, abstol 1e-14 and half
the maximum step part by more than 10 %.

.. list-table:: Ring-down floors at ff_cold, trimmed code at q = 7, nominal devices (chain transient, extracted core)
   :header-rows: 1

   * - passives
     - f0 code
     - floor
     - how it was found
     - envelope ratio
   * - bcs (bench ``ring_floor``)
     - 5
     - 1.41 nV
     - the differential envelopes part from cycle 78, the common mode from cycle 56 (0.16 nV)
     - 2 nV is the samples' bound
   * - typical (bench ``stability_typ``)
     - 14
     - at most 0.98 nV
     - the runs do not part down to their smallest envelope
     - 0.080, differential mode at code 15
   * - wcs (bench ``stability_wcs``)
     - 22
     - at most 176 nV
     - the runs do not part down to their smallest envelope, the common mode's at code 22
     - 0.60, common mode at code 23 (0.59 differential)

A mode whose late window falls below the floor has decayed, and it counts with the floor over its early window,
an upper bound. A mode whose early window lies below the floor cannot be judged. The differential mode must be
resolved at every sample and code, or the bench fails. A common mode that cannot be judged stands on its unloaded
conductance from the bench's own scan, which must be positive.

The 20 mismatch samples trim to f0 codes 4 to 6 at q = 7, with a loaded Q of 8.07 to 8.68, and take a floor of
2 nV, which the ``ring_floor`` row holds to the nominal sample's measured floor. Every differential mode of every
sample and code stands at 4.1e-8 to 7.0e-7 V over cycles 51 to 60 and has decayed below the floor by cycles 91 to
100, so its figure is a bound of 0.003 to 0.049. 53 of the 60 common modes start below the floor and stand on
their unloaded conductance of 1.95 to 2.30 mS per side. The other seven start at 2.04 to 3.9 nV, just above the
floor, and read 0.51 to 0.98 as bounds, although their late windows lie at 5.4e-12 to 1.05e-11 V. The row's worst
figure, 0.98 (sample 12, common mode at code 6), is therefore such a bound and not a measured growth: its early
window stands 2 % above the floor and its late window 360 times below it.

Trim
----

The f0 code sets the core current through the DAC. Each step adds one unit current to a base of 27, so the f0
step is 2.5 to 2.8 % at code 0 and 0.9 to 1.0 % at code 31 (the model's f0 table below). The q code switches three rhigh branches (1, 2 and 4 units of
35 uS) across the Rf base. A high pin opens its branch, so q = 7 gives the largest Rf, the most negative
conductance and the highest Q.

The trim search takes, at each corner, every code pair whose loaded Q lies within 8 to 20 and whose unloaded
conductance per side is at least 0.1 mS, and keeps the pair nearest 434 MHz. Within 0.5 % of 434 MHz, the pair
whose Q lies furthest inside the window is kept instead. The conductance floor is needed because the 5 kOhm
load damps only the differential mode.

.. list-table:: f0 against the f0 code at the trimmed q code (model, natural frequency of the loaded tank, MHz; chain f0 at the trimmed pair)
   :header-rows: 1

   * - corner
     - code 0
     - code 8
     - code 16
     - code 24
     - code 31
     - trimmed code (chain f0)
   * - tt
     - 331.5
     - 396.3
     - 451.5
     - 499.1
     - 535.1
     - 14 (435.9)
   * - ss_cold
     - 266.7
     - 322.3
     - 370.0
     - 411.7
     - 443.8
     - 29 (432.9)
   * - ss_hot
     - 292.0
     - 352.4
     - 403.5
     - 446.4
     - 477.2
     - 22 (432.8)
   * - ff_cold
     - 390.6
     - 463.7
     - 526.0
     - 580.1
     - 621.8
     - 5 (435.6)

The full table of 32 codes at each corner is tests/cases/f0_model_table.csv, generated by ``make f0-table``.

Each q code's unloaded conductance is read where the differential susceptance of the unloaded tank rises
through zero, at the tank's own resonance, and that frequency is given in the second table (core bench, extracted
core, the same run). A q step moves the own resonance by 3 to 6 MHz, so a conductance read at one frequency for
every code would call damped a code that grows.

.. list-table:: Unloaded conductance per side at the trimmed f0 code, at each code's own resonance (mS, chain, extracted core)
   :header-rows: 1

   * - corner
     - q 0
     - q 1
     - q 2
     - q 3
     - q 4
     - q 5
     - q 6
     - q 7
     - trimmed q
   * - tt
     - 0.770
     - 0.681
     - 0.590
     - 0.496
     - 0.402
     - 0.301
     - 0.197
     - 0.090
     - 6
   * - ss_cold
     - 0.504
     - 0.428
     - 0.347
     - 0.269
     - 0.185
     - 0.103
     - 0.017
     - -0.067
     - 3
   * - ss_hot
     - 0.488
     - 0.404
     - 0.316
     - 0.230
     - 0.139
     - 0.047
     - -0.048
     - -0.141
     - 2
   * - ff_cold
     - 1.068
     - 0.982
     - 0.895
     - 0.801
     - 0.713
     - 0.609
     - 0.504
     - 0.391
     - 7

.. list-table:: Own resonance of the unloaded tank at the trimmed f0 code (MHz, chain, extracted core)
   :header-rows: 1

   * - corner
     - q 0
     - q 1
     - q 2
     - q 3
     - q 4
     - q 5
     - q 6
     - q 7
   * - tt
     - 463.1
     - 459.6
     - 456.0
     - 451.9
     - 448.1
     - 443.2
     - 438.1
     - 432.3
   * - ss_cold
     - 445.9
     - 442.5
     - 439.0
     - 435.1
     - 431.5
     - 427.1
     - 422.6
     - 417.6
   * - ss_hot
     - 442.6
     - 438.7
     - 434.8
     - 430.3
     - 426.1
     - 421.0
     - 415.7
     - 409.7
   * - ff_cold
     - 465.4
     - 462.5
     - 459.5
     - 456.0
     - 452.8
     - 448.5
     - 443.9
     - 438.5

.. image:: datasheet_gu.png
   :width: 560

The same conductances (core bench, extracted core, the same run). The grey line is the 0.1 mS floor of the
trim search.

Damped code region
------------------

The negative conductance of the degeneration grows with the square of the core current while the losses grow
about linearly, so at a high q code the codes above the trimmed f0 code leave the unloaded tank with a negative
conductance, and it oscillates once the load is removed. The table gives, for each q code, the highest f0 code
from code 0 upward at which the unloaded tank's conductance per side is still positive at its own natural
frequency. It comes from the model bench of the same run, built from block benches at each corner, so it is a
model figure.

.. list-table:: Highest damped f0 code, unloaded (model)
   :header-rows: 1

   * - corner
     - q 0 to 3
     - q 4
     - q 5
     - q 6
     - q 7
   * - tt
     - 31
     - 29
     - 24
     - 20
     - 16
   * - ss_cold
     - 31
     - 31
     - 31
     - 28
     - 24
   * - ss_hot
     - 31
     - 31
     - 23
     - 18
     - 14
   * - ff_cold
     - 31
     - 29
     - 24
     - 20
     - 16

Gu at q = 7 at each corner's trimmed f0 code, read at its own resonance by the core bench (tables above), is
0.090 mS at tt (432.3 MHz), -0.067 mS at ss_cold (417.6 MHz), -0.141 mS at ss_hot (409.7 MHz) and 0.391 mS at
ff_cold (438.5 MHz). At both slow corners the unloaded tank therefore rings at q = 7, and at ss_hot q = 6 does as
well. The model's damped region agrees at every corner (q = 7 is damped up to code 16 at tt and ff_cold, 24 at
ss_cold and 14 at ss_hot, and q = 6 up to code 18 at ss_hot), and so do the unloaded ring-downs of the stability
bench run on the nominal sample at those corners on 03a6801, which grew at ss_cold and ss_hot and decayed at tt. Where the scan and a ring-down disagree, the
ring-down decides. At ff_cold, where the specification's ring-down row applies, the trimmed code 5 lies well
inside the damped region, and every mismatch sample decays. With wcs passives at ff_cold the trim lands on code
22, where q = 7 decays (envelope ratio 0.60).
The loaded tank is damped at every trimmed pair, because the load adds 0.4 mS per side in the differential mode.

Code pairs outside the damped region can oscillate, and q = 7 at the highest f0 codes oscillates even with the
5 kOhm load in place. Only the trimmed pairs are shown damped with the load. The q code should not be raised above
the trimmed one without the load, and a tuning loop must apply only a finished code to the filter.

Tuning controller
-----------------

f0_tune counts the edges of a master oscillator (after the master's own divide-by-8) over a window of reference
clock cycles, sets the master's f0 code by successive approximation, compares the floor code with its upper
neighbour, and copies the nearer code to the filter only when the search is done. doc/tuning_logic.rst describes
its sequence and testbench. The analog master oscillator is not part of this release.

.. list-table:: Ports
   :header-rows: 1
   :widths: 20 10 70

   * - port
     - direction
     - description
   * - clk
     - input
     - reference clock, 50 MHz at most (constrained at 20 ns)
   * - rst_n
     - input
     - asynchronous reset, active low, released through two flip-flops in each clock domain
   * - osc
     - input
     - master oscillator after its divide-by-8, 54.25 MHz at 434 MHz (constrained at 15 ns)
   * - start
     - input
     - a rising edge starts a search while idle
   * - target_count[15:0]
     - input
     - osc edges expected in one window at the wanted f0
   * - window_cycles[15:0]
     - input
     - window length in clk cycles
   * - settle_cycles[7:0]
     - input
     - wait after each code change in clk cycles (the controller waits one more)
   * - master_code[4:0]
     - output
     - code applied to the master during the search
   * - filter_code[4:0]
     - output
     - finished code for the filter's f0 pins, 0 after reset
   * - busy, done
     - output
     - searching; search finished (low again at the next start)
   * - range_error
     - output
     - the wanted f0 lies below code 0 or above code 31, and the code is saturated there
   * - last_count[15:0]
     - output
     - osc edges counted in the last window

.. list-table:: Registers
   :header-rows: 1
   :widths: 20 12 68

   * - register
     - clock
     - content
   * - state, phase
     - clk
     - idle, settle, count, return, decide, finish; search, floor, upper
   * - trial[4:0]
     - clk
     - the code under test, driven on master_code
   * - bit_index[2:0]
     - clk
     - the trial bit of the successive approximation
   * - floor_code[4:0], floor_count[15:0]
     - clk
     - the floor code and its count
   * - timer[15:0]
     - clk
     - settle, window and return counter
   * - filter_code, done, range_error, last_count
     - clk
     - outputs, reset to 0
   * - start_seen
     - clk
     - start delayed by one clock, for the rising edge
   * - gate
     - clk
     - counting window, synchronised into the osc domain
   * - edges[15:0]
     - osc
     - edge count, read by the clk domain only while static
   * - reset and gate synchronisers
     - both
     - two flip-flops each

.. list-table:: Controller results
   :header-rows: 1
   :widths: 40 15 15 30

   * - figure
     - value
     - limit
     - source
   * - testbench failures around the model's f0 table, four corners
     - 0 of 344 checks
     - 0
     - ``signoff sim signoff/lorgyrotank.toml logic``, Icarus
   * - unknown output bits after reset
     - 0
     - 0
     - the same run
   * - worst slack, slow library (1.08 V, 125 C), 5 % derate, routed
     - 0.273 ns (hold)
     - at least 0
     - ``make flow`` on commit f99c380, stock OpenROAD flow
   * - worst slack, fast library (1.32 V, -40 C), 5 % derate, routed
     - 0.116 ns (hold)
     - at least 0
     - the same run
   * - detailed-route violations
     - 0
     - 0
     - the same run

In the same run the routed controller has 1239 cells besides its fill cells, 98 of them flip-flops, and its
worst setup slack is 11.01 ns at the slow library corner.

Layout
------

The resonator core is drawn by layout/res_core.tcl and measures 171.2 x 128.4 um. Its matched devices stand in
common-centroid rows mirrored about the vertical axis, and its capacitor arrays are placed symmetrically. It
passes DRC and LVS (``signoff run signoff/res_core.toml``). The largest distance from N+ active to a substrate
tie is 16.4 um against 20 um (LU.b), and the smallest space beside a wide line exceeds the rule by 0.09 um.
doc/layout.rst describes the floorplan. The other blocks and the controller are not drawn in this release.

.. image:: res_core_layout.png
   :width: 480

Application notes
-----------------

**Load.** The loaded Q window of 8 to 20 assumes a 5 kOhm differential load across tankp and tankn. A lighter
load raises Q and a heavier one lowers it. The trimmed pair of every corner lies inside the damped region, so the
tank stays damped if the load is removed, but q = 7 at the trimmed f0 code does not at ss_cold and ss_hot.

**Mixer input.** outp and outn are source followers with a gain of 0.80 to 0.82 from the tank at f0 (model bench,
over the corners). Their figures hold for a capacitively coupled mixer input of 0.25 pF and 2 kOhm per side.

**Supply.** The IP draws about 1.9 mA at 1.2 V at the typical trim code. The constant-gm reference starts from a
supply ramp of 1 us to 100 us and from a held zero-current state within 1 us. The core current follows the f0
code, so the supply current at a corner depends on the code that the trim chooses there.

**Trim.** The f0 and q codes are static. At a fixed code pair f0 moves by -4.3 % to +4.0 % over the supply range
and by -3.7 % to +3.8 % over the temperature range, so a code pair holds f0 within 1 % only near the supply and
temperature at which it was chosen. The codes must be chosen again when either moves, because the tuning loop
that would do this is not built. These drift figures are the design review's (finding V8: hand ngspice decks at
the typical trim pair on commit 52be650); no project bench measures the drift yet. With the tuning controller,
filter_code drives f0_4 .. f0_0 and changes only on the clock where done rises.
