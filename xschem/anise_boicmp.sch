v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=VSTORE}
C {devices/iopin.sym} 0 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -340 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} 0 -310 0 0 {name=p4 lab=VBN}
C {devices/ipin.sym} 0 -280 0 0 {name=p5 lab=RDY}
C {devices/ipin.sym} 0 -250 0 0 {name=p6 lab=INP}
C {devices/ipin.sym} 0 -220 0 0 {name=p7 lab=INM}
C {devices/opin.sym} 0 -190 0 0 {name=p8 lab=OUT}
T {anise_boicmp.sch: brown-out warning comparator} 0 -460 0 0 0.4 0.4 {}
T {VBN not used, every bias comes from VBP} 100 -390 0 0 0.2 0.2 {}
T {INP is VREF and INM the warning tap, so OUT is high below the
warning level and held low, above it, until RDY} 100 -150 0 0 0.2 0.2 {}
T {input pair, two W=4 L=4 units a side for a common-centroid pair:
32 um2 a side for about 4 mV of offset sigma, at 1.3 times
the PG pair's gate area on VREF} 240 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=M1A L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1a lab=tail}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2a lab=INP}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3a lab=stage1}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4a lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1100 0 0 {name=M1B L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l1b lab=tail}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l2b lab=INP}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l3b lab=stage1}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l4b lab=tail}
T {matched to M1, one unit a side} 540 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 100 0 0 {name=M2A L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l5a lab=tail}
C {devices/lab_pin.sym} 480 100 0 0 {name=l6a lab=INM}
C {devices/lab_pin.sym} 520 130 0 0 {name=l7a lab=mirror}
C {devices/lab_pin.sym} 520 100 0 0 {name=l8a lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1100 0 0 {name=M2B L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1070 0 0 {name=l5b lab=tail}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l6b lab=INM}
C {devices/lab_pin.sym} 520 1130 0 0 {name=l7b lab=mirror}
C {devices/lab_pin.sym} 520 1100 0 0 {name=l8b lab=tail}
T {mirror output, two W=2 L=4 units: the mirror's mismatch
dominated the offset at W=1 L=2 (9 mV sigma)} 840 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M3A L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l9a lab=stage1}
C {devices/lab_pin.sym} 780 100 0 0 {name=l10a lab=mirror}
C {devices/lab_pin.sym} 820 130 0 0 {name=l11a lab=VSS}
C {devices/lab_pin.sym} 820 100 0 0 {name=l12a lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=M3B L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l9b lab=stage1}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l10b lab=mirror}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l11b lab=VSS}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l12b lab=VSS}
T {mirror diode, two units, W/L of M5 for low systematic offset} 1140 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=M4A L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l13a lab=mirror}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l14a lab=mirror}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l15a lab=VSS}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l16a lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1100 0 0 {name=M4B L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1070 0 0 {name=l13b lab=mirror}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l14b lab=mirror}
C {devices/lab_pin.sym} 1120 1130 0 0 {name=l15b lab=VSS}
C {devices/lab_pin.sym} 1120 1100 0 0 {name=l16b lab=VSS}
T {second stage, a small gate keeps stage1 fast; at W/L=1 it runs at
twice the mirror's current density, where W=0.5 L=1 ran at four times
and left 4.8 mV of offset at ff 70C} 240 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 350 0 0 {name=M5 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 320 0 0 {name=l17 lab=X}
C {devices/lab_pin.sym} 180 350 0 0 {name=l18 lab=stage1}
C {devices/lab_pin.sym} 220 380 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 220 350 0 0 {name=l20 lab=VSS}
T {second stage load, 2 x I0, unit repeated} 540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 350 0 0 {name=M6A L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 320 0 0 {name=l21a lab=VSTORE}
C {devices/lab_pin.sym} 480 350 0 0 {name=l22a lab=VBP}
C {devices/lab_pin.sym} 520 380 0 0 {name=l23a lab=X}
C {devices/lab_pin.sym} 520 350 0 0 {name=l24a lab=VSTORE}
C {sky130_fd_pr/pfet_01v8.sym} 500 1350 0 0 {name=M6B L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1320 0 0 {name=l21b lab=VSTORE}
C {devices/lab_pin.sym} 480 1350 0 0 {name=l22b lab=VBP}
C {devices/lab_pin.sym} 520 1380 0 0 {name=l23b lab=X}
C {devices/lab_pin.sym} 520 1350 0 0 {name=l24b lab=VSTORE}
T {tail, 2 x I0, unit repeated} 840 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 350 0 0 {name=M7A L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 320 0 0 {name=l25a lab=VSTORE}
C {devices/lab_pin.sym} 780 350 0 0 {name=l26a lab=VBP}
C {devices/lab_pin.sym} 820 380 0 0 {name=l27a lab=tail}
C {devices/lab_pin.sym} 820 350 0 0 {name=l28a lab=VSTORE}
C {sky130_fd_pr/pfet_01v8.sym} 800 1350 0 0 {name=M7B L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1320 0 0 {name=l25b lab=VSTORE}
C {devices/lab_pin.sym} 780 1350 0 0 {name=l26b lab=VBP}
C {devices/lab_pin.sym} 820 1380 0 0 {name=l27b lab=tail}
C {devices/lab_pin.sym} 820 1350 0 0 {name=l28b lab=VSTORE}
T {RDY inverter, long channel for leakage} 1140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 350 0 0 {name=M8 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l29 lab=VSTORE}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l30 lab=RDY}
C {devices/lab_pin.sym} 1120 380 0 0 {name=l31 lab=rdy_n}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l32 lab=VSTORE}
T {RDY inverter, long channel for leakage} 240 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M9 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l33 lab=rdy_n}
C {devices/lab_pin.sym} 180 600 0 0 {name=l34 lab=RDY}
C {devices/lab_pin.sym} 220 630 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 220 600 0 0 {name=l36 lab=VSS}
T {holds X, and so OUT, low until RDY} 840 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M11 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l41 lab=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=l42 lab=rdy_n}
C {devices/lab_pin.sym} 820 630 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 820 600 0 0 {name=l44 lab=VSS}
T {Output inverters} 1100 470 0 0 0.3 0.3 {}
T {X carries only these gates, so 2 x I0 lifts it to the first
inverter's low threshold in about 0.3 us at ss 0C; the buffer's
Schmitt input on X took 3 us} 1100 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 650 0 0 {name=MI1P L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 620 0 0 {name=l45 lab=VSTORE}
C {devices/lab_pin.sym} 1080 650 0 0 {name=l46 lab=X}
C {devices/lab_pin.sym} 1120 680 0 0 {name=l47 lab=XB}
C {devices/lab_pin.sym} 1120 650 0 0 {name=l48 lab=VSTORE}
C {sky130_fd_pr/nfet_01v8.sym} 1100 750 0 0 {name=MI1N L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 720 0 0 {name=l49 lab=XB}
C {devices/lab_pin.sym} 1080 750 0 0 {name=l50 lab=X}
C {devices/lab_pin.sym} 1120 780 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1120 750 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 650 0 0 {name=MI2P L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 620 0 0 {name=l53 lab=VSTORE}
C {devices/lab_pin.sym} 1280 650 0 0 {name=l54 lab=XB}
C {devices/lab_pin.sym} 1320 680 0 0 {name=l55 lab=OUT}
C {devices/lab_pin.sym} 1320 650 0 0 {name=l56 lab=VSTORE}
C {sky130_fd_pr/nfet_01v8.sym} 1300 750 0 0 {name=MI2N L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 720 0 0 {name=l57 lab=OUT}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l58 lab=XB}
C {devices/lab_pin.sym} 1320 780 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1320 750 0 0 {name=l60 lab=VSS}
