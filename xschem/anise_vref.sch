v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=VSTORE}
C {devices/iopin.sym} 0 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -340 0 0 {name=p3 lab=VBP}
C {devices/opin.sym} 0 -310 0 0 {name=p4 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP1 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l1 lab=VG3}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l3 lab=VSTORE}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 lab=VSTORE}
T {unit mirror, I0 into M3 and M1} 140 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -200 0 0 {name=MP5 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -170 0 0 {name=l5 lab=VG5}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 480 -230 0 0 {name=l7 lab=VSTORE}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l8 lab=VSTORE}
T {unit mirror, I0 into M5} 400 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -200 0 0 {name=M1A L=6.8 W=1.7 nf=1 mult=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -230 0 0 {name=l9a lab=VG1}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l10a lab=VG1}
C {devices/lab_pin.sym} 740 -170 0 0 {name=l11a lab=VSS}
C {devices/lab_pin.sym} 740 -200 0 0 {name=l12a lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=M1B L=6.8 W=1.7 nf=1 mult=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 770 0 0 {name=l9b lab=VG1}
C {devices/lab_pin.sym} 700 800 0 0 {name=l10b lab=VG1}
C {devices/lab_pin.sym} 740 830 0 0 {name=l11b lab=VSS}
C {devices/lab_pin.sym} 740 800 0 0 {name=l12b lab=VSS}
T {CTAT VGS1, two units of W=1.7 L=6.8, the unit of both sinks;
area set by mismatch, 1 mV sigma a unit} 660 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -200 0 0 {name=M3 L=11.2 W=1.4 nf=1 mult=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l13 lab=VG3}
C {devices/lab_pin.sym} 960 -200 0 0 {name=l14 lab=VG3}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l15 lab=VG1}
C {devices/lab_pin.sym} 1000 -200 0 0 {name=l16 lab=VSS}
T {dense lvt side of pair 1, W/L 1/8, 15.7 um2 for 1.4 mV sigma} 920 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 20 0 0 {name=MC2 L=0.5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -10 0 0 {name=l17 lab=VSTORE}
C {devices/lab_pin.sym} 180 20 0 0 {name=l18 lab=VG3}
C {devices/lab_pin.sym} 220 50 0 0 {name=l19 lab=CAS2}
C {devices/lab_pin.sym} 220 20 0 0 {name=l20 lab=VSS}
T {cascode, keeps M2 drain off VSTORE} 140 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 20 0 0 {name=M2 L=2.5 W=6.6 nf=1 mult=1 ad=1.914 as=1.914 pd=13.78 ps=13.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -10 0 0 {name=l21 lab=CAS2}
C {devices/lab_pin.sym} 440 20 0 0 {name=l22 lab=VG3}
C {devices/lab_pin.sym} 480 50 0 0 {name=l23 lab=MID}
C {devices/lab_pin.sym} 480 20 0 0 {name=l24 lab=VSS}
T {sparse svt side of pair 1, W=6.6 sets the PTAT weight for a flat VREF, 0 to 70 C} 400 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 20 0 0 {name=MS2A L=6.8 W=1.7 nf=1 mult=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -10 0 0 {name=l25a lab=MID}
C {devices/lab_pin.sym} 700 20 0 0 {name=l26a lab=VG1}
C {devices/lab_pin.sym} 740 50 0 0 {name=l27a lab=VSS}
C {devices/lab_pin.sym} 740 20 0 0 {name=l28a lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 1020 0 0 {name=MS2B L=6.8 W=1.7 nf=1 mult=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 990 0 0 {name=l25b lab=MID}
C {devices/lab_pin.sym} 700 1020 0 0 {name=l26b lab=VG1}
C {devices/lab_pin.sym} 740 1050 0 0 {name=l27b lab=VSS}
C {devices/lab_pin.sym} 740 1020 0 0 {name=l28b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 2020 0 0 {name=MS2C L=6.8 W=1.7 nf=1 mult=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1990 0 0 {name=l25c lab=MID}
C {devices/lab_pin.sym} 700 2020 0 0 {name=l26c lab=VG1}
C {devices/lab_pin.sym} 740 2050 0 0 {name=l27c lab=VSS}
C {devices/lab_pin.sym} 740 2020 0 0 {name=l28c lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 3020 0 0 {name=MS2D L=6.8 W=1.7 nf=1 mult=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2990 0 0 {name=l25d lab=MID}
C {devices/lab_pin.sym} 700 3020 0 0 {name=l26d lab=VG1}
C {devices/lab_pin.sym} 740 3050 0 0 {name=l27d lab=VSS}
C {devices/lab_pin.sym} 740 3020 0 0 {name=l28d lab=VSS}
T {sink 2 I0, four units} 660 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 20 0 0 {name=M5 L=11.2 W=1.4 nf=1 mult=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 -10 0 0 {name=l29 lab=VG5}
C {devices/lab_pin.sym} 960 20 0 0 {name=l30 lab=VG5}
C {devices/lab_pin.sym} 1000 50 0 0 {name=l31 lab=MID}
C {devices/lab_pin.sym} 1000 20 0 0 {name=l32 lab=VSS}
T {dense lvt side of pair 2, as M3} 920 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 240 0 0 {name=MC4 L=0.5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 210 0 0 {name=l33 lab=VSTORE}
C {devices/lab_pin.sym} 180 240 0 0 {name=l34 lab=VG5}
C {devices/lab_pin.sym} 220 270 0 0 {name=l35 lab=CAS4}
C {devices/lab_pin.sym} 220 240 0 0 {name=l36 lab=VSS}
T {cascode, line sensitivity} 140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 240 0 0 {name=M4 L=2.5 W=6.6 nf=1 mult=1 ad=1.914 as=1.914 pd=13.78 ps=13.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 210 0 0 {name=l37 lab=CAS4}
C {devices/lab_pin.sym} 440 240 0 0 {name=l38 lab=VG5}
C {devices/lab_pin.sym} 480 270 0 0 {name=l39 lab=VREF}
C {devices/lab_pin.sym} 480 240 0 0 {name=l40 lab=VSS}
T {sparse svt side of pair 2, W as M2} 400 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 240 0 0 {name=MS4 L=6.8 W=1.7 nf=1 mult=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 210 0 0 {name=l41 lab=VREF}
C {devices/lab_pin.sym} 700 240 0 0 {name=l42 lab=VG1}
C {devices/lab_pin.sym} 740 270 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 740 240 0 0 {name=l44 lab=VSS}
T {sink I0/2, one unit} 660 290 0 0 0.2 0.2 {}
