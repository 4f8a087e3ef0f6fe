* res_core alone: unloaded differential conductance at 434 MHz with the Q switches open and closed

.param qlevel = 0

vsup vdd 0 {vdd}
xcore vdd 0 tankp tankn q_0 q_1 q_2 icore ils res_core

* bias: 40 uA drawn from icore, 10 uA fed into ils
iicore icore 0 dc 40u
iils vdd ils dc 10u

* q pins through 1 kohm, all low (q = 0) or all high (q = 7)
vq_0 pin_0 0 dc {qlevel * vdd}
vq_1 pin_1 0 dc {qlevel * vdd}
vq_2 pin_2 0 dc {qlevel * vdd}
xrq_0 pin_0 q_0 0 rppd w=1u l=3.598u m=1 b=0
xrq_1 pin_1 q_1 0 rppd w=1u l=3.598u m=1 b=0
xrq_2 pin_2 q_2 0 rppd w=1u l=3.598u m=1 b=0

* unit ac current into tankp alone: with no load the conductance per side is Re(1 / (vp - vn))
iip 0 tankp dc 0 ac 1

.control
ac lin 1 434meg 434meg
let gu_open = real(1 / (v(tankp) - v(tankn)))
alterparam qlevel = 1
reset
ac lin 1 434meg 434meg
let gu_closed = real(1 / (v(tankp) - v(tankn)))
let gu_q0_ms = ac1.gu_open * 1e3
let gu_q7_ms = gu_closed * 1e3
let q_span_ms = gu_q0_ms - gu_q7_ms
print gu_q0_ms
print gu_q7_ms
print q_span_ms
* cpu time of the whole run from /proc, because rusage times the analyses alone
shell PYTHONPATH=$ROOT python3 -m lorgyrotank.cputime --simulator
.endc

.end
