* ----------------------------------------------------------------------------
* buf.sp: Schmitt thresholds, gating and power-up of the output buffer
* ----------------------------------------------------------------------------
.option num_threads=1

* supply from 0 V at 10 V/ms, EN tied to it, RDY late
vsup vsup 0 pwl(0 0 {vdd*1e-4} {vdd})
rsup vsup vstore 1k
ven enx 0 pwl(0 0 {vdd*1e-4} {vdd} 750u {vdd} 750.01u 0 800u 0 800.01u {vdd})
ren enx en 10k
vrdy rdyx 0 pwl(0 0 200u 0 200.01u {vdd})
rrdy rdyx rdy 10k
* comparator output: slow edges up, down, then held high across an EN pulse
vin inx 0 pwl(0 0 300u 0 400u {vdd} 500u {vdd} 600u 0 700u 0 700.01u {vdd})
rin inx in 100k

xbuf vstore 0 en rdy in pg anise_buf
* CMOS input and 2 pF
xload pg 0 vstore vstore 0 pgload loadinv
cpg pg 0 2p
.subckt loadinv a vss vdd vp vn y
xn y a vss vn sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vp sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.tran 100n 900u
.control
set num_threads=1
run
let ratio = v(pg)/(v(vstore)+1e-3)
let half = 0.5*v(vstore)
meas tran peak max ratio from=1u to=299u
let pg_peak_pct = 100*peak
meas tran t_up when v(pg)=half rise=1 td=300u
meas tran t_dn when v(pg)=half fall=1 td=300u
meas tran t_en when v(pg)=half fall=2 td=300u
meas tran t_re when v(pg)=half rise=3 td=300u
meas tran vin_up find v(in) at=t_up
meas tran vin_dn find v(in) at=t_dn
meas tran isup avg i(vsup) from=250u to=290u
meas tran vs avg v(vstore) from=250u to=290u
let schmitt_up_pct = 100*vin_up/vs
let schmitt_dn_pct = 100*vin_dn/vs
let iq_na = -1e9*isup
let ok1 = (t_up gt 300u) & (t_up lt 400u)
let ok2 = (t_dn gt 500u) & (t_dn lt 600u)
let ok3 = (t_en gt 750u) & (t_en lt 752u)
let ok4 = (t_re gt 800u) & (t_re lt 802u)
let edges_ok = ok1 & ok2 & ok3 & ok4 & (pg_peak_pct lt 10)
print pg_peak_pct schmitt_up_pct schmitt_dn_pct iq_na edges_ok
.endc
.end
