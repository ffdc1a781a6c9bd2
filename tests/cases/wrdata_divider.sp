wrdata_divider.sp: divider on a supply ramp, with its current
vsrc vsrc 0 pwl(0 0 10u 1.5)
rsrc vsrc vstore 100
cdec vstore 0 10p
rtop vstore tap 1meg
rbot tap 0 1meg
ctap tap 0 1p
.control
set num_threads=1
tran 0.2u 20u uic
set wr_singlescale
set wr_vecnames
wrdata wrdata_divider.txt v(vstore) v(tap) i(vsrc)
.endc
.end
