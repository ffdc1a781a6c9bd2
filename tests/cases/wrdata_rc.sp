wrdata_rc.sp: RC step written by wrdata
v1 a 0 pwl(0 0 1u 1)
r1 a b 1k
c1 b 0 1n
.control
set num_threads=1
tran 0.5u 4u
set wr_singlescale
set wr_vecnames
wrdata wrdata_rc.txt v(a) v(b)
.endc
.end
