* bias start-up from its zero-current state with the supply up

vsup vdd 0 {vdd}
xref vdd 0 loop loop gm buf dac ls bias
xgm gm gm 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xbuf buf buf 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xdac dac dac 0 0 sg13_lv_nmos w=0.5u l=8u ng=1 m=10
xls ls ls 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* hold: a wide nmos clamps the loop node to vss until 2 us, gate driven through 1 kohm
xhold loop hold_gate 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
vrelease release 0 pulse({vdd} 0 2u 1n 1n 1 2)
xrgate release hold_gate 0 rppd w=1u l=3.598u m=1 b=0

.options method=gear reltol=1e-4

.control
save v(xref.nr)
tran 2n 12u 0 5n

* the reference current is v(nr) over the core resistor, so its ratio to the final value needs no resistance
let last = length(time) - 1
let ref = v(xref.nr)
let final_v = ref[last]
let held_v = vecmax(abs(ref) * (time lt 1.9u))
print final_v held_v

* last time outside the 2 % band after the release; a reference that never leaves its held level reads the
* whole 10 us window, because a band around a near-zero final value would pass at once
let out = abs(ref / final_v - 1) gt 0.02
let settle = vecmax(out * time) - 2u
let started = final_v gt 10 * held_v + 10m
let hold_us = 1e6 * (started * settle + (1 - started) * 10u)
print hold_us
* cpu time of the whole run from /proc, because rusage times the analyses alone
shell PYTHONPATH=$ROOT python3 -m lorgyrotank.cputime --simulator
.endc

.end
