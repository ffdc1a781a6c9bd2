v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {anise_div.sch: trimmed sense divider with hysteresis tap} 0 -1120 0 0 0.4 0.4 {}
T {Power-down switch} 300 -1000 0 0 0.3 0.3 {}
T {standard-Vt, Ron 10k at ss 0C 1.2V, L=0.5 for off leakage} 440 -920 0 0 0.2 0.2 {}
T {Trim segments, 4 runs a step (1.25 % of the code-16 total). Runs are drawn
21.39 um long and snaked; Magic extracts 21.52 um a run plus 1.07 um a snake.} 560 -880 0 0 0.3 0.3 {}
T {1 step} 470 -810 0 0 0.2 0.2 {}
T {2 steps} 470 -710 0 0 0.2 0.2 {}
T {4 steps} 470 -610 0 0 0.2 0.2 {}
T {8 steps} 470 -510 0 0 0.2 0.2 {}
T {16 steps} 470 -410 0 0 0.2 0.2 {}
T {W=2 L=0.15: 5k at ss 0C; little voltage across, leakage harmless} 760 -820 0 0 0.2 0.2 {}
T {W=4 L=0.25 on the two long segments: 35k on at ss 0C with 0.2 V
lost above; L=0.15 leaks 0.7 nA across 10 Mohm at ff 70C} 760 -540 0 0 0.2 0.2 {}
T {Small segments on top, so no switch loses more than 0.2 V of gate drive.
No lvt here: its off leakage at ff 70C shunts the segments.} 760 -380 0 0 0.2 0.2 {}
T {fixed upper leg, 160 runs in two snakes} 450 -310 0 0 0.2 0.2 {}
T {lower leg, 100 runs, sets code 16 near 1.30 V, split at the
warning taps: 6 runs to VP, 6 more to VW, 1 run from VW to VR} 20 -400 0 0 0.2 0.2 {}
T {With PG high, 96 of the 328 runs lie below VW and 95 below VR:
warning level 1.0677 and release 1.0789 times the rising threshold
at code 16, 1.399 and 1.413 V on a die trimmed to 1.31 V. With PG low
the hysteresis segment is shorted and VP, 94 of 320 runs up, gives
the same level within 0.4 %, so the warning comparator has already
decided when PG rises; on VW it sat 27 mV from its trip at 1.5 V} 20 80 0 0 0.2 0.2 {}
T {Hysteresis segment, 8 runs, 8 % of the lower leg for 5.1 %} 420 -20 0 0 0.2 0.2 {}
T {shorted while PG is low; Ron 1.7k at ss 0C, 0.1 % of the segment} 760 -110 0 0 0.2 0.2 {}
T {Complements} 940 -1000 0 0 0.3 0.3 {}
T {PG complement at L=2: a faster edge on the tap
switch sent a solver iteration of the kit resistor
to overflow (ff, one mismatch sample)} 1080 250 0 0 0.2 0.2 {}
T {min W, L=0.5 against leakage} 1080 -920 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -1040 0 0 {name=p1 lab=VSTORE}
C {devices/iopin.sym} 40 -1010 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -980 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} 40 -950 0 0 {name=p4 lab=PG}
C {devices/ipin.sym} 140 -950 0 0 {name=p11 lab=BOI}
C {devices/ipin.sym} 40 -920 0 0 {name=p5 lab=TRIM0}
C {devices/ipin.sym} 40 -890 0 0 {name=p6 lab=TRIM1}
C {devices/ipin.sym} 40 -860 0 0 {name=p7 lab=TRIM2}
C {devices/ipin.sym} 40 -830 0 0 {name=p8 lab=TRIM3}
C {devices/ipin.sym} 40 -800 0 0 {name=p9 lab=TRIM4}
C {devices/opin.sym} 40 -770 0 0 {name=p10 lab=VSENSE}
C {devices/opin.sym} 140 -770 0 0 {name=p12 lab=VWARN}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=MPD L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -930 0 1 {name=l1 lab=VSTORE}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l2 lab=ENB}
C {devices/lab_pin.sym} 420 -870 0 1 {name=l3 lab=NT}
C {devices/lab_pin.sym} 420 -900 0 1 {name=l4 lab=VSTORE}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -800 0 0 {name=RS0 L=87.15 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -830 0 0 {name=l5 lab=NT}
C {devices/lab_pin.sym} 600 -770 0 0 {name=l6 lab=N1}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -800 0 0 {name=MS0 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -830 0 1 {name=l8 lab=NT}
C {devices/lab_pin.sym} 720 -770 0 1 {name=l9 lab=N1}
C {devices/lab_pin.sym} 680 -800 0 0 {name=l10 lab=T0B}
C {devices/lab_pin.sym} 720 -800 0 1 {name=l11 lab=VSTORE}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -700 0 0 {name=RS1 L=173.23 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -730 0 0 {name=l12 lab=N1}
C {devices/lab_pin.sym} 600 -670 0 0 {name=l13 lab=N2}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -700 0 0 {name=MS1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -730 0 1 {name=l15 lab=N1}
C {devices/lab_pin.sym} 720 -670 0 1 {name=l16 lab=N2}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l17 lab=T1B}
C {devices/lab_pin.sym} 720 -700 0 1 {name=l18 lab=VSTORE}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -600 0 0 {name=RS2 L=345.39 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -630 0 0 {name=l19 lab=N2}
C {devices/lab_pin.sym} 600 -570 0 0 {name=l20 lab=N3}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=MS2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l22 lab=N2}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l23 lab=N3}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l24 lab=T2B}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l25 lab=VSTORE}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -500 0 0 {name=RS3 L=689.71 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -530 0 0 {name=l26 lab=N3}
C {devices/lab_pin.sym} 600 -470 0 0 {name=l27 lab=N4}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=MS3 L=0.25 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l29 lab=N3}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l30 lab=N4}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l31 lab=T3B}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l32 lab=VSTORE}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -400 0 0 {name=RS4 L=1378.35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -430 0 0 {name=l33 lab=N4}
C {devices/lab_pin.sym} 600 -370 0 0 {name=l34 lab=N5}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MS4 L=0.25 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l36 lab=N4}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l37 lab=N5}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l38 lab=T4B}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l39 lab=VSTORE}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -300 0 0 {name=RU L=3445.34 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l40 lab=N5}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l41 lab=VSENSE}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 -300 0 0 {name=RLA L=130.19 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l43 lab=VSENSE}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l44 lab=VP}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 -200 0 0 {name=RLD L=130.19 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l147 lab=VP}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l148 lab=VW}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l149 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 -100 0 0 {name=RLB L=22.59 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l117 lab=VW}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l118 lab=VR}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l119 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 0 0 0 {name=RLC L=1873.31 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l120 lab=VR}
C {devices/lab_pin.sym} 200 30 0 0 {name=l121 lab=NH}
C {devices/lab_pin.sym} 180 0 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -100 0 0 {name=RH L=173.23 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l46 lab=NH}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MH L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l49 lab=NH}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l51 lab=PGB}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -900 0 0 {name=MPEN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -930 0 1 {name=l53 lab=VSTORE}
C {devices/lab_pin.sym} 980 -900 0 0 {name=l54 lab=EN}
C {devices/lab_pin.sym} 1020 -870 0 1 {name=l55 lab=ENB}
C {devices/lab_pin.sym} 1020 -900 0 1 {name=l56 lab=VSTORE}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -820 0 0 {name=MNEN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -850 0 1 {name=l57 lab=ENB}
C {devices/lab_pin.sym} 980 -820 0 0 {name=l58 lab=EN}
C {devices/lab_pin.sym} 1020 -790 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1020 -820 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=MPT0 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l61 lab=VSTORE}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l62 lab=TRIM0}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l63 lab=T0B}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l64 lab=VSTORE}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -620 0 0 {name=MNT0 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -650 0 1 {name=l65 lab=T0B}
C {devices/lab_pin.sym} 980 -620 0 0 {name=l66 lab=TRIM0}
C {devices/lab_pin.sym} 1020 -590 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1020 -620 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=MPT1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l69 lab=VSTORE}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l70 lab=TRIM1}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l71 lab=T1B}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l72 lab=VSTORE}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -420 0 0 {name=MNT1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l73 lab=T1B}
C {devices/lab_pin.sym} 980 -420 0 0 {name=l74 lab=TRIM1}
C {devices/lab_pin.sym} 1020 -390 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MPT2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l77 lab=VSTORE}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l78 lab=TRIM2}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l79 lab=T2B}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l80 lab=VSTORE}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -220 0 0 {name=MNT2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l81 lab=T2B}
C {devices/lab_pin.sym} 980 -220 0 0 {name=l82 lab=TRIM2}
C {devices/lab_pin.sym} 1020 -190 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MPT3 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l85 lab=VSTORE}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l86 lab=TRIM3}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l87 lab=T3B}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l88 lab=VSTORE}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -20 0 0 {name=MNT3 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l89 lab=T3B}
C {devices/lab_pin.sym} 980 -20 0 0 {name=l90 lab=TRIM3}
C {devices/lab_pin.sym} 1020 10 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MPT4 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l93 lab=VSTORE}
C {devices/lab_pin.sym} 980 100 0 0 {name=l94 lab=TRIM4}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l95 lab=T4B}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l96 lab=VSTORE}
C {sky130_fd_pr/nfet_01v8.sym} 1000 180 0 0 {name=MNT4 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l97 lab=T4B}
C {devices/lab_pin.sym} 980 180 0 0 {name=l98 lab=TRIM4}
C {devices/lab_pin.sym} 1020 210 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MPPG L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l101 lab=VSTORE}
C {devices/lab_pin.sym} 980 300 0 0 {name=l102 lab=PG}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l103 lab=PGB}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l104 lab=VSTORE}
C {sky130_fd_pr/nfet_01v8.sym} 1000 380 0 0 {name=MNPG L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 350 0 1 {name=l105 lab=PGB}
C {devices/lab_pin.sym} 980 380 0 0 {name=l106 lab=PG}
C {devices/lab_pin.sym} 1020 410 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1020 380 0 1 {name=l108 lab=VSS}
T {dummy, half of MH, gate on PG: cancels the kick of MH's
gate onto NH, which chattered PG on a rising edge} 800 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 -100 0 0 {name=MHD L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 -130 0 1 {name=l109 lab=NH}
C {devices/lab_pin.sym} 830 -100 0 0 {name=l110 lab=PG}
C {devices/lab_pin.sym} 870 -70 0 1 {name=l111 lab=NH}
C {devices/lab_pin.sym} 870 -100 0 1 {name=l112 lab=VSS}
T {EN low holds the top of the string at VSS, so no divider
node floats; a floating top sent an iteration of the kit
resistor out of range (ff, EN low)} 120 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -800 0 0 {name=MNTD L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l113 lab=NT}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l114 lab=ENB}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l116 lab=VSS}
T {Warning tap select, by BOI, then by PG} 1300 -1000 0 0 0.3 0.3 {}
T {transmission gates, minimum size: the load is a comparator gate,
and VW and VR differ by 1 run, so an open gate leaks nothing that counts} 1300 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -850 0 0 {name=MWN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -880 0 1 {name=l123 lab=VW}
C {devices/lab_pin.sym} 1380 -850 0 0 {name=l124 lab=BOIB}
C {devices/lab_pin.sym} 1420 -820 0 1 {name=l125 lab=VS}
C {devices/lab_pin.sym} 1420 -850 0 1 {name=l126 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -850 0 0 {name=MWP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -880 0 1 {name=l127 lab=VW}
C {devices/lab_pin.sym} 1580 -850 0 0 {name=l128 lab=BOID}
C {devices/lab_pin.sym} 1620 -820 0 1 {name=l129 lab=VS}
C {devices/lab_pin.sym} 1620 -850 0 1 {name=l130 lab=VSTORE}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -700 0 0 {name=MRN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -730 0 1 {name=l131 lab=VR}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l132 lab=BOID}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=l133 lab=VS}
C {devices/lab_pin.sym} 1420 -700 0 1 {name=l134 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -700 0 0 {name=MRP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -730 0 1 {name=l135 lab=VR}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l136 lab=BOIB}
C {devices/lab_pin.sym} 1620 -670 0 1 {name=l137 lab=VS}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=l138 lab=VSTORE}
T {BOI complement at L=2, as PG's} 1300 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -500 0 0 {name=MPBOI L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l139 lab=VSTORE}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l140 lab=BOI}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l141 lab=BOIB}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l142 lab=VSTORE}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -420 0 0 {name=MNBOI L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=l143 lab=BOIB}
C {devices/lab_pin.sym} 1380 -420 0 0 {name=l144 lab=BOI}
C {devices/lab_pin.sym} 1420 -390 0 1 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 1420 -420 0 1 {name=l146 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -850 0 0 {name=MPN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -880 0 1 {name=l150 lab=VP}
C {devices/lab_pin.sym} 1780 -850 0 0 {name=l151 lab=PGB}
C {devices/lab_pin.sym} 1820 -820 0 1 {name=l152 lab=VWARN}
C {devices/lab_pin.sym} 1820 -850 0 1 {name=l153 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -850 0 0 {name=MPP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -880 0 1 {name=l154 lab=VP}
C {devices/lab_pin.sym} 1980 -850 0 0 {name=l155 lab=PGD}
C {devices/lab_pin.sym} 2020 -820 0 1 {name=l156 lab=VWARN}
C {devices/lab_pin.sym} 2020 -850 0 1 {name=l157 lab=VSTORE}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -700 0 0 {name=MSN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -730 0 1 {name=l158 lab=VS}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l159 lab=PGD}
C {devices/lab_pin.sym} 1820 -670 0 1 {name=l160 lab=VWARN}
C {devices/lab_pin.sym} 1820 -700 0 1 {name=l161 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -700 0 0 {name=MSP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -730 0 1 {name=l162 lab=VS}
C {devices/lab_pin.sym} 1980 -700 0 0 {name=l163 lab=PGB}
C {devices/lab_pin.sym} 2020 -670 0 1 {name=l164 lab=VWARN}
C {devices/lab_pin.sym} 2020 -700 0 1 {name=l165 lab=VSTORE}
T {Slow copies of PG and BOI for the tap switches, L=2 as their
complements: with PG's own edge on the warning switches the kit
resistor's solution overflowed at PG's fall (ff sample 3, ss sample 10)} 1700 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -500 0 0 {name=MPPGD L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -530 0 1 {name=l166 lab=VSTORE}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l167 lab=PGB}
C {devices/lab_pin.sym} 1820 -470 0 1 {name=l168 lab=PGD}
C {devices/lab_pin.sym} 1820 -500 0 1 {name=l169 lab=VSTORE}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -420 0 0 {name=MNPGD L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -450 0 1 {name=l170 lab=PGD}
C {devices/lab_pin.sym} 1780 -420 0 0 {name=l171 lab=PGB}
C {devices/lab_pin.sym} 1820 -390 0 1 {name=l172 lab=VSS}
C {devices/lab_pin.sym} 1820 -420 0 1 {name=l173 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -500 0 0 {name=MPBOD L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -530 0 1 {name=l174 lab=VSTORE}
C {devices/lab_pin.sym} 1980 -500 0 0 {name=l175 lab=BOIB}
C {devices/lab_pin.sym} 2020 -470 0 1 {name=l176 lab=BOID}
C {devices/lab_pin.sym} 2020 -500 0 1 {name=l177 lab=VSTORE}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -420 0 0 {name=MNBOD L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -450 0 1 {name=l178 lab=BOID}
C {devices/lab_pin.sym} 1980 -420 0 0 {name=l179 lab=BOIB}
C {devices/lab_pin.sym} 2020 -390 0 1 {name=l180 lab=VSS}
C {devices/lab_pin.sym} 2020 -420 0 1 {name=l181 lab=VSS}
