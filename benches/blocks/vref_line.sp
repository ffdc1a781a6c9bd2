* ----------------------------------------------------------------------------
* vref_line.sp: VREF against a slowly falling VSTORE
* ----------------------------------------------------------------------------
.option num_threads=1 method=gear

* 0 to 1.95 V with EN low, enable at 2.2 ms, settle, then 1.95 to 1.0 V at 0.1 V/ms
vsup vs 0 pwl(0 0 1.95m 1.95 3.0m 1.95 12.5m 1.0)
rsup vs vstore 100
ven  enx 0 pwl(0 0 2.2m 0 2.21m 1.95)
ren  enx en 10k
xref vstore 0 en vbp vbn rdy anise_iref
xvref vstore 0 vbp vref anise_vref
* comparator as the reference's load, its other input held low
xcmp vstore 0 vbp vbn rdy 0 vref cmpo anise_cmp
cbp  vbp 0 30f
cbn  vbn 0 30f
cref vref 0 15f

.save v(vstore) v(vref) v(vbp) v(rdy) v(xvref.vg3) v(xvref.vg5) v(xvref.mid) v(xvref.vg1)
.tran 2u 12.5m uic
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata vref_line.txt v(vstore) v(vref) v(vbp) v(rdy) v(xvref.vg3) v(xvref.vg5) v(xvref.mid) v(xvref.vg1)
.endc
.end
