RC lowpass for the wrdata reader tests
v1 in 0 sin(0 1 100meg)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 20n
wrdata rc_tran.txt v(in) v(out) i(v1)
.endc
.end
