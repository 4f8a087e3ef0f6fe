* bias output current over the output compliance range

vsup vdd 0 {vdd}
xref vdd 0 loop loop gm buf dac ls bias

* every output forced together by one source, each through its own ammeter
vforce force 0 0
vgm force gm 0
vbuf force buf 0
vdac force dac 0
vls force ls 0

.control
save all
dc vforce 0 1.4 5m

* window from 0.3 V to vdd - 0.25 V; points outside it are pushed off the max and min
let window = (v(force) ge 0.3) * (v(force) le v(vdd) - 0.25)
let worst = 0
foreach out vgm vbuf vdac vls
  let current = -i($out)
  let top = vecmax(current * window)
  let bottom = vecmin(current * window + (1 - window) * 1)
  let loss = 100 * (top - bottom) / top
  let worst = (loss gt worst) * loss + (loss le worst) * worst
end
let loss_pct = worst
print loss_pct
* cpu time of the whole run from /proc, because rusage times the analyses alone
shell PYTHONPATH=$ROOT python3 -m lorgyrotank.cputime --simulator
.endc

.end
