# lorgyrotank

lorgyrotank is a 434 MHz differential band-pass resonator for the receiver of a body-worn patient monitor, built
on IHP SG13G2 with 1.2 V sg13_lv devices (1.08 to 1.32 V, -20 to 85 C). Each side of the tank is a grounded
gyrator active inductor. The Rf-C1 degeneration at the output of its first transconductor turns the gyrator's
input conductance negative, so the inductor cancels its own losses without a cross-coupled negative resistor. A
5-bit current DAC sets f0 and a 3-bit Rf trim sets Q, both from static pins.

```
  inp ──┐                  tankp ───────────────┐
        ├─[gm_in]──────────┤                    ├─[buffer]── outp ──► mixer input
  inn ──┘                  tankn ───────────────┘           outn ──►
                             │      │
                     [res_core: two degenerated active inductors,
                      Rf with Q switches, C1, Ct, level shifters]  ◄── q_2..q_0
                             ▲ core bias current
                          [f0_dac] ◄── f0_4..f0_0
                             ▲ reference current
  [bias: constant-gm, start-up] ──► gm_in, buffer, f0_dac, res_core level shift
```

| cell | function |
|---|---|
| bias | NMOS constant-gm reference (K = 8, rppd) with a start-up branch and four 10 uA PMOS outputs |
| gm_in | NMOS differential pair with its own PMOS loads, inputs biased inside through rppd |
| res_core | both active inductors: M1 (cascoded common source), M2 (PMOS follower), an rppd Rf base with three switched rhigh branches across it, C1, Ct, the level shifters with their C_LS bypass, the Q-switch inverters with decoupled gates; drawn in layout/res_core.tcl |
| f0_dac | 5-bit binary current DAC, 27 to 58 unit currents of 1 uA at typical |
| buffer | NMOS source followers with mirrored sinks into the mixer input |
| lorgyrotank | top cell, connects the leaves only |

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | RF input, AC-coupled by the source, biased inside |
| outp, outn | output | buffered tank voltage into the mixer input |
| tankp, tankn | inout | tank nodes, for the 5 kOhm differential load and test access |
| f0_4 .. f0_0 | input | static f0 trim code, CMOS levels; a higher code gives more core current and a higher f0 |
| q_2 .. q_0 | input | static Q trim code, CMOS levels; a higher code gives a larger Rf and a higher Q |

## Results

Figures after the joint trim search of each bench, with the resonator core drawn and simulated extracted
(capacitance only) and the other blocks as schematics with their estimated wire loads. Every figure comes from the
sign-off run of `.ci/run` on a fresh clone of commit 2a669e9, which ended in SIGNOFF PASS for both
configurations (32 of 32 rows and 4 of 4 planted faults for the chain) in 17.6 min (105 CPU-min) on 8 cores. The model rows come from its model and trim-yield benches,
and are marked. doc/datasheet.rst holds the same figures with the trim tables, the damped code region and the
plots, which `make plots` drew from that run's spec folder (SPEC=build/signoff/lorgyrotank/spec of the clone). The rows that are not met are listed in `signoff/pending`.

| row | limit | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| f0_error | at most 1 % | 0.44 % | 0.25 % | 0.28 % | 0.38 % | met |
| q_loaded | 8 to 20 | 13.0 | 13.0 | 12.1 | 8.4 | met |
| noise, 400 to 500 MHz | at most 600 uVrms | 311 | 271 | 294 | 237 | met |
| vin_1pct | at least 10 mV | 57.6 | 56.6 | 72.7 | 64.7 | met |
| function (function_tt at tt), ring-down f0 after a tone burst | at most 1 % | 0.21 % | 0.48 % | 0.62 % | 0.16 % | met |
| f0_error_ff_hot, q_loaded_ff_hot, function_ff_hot (project rows: ff_cold's transistors, 1.32 V and bcs passives at 85 C) | as f0_error, q_loaded and function | | | | 0.62 %, 10.5, 0.88 % | met |
| ringdown_unloaded, q = 7, 20 mismatch samples, late over early window above a floor of 2 nV (every figure an upper bound, see the datasheet) | envelope ratio at most 0.99 | | | | 0.017 to 0.98 | met |
| core_current | at most 1.2 mA | 0.96 mA | | | | met |
| total_power | at most 5 mW | 2.33 mW | | | | met |
| bias_loop | at most 0.8 | 0.47 | 0.46 | 0.48 | 0.46 | met |
| startup | at most 5 us | 0.06 | 0.06 | 0.22 | 0 | met |
| dynamic_range (stretch) | at least 26 dB | 35.3 | 34.1 | 35.1 | 37.2 | met |
| q_order (project row: q = 7 has the smallest unloaded conductance, each code read at its own resonance) | at least 0 mS | 0.107 | 0.084 | 0.094 | 0.113 | met |
| startup_from_zero (project row: bias released from its zero-current state) | at most 1 us | 0.37 | 0.40 | 0.36 | 0.35 | met |
| gm_in_startup (project row) | at most 5 us | 1.18 | 1.99 | 1.71 | 0.93 | met |
| bias_compliance (project row) | at most 3 % | 2.42 | 2.37 | 2.16 | 2.89 | met |
| ringdown_typ_passives (project row, ff_cold with typical passives, on its measured floor) | at most 0.99 | | | | 0.080 | met |
| ringdown_wcs_passives (project row, ff_cold with wcs passives, on its measured floor) | at most 0.99 | | | | 0.60 | met |
| ring_floor (project row: the nominal ring-down's numerical floor, held to the samples' bound of 2 nV) | at most 2 nV | | | | 1.41 nV | met |
| rule_lu_b, rule_wide_space (drawn core) | at most 20 um, at least 0 um | 16.4 um, 0.09 um | | | | met |
| model_f0, model from block benches against the chain at the trim codes (model) | at most 2 % | 0.10 % | 0.004 % | 0.38 % | 0.17 % | met |
| model_f0_codes (project row: the same at the trimmed code, 4 codes either side and one code between benched codes) | at most 2 % | 0.25 % | 0.26 % | 0.68 % | 0.36 % | met |
| model_q (project row: model loaded Q against the chain's at the trimmed pair) | at most 10 % | 1.98 % | 2.15 % | 1.06 % | 2.37 % | met |
| model_noise (project row: model output noise against the chain's .noise, 400 to 500 MHz) | at most 15 % | 2.44 % | 2.82 % | 1.08 % | 0.80 % | met |
| trim_yield, 200 drawn samples from 8 one-die mismatch samples (model, stretch) | at least 99 % | 100 % | 100 % | 100 % | 65.5 % | missed at ff_cold, listed |
| logic_bench, logic_reset (Icarus, no corner) | 0, 0 | 0 failures of 344 checks, 0 unknown bits | | | | met |

The tuning controller (rtl/f0_tune.sv) goes through the kit's stock OpenROAD flow with the reference clock `clk`
constrained at 20 ns and the divided master oscillator `osc` at 15 ns. The slacks are read by OpenSTA on the routed
layout and its extracted parasitics, one library corner at a time, with a 5 % derate early and late. The figures
were printed by `make flow` (the command of the sign-off bench `flow`) on a fresh clone of commit 2a669e9.

| row | limit | figure | status |
|---|---|---|---|
| flow_slack_slow, worst setup and hold slack, slow library (1.08 V, 125 C) | at least 0 ns | 0.273 ns (hold) | met |
| flow_slack_fast, worst setup and hold slack, fast library (1.32 V, -40 C) | at least 0 ns | 0.116 ns (hold) | met |
| flow_route, detailed-route violations | 0 | 0 | met |

The trim codes chosen were f0 code 14 and q code 6 at tt, 29 and 3 at ss_cold, 22 and 2 at ss_hot, and 5 and 7
at ff_cold, and 1 and 7 at ff_cold's transistors, supply and passives at 85 C. The drawn core passes DRC and LVS and its own block row (Q span of 0.32 to 0.84 mS, `signoff run
signoff/res_core.toml`); doc/layout.rst has its figures and doc/res_core_layout.png its picture.

The f0 tuning controller (rtl/f0_tune.sv, doc/tuning_logic.rst) passes its self-checking testbench around the
model's f0 table at all four corners and its Icarus reset test, both printed by `signoff sim
signoff/lorgyrotank.toml logic`. These are logic simulation figures. The analog master oscillator is not built.

## Use

The chain at typical (trim search, then f0, Q, integrated noise, core current and power), with its logs in
build/chain. The netlists and the drawn core are built first:

    make chain

The chain in its test fixture at one code pair, by hand (f0 from an ac sweep at tt). The schematic core reads
well above the extracted one (484.3 against 440.8 MHz at this pair), so CELLS_NETLIST can name the cells.spice of
a sign-off run instead (build/chain/spec/trim/tt/cells.spice after `make chain`):

    make chain-deck F0=14 Q=5

The drawn core alone (build/layout/res_core.gds from layout/res_core.tcl):

    make layout

The model against the chain at every corner, and the controller's f0 table from those runs
(tests/cases/f0_model_table.csv). The model bench trims the chain for its codes, then builds the model from block
benches at the same corner (the die's DAC currents, res_core alone, gm_in and the buffer with their gain and
noise, one finger of each noise device in benches/channel_noise.sp) and compares its f0, Q and noise with the
chain's at those codes, and its f0 at the compared codes:

    make model
    make f0-table

The Q range searched on the block-bench model, outside CI: the Rf base from 1.50 to 2.10 kOhm and C1 from 0.8 to
1.5 times its drawn value, at the four corners and at ff_cold with typical and wcs passives
(build/q_range/search.csv):

    make q-range

The datasheet's plots in doc. Without SPEC the plot run (trim, core and tone at the four corners) is made first in
build/plots, and SPEC can name the spec folder of another sign-off run instead (build/signoff/lorgyrotank/spec
after `make test`):

    make plots

The tests (pytest on the measurement, rules and logic bench code, then the whole sign-off run of the chain and
of the drawn core, then the CPU seconds of every bench run and the pending list):

    make test

The tuning controller's testbench and reset test in Icarus (build/logic):

    make logic

The tuning controller through the OpenROAD flow scripts under `$FLOW_HOME`, in build/flow (the flow is held to
2 cores):

    make flow

The crossing runs, outside CI (each block's shortest benches at the crossings of the ranges, doc/crossings.rst):

    make crossings

The commands above were run on a fresh clone of commit 2a669e9, with an empty HOME and only PATH, PDK_ROOT and
FLOW_HOME set: `make crossings` first, held to 2 of the machine's 8 cores (taskset) and given CROSSING_JOBS=2
while `.ci/run` ran on another clone, then the others in the order of the table on the idle machine. `make plots`
was run in the working tree with SPEC set to the spec folder of that `.ci/run`, in place of its own plot run, and
`make model`, `make f0-table` and `make test` were not part of the record run. The f0 table was written by
`python3 -m lorgyrotank.model table`, the generator that `make f0-table` calls, over model bench runs at the four
corners of the working tree that became commit 2a669e9; the model benches of the `.ci/run` below write the same
table to the byte.

| command | wall time | result |
|---|---|---|
| make crossings CROSSING_JOBS=2 | 16.0 min | exit 1: 1 miss of 64 figures, the buffer's 1.25 mA at crossing 7 against its block budget of 1.2 mA (listed in signoff/pending), the table of doc/crossings.rst |
| make chain | 41 s, netlists and drawn core included | passed, figures as in the results above |
| make chain-deck F0=14 Q=5 | 1 s | passed, f0 = 484.3 MHz (schematic core) |
| make chain-deck F0=14 Q=5 CELLS_NETLIST=(the tt cells.spice of the `.ci/run`) | 1 s | passed, f0 = 440.8 MHz (extracted core) |
| make layout | under 1 s, already built by `make chain` | passed |
| make logic | 7 s | passed, 0 failures of 344 checks |
| make flow | 3.3 min | passed, figures as in the results above |
| make plots SPEC=(the `.ci/run` spec folder) | 1 s | passed, the four plots redrawn with the new trim codes |

## CI time

`.ci/run` on a fresh clone of commit 2a669e9 with an empty HOME, on 8 cores (an Intel Xeon at 2.6 GHz under KVM),
ran its `make test` in 1055 s wall and 6321 CPU-s (6281 s user, 40 s system), printed by `.ci/run` itself, while
the record run of `make crossings` held 2 of the 8 cores. The table gives each bench's CPU seconds as the bench
printed them and as `python3 -m lorgyrotank.cputime build/signoff` summed them at the end of the same log (6249 s
over 87 runs). The rest is pytest, the netlists and the drawn core.

| bench | runs | tt | ss_cold | ss_hot | ff_cold | ff_cold at 85 C | total | share |
|---|---|---|---|---|---|---|---|---|
| stability, 20 mismatch samples | 20 | | | | 2815 | | 2815 | 45 % |
| yield, 8 one-die samples | 4 | 279 | 297 | 195 | 237 | | 1008 | 16 % |
| shift | 4 | 238 | 233 | 197 | 144 | | 812 | 13 % |
| stability_wcs, stability_typ, ring_floor | 3 | | | | 178, 176, 111 | | 465 | 7 % |
| tone | 5 | 57 | 62 | 61 | 58 | 67 | 306 | 5 % |
| flow | 1 | 274 | | | | | 274 | 4 % |
| model | 4 | 66 | 62 | 50 | 56 | | 234 | 4 % |
| trim, and trim in the planted fault bias_resistor_digit | 9 | 17, 15 | 18, 16 | 17, 15 | 16, 15 | 27 | 157 | 3 % |
| core | 4 | 19 | 19 | 18 | 18 | | 73 | 1 % |
| power | 1 | 48 | | | | | 48 | 1 % |
| decks, rules, logic, the other planted faults and res_core | 32 | | | | | | 55 | 1 % |

The rows at ff_cold's transistors, supply and passives at 85 C add one trim and one tone run (94 CPU-s). Runs of
earlier commits with the same decks took 92 to 98 CPU-min on another host and 156 to 162 CPU-min on a slower one
(8 cores of an AMD EPYC under KVM), where each bench took 1.5 to 1.7 times its CPU seconds: the budget of about
150 CPU-min holds on this host and not on that one. A stability sample costs about 140 s: its trim, the unloaded
scan and three ring-downs. The cuts that brought the run from 178 CPU-min on 03a6801 to 78 CPU-min on 533faf6
are described in Bench CPU time (doc/bench_time.rst), with each bench's figures before and after.

`signoff` is a required tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list in `signoff/pending`.

Other tools used from the machine: ngspice 45, xschem and Magic with the IHP SG13G2 kit under `$PDK_ROOT`,
Icarus Verilog 13, Yosys, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME`, GNU make, Python 3 with
numpy, pytest and the klayout module, and matplotlib for `make plots`, which CI does not run. `.ci/run` installs
the Python packages it uses and make, and fails if a tool is missing.

## Layout of the repository

| folder | contents |
|---|---|
| cells | xschem schematics and symbols, one leaf cell a file, and the top cell. Devices were first placed by a one-off script from hand-written netlists, with a net label on every pin, and the schematics are edited as the sources since |
| layout | the Magic script of the drawn core, its nSD fix for rhigh and the plot script of doc/res_core_layout.png |
| rtl | the f0 tuning controller in SystemVerilog, and its testbench and reset test in rtl/tb |
| flow | the tuning controller's flow configuration, its constraints, the routing track and layer settings, and the slack script |
| benches | plain ngspice decks (the chain's test fixture, start-up, bias loop gain, bias compliance, the core block bench) and the crossing configuration |
| lorgyrotank | Python: the chain decks built on the fixture deck, the joint trim search, the command benches, the block benches and the model built on them, the Q range search, the measurement code, the tuning controller's bench wrapper, the flow runner, the crossing runs, the layout rules script and the datasheet plots |
| signoff | the sign-off configurations (the chain, and the drawn core as a block), the locked limits (a copy) and the pending list |
| tests | pytest tests, written test cases, planted faults |
| doc | datasheet and its plots, design review, trim model, design notes, bench CPU time, crossing runs, core layout, tuning controller |
