* constant-gm loop gain, broken between loop_out and loop_in

vsup vdd 0 {vdd}
xbias vdd 0 loop_out loop_in ib_gm ib_buf ib_dac ib_ls bias

* next stages
xgm ib_gm ib_gm 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xdac ib_dac ib_dac 0 0 sg13_lv_nmos w=0.5u l=8u ng=1 m=10
xls ib_ls ib_ls 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* loop break: the inductor closes the loop at dc, the capacitor injects the test signal
lbreak loop_out loop_in 1g
cinject loop_in test 1k
vtest test 0 dc 0 ac 1

* the break takes the gates on loop_in (eight 4u/2u nmos over the 50u rppd, and their wire) off loop_out,
* so a biased copy of them and an equal wire load are put back on loop_out
xgate_copy vdd loop_out copy_source 0 sg13_lv_nmos w=4u l=2u ng=1 m=8
xres_copy copy_source 0 0 rppd w=1u l=50u m=1 b=0
xwire_copy loop_out 0 cparasitic c=10f

.control
ac dec 20 1k 10g
let loop_gain = vecmax(mag(v(loop_out) / v(loop_in)))
print loop_gain
* cpu time of the whole run from /proc, because rusage times the analyses alone
shell PYTHONPATH=$ROOT python3 -m lorgyrotank.cputime --simulator
.endc

.end
