* bias start-up from supply ramps of 1 us and 100 us

* fast ramp
vfast vdd_fast 0 pwl(0 0 1u {vdd})
xfast vdd_fast 0 loop_fast loop_fast gm_fast buf_fast dac_fast ls_fast bias
xgm_fast gm_fast gm_fast 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xbuf_fast buf_fast buf_fast 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xdac_fast dac_fast dac_fast 0 0 sg13_lv_nmos w=0.5u l=8u ng=1 m=10
xls_fast ls_fast ls_fast 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* slow ramp
vslow vdd_slow 0 pwl(0 0 100u {vdd})
xslow vdd_slow 0 loop_slow loop_slow gm_slow buf_slow dac_slow ls_slow bias
xgm_slow gm_slow gm_slow 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xbuf_slow buf_slow buf_slow 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xdac_slow dac_slow dac_slow 0 0 sg13_lv_nmos w=0.5u l=8u ng=1 m=10
xls_slow ls_slow ls_slow 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

.options method=gear reltol=1e-4

.control
save v(xfast.nr) v(xslow.nr)
tran 10n 130u 0 20n

* the reference current is v(nr) over the core resistor, so its ratio to the final value needs no resistance
let last = length(time) - 1
let ref_fast = v(xfast.nr)
let ref_slow = v(xslow.nr)
let out_fast = abs(ref_fast / ref_fast[last] - 1) gt 0.02
let out_slow = abs(ref_slow / ref_slow[last] - 1) gt 0.02

* last time outside the 2 % band, counted from 95 % of the supply
let settle_fast = vecmax(out_fast * time) - 0.95u
let settle_slow = vecmax(out_slow * time) - 95u
let worse = (settle_fast gt settle_slow) * settle_fast + (settle_fast le settle_slow) * settle_slow
let settle_us = abs(1e6 * (worse gt 0) * worse)
print settle_us
* cpu time of the whole run from /proc, because rusage times the analyses alone
shell PYTHONPATH=$ROOT python3 -m lorgyrotank.cputime --simulator
.endc

.end
