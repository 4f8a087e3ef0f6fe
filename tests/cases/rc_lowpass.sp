rc low-pass for the wrdata reader tests
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n ic=1
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 10 1k 10meg
wrdata rc_lowpass_ac.txt v(out) v(in) i(v1)
tran 50n 5u 0 50n uic
wrdata rc_lowpass_tran.txt v(out) v(in)
quit
.endc
.end
