* input stage start-up behind the bias from supply ramps of 1 us and 100 us

.subckt stage vdd
xref vdd 0 loop loop gm buf dac ls bias
xbuf buf buf 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xdac dac dac 0 0 sg13_lv_nmos w=0.5u l=8u ng=1 m=10
xls ls ls 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xgm vdd 0 inp inn outp outn gm gm_in

* 50 ohm source per side through the 2 pF couplers
xrsp 0 sp 0 rppd w=10u l=1.655u m=1 b=0
xrsn 0 sn 0 rppd w=10u l=1.655u m=1 b=0
xccp sp inp cap_cmim w=36.51u l=36.51u m=1
xccn sn inn cap_cmim w=36.51u l=36.51u m=1

* tank stand-in: 2.8 pF and 1 kohm to a level at two thirds of the supply
xctp outp 0 cap_cmim w=43.2u l=43.2u m=1
xctn outn 0 cap_cmim w=43.2u l=43.2u m=1
xrtp outp tank 0 rppd w=1u l=3.598u m=1 b=0
xrtn outn tank 0 rppd w=1u l=3.598u m=1 b=0
xrtop vdd tank 0 rppd w=1u l=17.99u m=1 b=0
xrbot tank 0 0 rppd w=1u l=35.98u m=1 b=0
.ends

vfast vdd_fast 0 pwl(0 0 1u {vdd})
xfast vdd_fast stage
vslow vdd_slow 0 pwl(0 0 100u {vdd})
xslow vdd_slow stage

.options method=gear reltol=1e-4

.control
save @n.xfast.xgm.xm2.nsg13_lv_nmos[ids] @n.xslow.xgm.xm2.nsg13_lv_nmos[ids]
tran 10n 130u 0 20n

let last = length(time) - 1
let tail_fast = @n.xfast.xgm.xm2.nsg13_lv_nmos[ids]
let tail_slow = @n.xslow.xgm.xm2.nsg13_lv_nmos[ids]
let tail_ua = 1e6 * tail_fast[last]
print tail_ua
let out_fast = abs(tail_fast / tail_fast[last] - 1) gt 0.02
let out_slow = abs(tail_slow / tail_slow[last] - 1) gt 0.02

* last time outside the 2 % band, counted from 95 % of the supply
let settle_fast = vecmax(out_fast * time) - 0.95u
let settle_slow = vecmax(out_slow * time) - 95u
let worse = (settle_fast gt settle_slow) * settle_fast + (settle_fast le settle_slow) * settle_slow
let tail_settle_us = abs(1e6 * (worse gt 0) * worse)
print tail_settle_us
* cpu time of the whole run from /proc, because rusage times the analyses alone
shell PYTHONPATH=$ROOT python3 -m lorgyrotank.cputime --simulator
.endc

.end
