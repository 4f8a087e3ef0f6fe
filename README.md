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
| f0_dac | 5-bit binary current DAC, 29 to 60 unit currents of 1 uA at typical |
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

Figures at the typical corner (tt, 1.2 V, 27 C) from the schematic, first-cut transistors, after the joint trim
search of each bench, as printed by `signoff run signoff/lorgyrotank.toml`. None comes from an extracted layout or
from the model yet. The rows that are not met, and the corners where they are not, are listed in
`signoff/pending`.

| row | limit | tt | other corners | status |
|---|---|---|---|---|
| f0_error | at most 1 % | 0.41 % | 6.0 % ss_cold, 20.8 % ss_hot, 1.8 % ff_cold | met at tt only |
| q_loaded | 8 to 20 | 9.0 | 11.0 to 13.2 | met at every corner |
| noise, 400 to 500 MHz | at most 600 uVrms | 252 uVrms | 77 to 282 uVrms | met at every corner |
| vin_1pct | at least 10 mV | 75.9 mV | 47.9 to 63.2 mV | met at every corner |
| core_current | at most 1.2 mA | 0.906 mA | (tt row) | met |
| total_power | at most 5 mW | 2.73 mW | (tt row) | met |
| function_tt, ring-down f0 after a tone burst | at most 1 % | 0.52 % | (tt row) | met |
| function | at most 1 % | 0.52 % | 6.0 % ss_cold, 20.7 % ss_hot, 2.0 % ff_cold | met at tt only |
| ringdown_unloaded, q = 7 | envelope ratio at most 0.99 | (ff_cold row) | 1.10 to 4.31 over 20 samples at ff_cold | not met |
| bias_loop | at most 0.8 | 0.46 | 0.46 to 0.47 | met at every corner |
| startup | at most 5 us | 0 us | up to 0.09 us (ss_cold) | met at every corner |
| dynamic_range (stretch) | at least 26 dB | 37.5 dB | 36.1 to 47.0 dB | met at every corner |
| q_order (project row: q = 7 has the smallest unloaded conductance) | at least 0 mS | 0.019 mS | 0.004 to 0.049 mS | met at every corner |
| ringdown_typ_passives (project row, ff_cold with typical passives) | at most 0.99 | (ff_cold row) | 1.0006 | not met |
| ringdown_wcs_passives (project row, ff_cold with wcs passives) | at most 0.99 | (ff_cold row) | 0.9993 | not met |

The figures were printed by a whole run of this configuration (`signoff run signoff/lorgyrotank.toml`) on the
first-cut schematics (schematic netlists with estimated wire loads and the kit's junction areas). The trim codes
chosen at tt were f0 code 17 and q code 1. The model, the layout, the tuning logic and the trim yield are not
built yet.

## Use

The chain at typical (trim search, then f0, Q, integrated noise, core current and power):

    make chain

The drawn core (build/layout/res_core.gds from layout/res_core.tcl):

    make layout

The tests (pytest on the measurement and rules code, then the whole sign-off run of the chain and of the drawn
core, then the pending list):

    make test

The crossing runs, outside CI (each block's shortest benches at the crossings of the ranges, doc/crossings.rst):

    make crossings

`signoff` is a required tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list in `signoff/pending`.

Other tools used from the machine: ngspice 45, xschem and Magic with the IHP SG13G2 kit under `$PDK_ROOT`, GNU
make, Python 3 with numpy, pytest and the klayout module. `.ci/run` installs the Python packages and make, and
fails if a tool is missing.

## Layout of the repository

| folder | contents |
|---|---|
| cells | xschem schematics and symbols, one leaf cell a file, and the top cell. Devices were first placed by a one-off script from hand-written netlists, with a net label on every pin, and the schematics are edited as the sources since |
| layout | the Magic script of the drawn core, its nSD fix for rhigh and the plot script of doc/res_core_layout.png |
| benches | plain ngspice decks (start-up, bias loop gain, bias compliance, the core block bench) and the crossing configuration |
| lorgyrotank | Python: the chain fixture, the joint trim search, the command benches, the measurement code, the crossing runs and the layout rules script |
| signoff | the sign-off configurations (the chain, and the drawn core as a block), the locked limits (a copy) and the pending list |
| tests | pytest tests, written test cases, planted faults |
| doc | design review, trim model, design notes, crossing runs, core layout |
