* lorgyrotank chain in its test fixture at one f0 and q code

* A hand run puts three includes after the title line: a corner header as the sign-off tool writes it (the kit's
* corner sections of cornerMOSlv, cornerMOShv, cornerRES, cornerCAP, cornerHBT and cornerDIO, the bondpad
* library, .temp and .param vdd), the leaf cells from build/netlist/ (bias, gm_in, res_core, f0_dac, buffer), and
* the top cell build/netlist/lorgyrotank.spice. The sign-off tool hands over the extracted res_core in place of
* the schematic one. ngspice must start where a .spiceinit loads the kit's OSDI models (psp103, r3_cmc) as the
* tool's does. make chain-deck F0=.. Q=.. writes all of it under build/chain_deck and runs the ac below at tt.

* trim codes
.param f0_code = 12
.param q_code = 5

* drive
.param vdd = 1.2
.param ramp = 200n
.param tone_amplitude = 0
.param tone_frequency = 434meg
.param tone_start = 0
.param tone_cycles = 0
.param kick_time = 5n
.param kick_volts = 1m

xdut vdd 0 inp inn outp outn tankp tankn f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 lorgyrotank

* a power-up run takes the ramp with tran uic
vsup vdd 0 dc {vdd}
* ramp variant: vsup vdd 0 pwl(0 0 {ramp} {vdd})

* input: 100 ohm differential source through 2 pF couplers
* the second source of each side cancels the tone after tone_cycles periods
vsp sp spx dc 0 ac 0.5 sin(0 {tone_amplitude / 2} {tone_frequency} {tone_start})
vsq spx 0 dc 0 sin(0 {-tone_amplitude / 2} {tone_frequency} {tone_start + tone_cycles / tone_frequency})
vsn sn snx dc 0 ac 0.5 180 sin(0 {-tone_amplitude / 2} {tone_frequency} {tone_start})
vsr snx 0 dc 0 sin(0 {tone_amplitude / 2} {tone_frequency} {tone_start + tone_cycles / tone_frequency})

* rppd length from the kit's typical sheet and head: l = (R - 70u / w) * (w + 6n) / 260
* 50 ohm at w = 10u
xrsp sp sq 0 rppd w=10u l=1.655e-06 m=1 b=0
xrsn sn sr 0 rppd w=10u l=1.655e-06 m=1 b=0

* cap_cmim side = sqrt(C / 1.5m), 2 pF
xccp sq inp cap_cmim w=3.651e-05 l=3.651e-05 m=1
xccn sr inn cap_cmim w=3.651e-05 l=3.651e-05 m=1

* static pins through 1 kohm (w = 1u), each at vdd for a high bit of its code
vpin_f0_0 pin_f0_0 0 dc {vdd * (floor(f0_code / 1) - 2 * floor(f0_code / 2))}
xrpin_f0_0 pin_f0_0 f0_0 0 rppd w=1u l=3.598e-06 m=1 b=0
vpin_f0_1 pin_f0_1 0 dc {vdd * (floor(f0_code / 2) - 2 * floor(f0_code / 4))}
xrpin_f0_1 pin_f0_1 f0_1 0 rppd w=1u l=3.598e-06 m=1 b=0
vpin_f0_2 pin_f0_2 0 dc {vdd * (floor(f0_code / 4) - 2 * floor(f0_code / 8))}
xrpin_f0_2 pin_f0_2 f0_2 0 rppd w=1u l=3.598e-06 m=1 b=0
vpin_f0_3 pin_f0_3 0 dc {vdd * (floor(f0_code / 8) - 2 * floor(f0_code / 16))}
xrpin_f0_3 pin_f0_3 f0_3 0 rppd w=1u l=3.598e-06 m=1 b=0
vpin_f0_4 pin_f0_4 0 dc {vdd * (floor(f0_code / 16) - 2 * floor(f0_code / 32))}
xrpin_f0_4 pin_f0_4 f0_4 0 rppd w=1u l=3.598e-06 m=1 b=0
vpin_q_0 pin_q_0 0 dc {vdd * (floor(q_code / 1) - 2 * floor(q_code / 2))}
xrpin_q_0 pin_q_0 q_0 0 rppd w=1u l=3.598e-06 m=1 b=0
vpin_q_1 pin_q_1 0 dc {vdd * (floor(q_code / 2) - 2 * floor(q_code / 4))}
xrpin_q_1 pin_q_1 q_1 0 rppd w=1u l=3.598e-06 m=1 b=0
vpin_q_2 pin_q_2 0 dc {vdd * (floor(q_code / 4) - 2 * floor(q_code / 8))}
xrpin_q_2 pin_q_2 q_2 0 rppd w=1u l=3.598e-06 m=1 b=0

* 5 kohm differential load (w = 1u)
* an unloaded run parks the same resistor across ground, so that a mismatch sample keeps its draws
xrload tankp lm 0 rppd w=1u l=1.908e-05 m=1 b=0
vlm lm tankn dc 0
* unloaded variant: xrload park park 0 rppd w=1u l=1.908e-05 m=1 b=0
* unloaded variant: vlm park 0 dc 0

* mixer input model on each output: 2 pF in series, then 0.25 pF to ground and 2 kohm (w = 1u) to mid-supply
xcm1p outp mp cap_cmim w=3.651e-05 l=3.651e-05 m=1
xcm2p mp 0 cap_cmim w=1.291e-05 l=1.291e-05 m=1
xrmp mp mid 0 rppd w=1u l=7.468e-06 m=1 b=0
xcm1n outn mn cap_cmim w=3.651e-05 l=3.651e-05 m=1
xcm2n mn 0 cap_cmim w=1.291e-05 l=1.291e-05 m=1
xrmn mn mid 0 rppd w=1u l=7.468e-06 m=1 b=0
vmid mid 0 dc {vdd / 2}

* tank probe: ac current into tankp, and for a ring-down the kick, a charge of kick_volts across 3 pF in 100 ps
iip 0 tankp dc 0 ac 0
* kick variant: iip 0 tankp dc 0 ac 0 pulse(0 {kick_volts * 3e-12 / 100e-12} {kick_time} 50p 50p 5e-11 1)

* from the default start Newton cuts M2 off and loses each gyrator's dc loop, so y starts near its level
.nodeset v(tankp)=0.8 v(tankn)=0.8 v(xdut.xcore.yp)=0.35 v(xdut.xcore.yn)=0.35

.control
set num_threads=1

* coarse sweep over the trim range, then 401 points across 4 % about its peak
ac lin 201 250meg 750meg
let gain = abs((v(outp) - v(outn)) / (v(sp) - v(sn)))
let peak = vecmax(real(frequency) * (gain ge vecmax(gain)))
let low = peak * 0.98
let high = peak * 1.02
ac lin 401 $&low $&high
let gain = abs((v(outp) - v(outn)) / (v(sp) - v(sn)))
let f0 = vecmax(real(frequency) * (gain ge vecmax(gain)))
print f0
.endc

.end
