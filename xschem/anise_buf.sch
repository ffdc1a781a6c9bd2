v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {anise_buf.sch: Schmitt output buffer with enable and ready gating} 0 -760 0 0 0.4 0.4 {}
T {Schmitt input} 300 -700 0 0 0.3 0.3 {}
T {L=1 on slow comparator edges} 440 -620 0 0 0.2 0.2 {}
T {feedback pair sets the hysteresis} 640 -620 0 0 0.2 0.2 {}
T {Restore polarity} 880 -700 0 0 0.3 0.3 {}
T {Gate with EN and RDY} 1080 -700 0 0 0.3 0.3 {}
T {any low input pulls Y to VSTORE} 1080 -320 0 0 0.2 0.2 {}
T {Output driver} 1380 -700 0 0 0.3 0.3 {}
T {W=2.5: 2 pF and CPG in about 1 us at ss 0C} 1440 -520 0 0 0.2 0.2 {}
T {lvt, W=2: about 7 times the standard device's
current at 0.2 V, ss 0C, to hold PG at a low supply} 1440 -400 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -700 0 0 {name=p1 lab=VSTORE}
C {devices/iopin.sym} 40 -670 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -640 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} 40 -610 0 0 {name=p4 lab=RDY}
C {devices/ipin.sym} 40 -580 0 0 {name=p5 lab=IN}
C {devices/opin.sym} 40 -550 0 0 {name=p6 lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 400 -580 0 0 {name=MP1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -610 0 1 {name=l1 lab=SLP}
C {devices/lab_pin.sym} 380 -580 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 420 -550 0 1 {name=l3 lab=SP}
C {devices/lab_pin.sym} 420 -580 0 1 {name=l4 lab=VSTORE}
C {sky130_fd_pr/pfet_01v8.sym} 400 -480 0 0 {name=MP2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -510 0 1 {name=l5 lab=SP}
C {devices/lab_pin.sym} 380 -480 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l7 lab=X}
C {devices/lab_pin.sym} 420 -480 0 1 {name=l8 lab=VSTORE}
C {sky130_fd_pr/nfet_01v8.sym} 400 -380 0 0 {name=MN1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l9 lab=X}
C {devices/lab_pin.sym} 380 -380 0 0 {name=l10 lab=IN}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l11 lab=SN}
C {devices/lab_pin.sym} 420 -380 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -280 0 0 {name=MN2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -310 0 1 {name=l13 lab=SN}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l14 lab=IN}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l15 lab=SLN}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -520 0 0 {name=MP3 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -550 0 1 {name=l17 lab=SP}
C {devices/lab_pin.sym} 580 -520 0 0 {name=l18 lab=X}
C {devices/lab_pin.sym} 620 -490 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 620 -520 0 1 {name=l20 lab=VSTORE}
C {sky130_fd_pr/nfet_01v8.sym} 600 -340 0 0 {name=MN3 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l21 lab=VSTORE}
C {devices/lab_pin.sym} 580 -340 0 0 {name=l22 lab=X}
C {devices/lab_pin.sym} 620 -310 0 1 {name=l23 lab=SN}
C {devices/lab_pin.sym} 620 -340 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -580 0 0 {name=MP4 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -610 0 1 {name=l25 lab=VSTORE}
C {devices/lab_pin.sym} 880 -580 0 0 {name=l26 lab=X}
C {devices/lab_pin.sym} 920 -550 0 1 {name=l27 lab=INS}
C {devices/lab_pin.sym} 920 -580 0 1 {name=l28 lab=VSTORE}
C {sky130_fd_pr/nfet_01v8.sym} 900 -500 0 0 {name=MN4 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l29 lab=INS}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l30 lab=X}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -600 0 0 {name=MP5 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -630 0 1 {name=l33 lab=VSTORE}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l34 lab=INS}
C {devices/lab_pin.sym} 1120 -570 0 1 {name=l35 lab=Y}
C {devices/lab_pin.sym} 1120 -600 0 1 {name=l36 lab=VSTORE}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -520 0 0 {name=MP6 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -550 0 1 {name=l37 lab=VSTORE}
C {devices/lab_pin.sym} 1080 -520 0 0 {name=l38 lab=EN}
C {devices/lab_pin.sym} 1120 -490 0 1 {name=l39 lab=Y}
C {devices/lab_pin.sym} 1120 -520 0 1 {name=l40 lab=VSTORE}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -440 0 0 {name=MP7 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l41 lab=VSTORE}
C {devices/lab_pin.sym} 1080 -440 0 0 {name=l42 lab=RDY}
C {devices/lab_pin.sym} 1120 -410 0 1 {name=l43 lab=Y}
C {devices/lab_pin.sym} 1120 -440 0 1 {name=l44 lab=VSTORE}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -360 0 0 {name=MN5 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -390 0 1 {name=l45 lab=Y}
C {devices/lab_pin.sym} 1080 -360 0 0 {name=l46 lab=INS}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l47 lab=A1}
C {devices/lab_pin.sym} 1120 -360 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -260 0 0 {name=MN6 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -290 0 1 {name=l49 lab=A1}
C {devices/lab_pin.sym} 1080 -260 0 0 {name=l50 lab=EN}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l51 lab=A2}
C {devices/lab_pin.sym} 1120 -260 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -160 0 0 {name=MN7 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -190 0 1 {name=l53 lab=A2}
C {devices/lab_pin.sym} 1080 -160 0 0 {name=l54 lab=RDY}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1120 -160 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -580 0 0 {name=MP8 L=0.5 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -610 0 1 {name=l57 lab=VSTORE}
C {devices/lab_pin.sym} 1380 -580 0 0 {name=l58 lab=Y}
C {devices/lab_pin.sym} 1420 -550 0 1 {name=l59 lab=PG}
C {devices/lab_pin.sym} 1420 -580 0 1 {name=l60 lab=VSTORE}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -460 0 0 {name=MN8 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -490 0 1 {name=l61 lab=PG}
C {devices/lab_pin.sym} 1380 -460 0 0 {name=l62 lab=Y}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1420 -460 0 1 {name=l64 lab=VSS}
T {Crowbar limit: the comparator output slews at about 0.5 V/us, so L=20 caps the
Schmitt's through current near 1 uA at 1.95 V. W=1, because nfet W=0.42 L=20 lost
its operating point at ss 0C.} 160 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -580 0 0 {name=MLP L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -610 0 1 {name=l65 lab=VSTORE}
C {devices/lab_pin.sym} 180 -580 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 220 -550 0 1 {name=l67 lab=SLP}
C {devices/lab_pin.sym} 220 -580 0 1 {name=l68 lab=VSTORE}
C {sky130_fd_pr/nfet_01v8.sym} 200 -280 0 0 {name=MLN L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -310 0 1 {name=l69 lab=SLN}
C {devices/lab_pin.sym} 180 -280 0 0 {name=l70 lab=VSTORE}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l72 lab=VSS}
T {Low-supply hold} 1380 -300 0 0 0.3 0.3 {}
T {Below about 0.6 V the gating inputs are undefined. A low PG then holds Y
at VSTORE through the lvt keeper, which at 0.15 V, ss 0C, passes about 80 times
a standard NMOS's current per square.} 1440 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -120 0 0 {name=MPL L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l73 lab=VSTORE}
C {devices/lab_pin.sym} 1380 -120 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1420 -90 0 1 {name=l75 lab=KS}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l76 lab=VSTORE}
T {L=20 limits the keeper against the NAND stack,
with its gate off PG} 1440 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -20 0 0 {name=MPK L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l79 lab=KS}
C {devices/lab_pin.sym} 1380 -20 0 0 {name=l80 lab=PG}
C {devices/lab_pin.sym} 1420 10 0 1 {name=l81 lab=Y}
C {devices/lab_pin.sym} 1420 -20 0 1 {name=l82 lab=VSTORE}
T {L=2: 0.3 nA off leakage at ff 70C, 7 fF on PG} 1440 -10 0 0 0.2 0.2 {}
T {About 0.5 pF: PG's share of a supply ramp stays
under 5 % with no load beyond a CMOS input} 1640 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -460 0 0 {name=CPG model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -490 0 0 {name=l77 lab=PG}
C {devices/lab_pin.sym} 1700 -430 0 0 {name=l78 lab=VSS}
