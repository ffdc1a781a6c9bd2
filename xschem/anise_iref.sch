v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {anise_iref.sch: self-biased subthreshold current reference, start-up and ready} 0 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -200 0 0 {name=p1 lab=VSTORE}
C {devices/iopin.sym} 40 -170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -140 0 0 {name=p3 lab=EN}
C {devices/opin.sym} 40 -110 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} 40 -80 0 0 {name=p5 lab=VBN}
C {devices/opin.sym} 40 -50 0 0 {name=p6 lab=RDY}
T {Current loop} 260 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MP1 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l1 lab=VSTORE}
C {devices/lab_pin.sym} 320 130 0 1 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 280 100 0 0 {name=l3 lab=VBP}
C {devices/lab_pin.sym} 320 100 0 1 {name=l4 lab=VSTORE}
T {unit diode, W=1 L=4 sets VBP for I0} 240 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=MP2 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 70 0 1 {name=l5 lab=VSTORE}
C {devices/lab_pin.sym} 640 130 0 1 {name=l6 lab=VBN}
C {devices/lab_pin.sym} 600 100 0 0 {name=l7 lab=VBP}
C {devices/lab_pin.sym} 640 100 0 1 {name=l8 lab=VSTORE}
T {unit mirror into MN1} 560 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 100 0 0 {name=MP3 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 70 0 1 {name=l9 lab=VSTORE}
C {devices/lab_pin.sym} 960 130 0 1 {name=l10 lab=NG}
C {devices/lab_pin.sym} 920 100 0 0 {name=l11 lab=VBP}
C {devices/lab_pin.sym} 960 100 0 1 {name=l12 lab=VSTORE}
T {unit mirror feeding the self-cascode gate} 880 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 100 0 0 {name=MN1 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 70 0 1 {name=l13 lab=VBN}
C {devices/lab_pin.sym} 1280 130 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1240 100 0 0 {name=l15 lab=VBN}
C {devices/lab_pin.sym} 1280 100 0 1 {name=l16 lab=VSS}
T {unit diode, sets VBN} 1200 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 100 0 0 {name=MN2 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 70 0 1 {name=l17 lab=VBP}
C {devices/lab_pin.sym} 1600 130 0 1 {name=l18 lab=NS}
C {devices/lab_pin.sym} 1560 100 0 0 {name=l19 lab=VBN}
C {devices/lab_pin.sym} 1600 100 0 1 {name=l20 lab=VSS}
T {K=8 against MN1, so NS holds VT ln 8} 1520 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=MD1 L=10.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 70 0 1 {name=l21 lab=NG}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l22 lab=ND1}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l23 lab=NG}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l24 lab=VSS}
T {diode half, W/L 0.04 sets 5 nA} 1840 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=MD2 L=10.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 290 0 1 {name=l25 lab=ND1}
C {devices/lab_pin.sym} 320 350 0 1 {name=l26 lab=NS}
C {devices/lab_pin.sym} 280 320 0 0 {name=l27 lab=NG}
C {devices/lab_pin.sym} 320 320 0 1 {name=l28 lab=VSS}
T {diode half, second of two in series} 240 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 320 0 0 {name=MR1 L=9 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 290 0 1 {name=l29 lab=NS}
C {devices/lab_pin.sym} 640 350 0 1 {name=l30 lab=NR1}
C {devices/lab_pin.sym} 600 320 0 0 {name=l31 lab=NG}
C {devices/lab_pin.sym} 640 320 0 1 {name=l32 lab=VSS}
T {triode half, 3 x L=9 against 2 x L=10.5} 560 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 320 0 0 {name=MR2 L=9 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 290 0 1 {name=l33 lab=NR1}
C {devices/lab_pin.sym} 960 350 0 1 {name=l34 lab=NR2}
C {devices/lab_pin.sym} 920 320 0 0 {name=l35 lab=NG}
C {devices/lab_pin.sym} 960 320 0 1 {name=l36 lab=VSS}
T {triode half} 880 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 320 0 0 {name=MR3 L=9 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l37 lab=NR2}
C {devices/lab_pin.sym} 1280 350 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1240 320 0 0 {name=l39 lab=NG}
C {devices/lab_pin.sym} 1280 320 0 1 {name=l40 lab=VSS}
T {triode half; lengths set with the replica's current in NS} 1200 370 0 0 0.15 0.15 {}
T {Power-down clamps, standard-Vt} 260 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 540 0 0 {name=MCP L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 510 0 1 {name=l41 lab=VSTORE}
C {devices/lab_pin.sym} 320 570 0 1 {name=l42 lab=VBP}
C {devices/lab_pin.sym} 280 540 0 0 {name=l43 lab=EN}
C {devices/lab_pin.sym} 320 540 0 1 {name=l44 lab=VSTORE}
T {EN low clamps VBP to VSTORE} 240 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 540 0 0 {name=MCN L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 510 0 1 {name=l45 lab=VBN}
C {devices/lab_pin.sym} 640 570 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 600 540 0 0 {name=l47 lab=ENB}
C {devices/lab_pin.sym} 640 540 0 1 {name=l48 lab=VSS}
T {EN low clamps VBN to VSS} 560 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 540 0 0 {name=MCG L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 510 0 1 {name=l49 lab=NG}
C {devices/lab_pin.sym} 960 570 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 920 540 0 0 {name=l51 lab=ENB}
C {devices/lab_pin.sym} 960 540 0 1 {name=l52 lab=VSS}
T {EN low grounds NG} 880 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 540 0 0 {name=MCS L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 510 0 1 {name=l53 lab=NS}
C {devices/lab_pin.sym} 1280 570 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1240 540 0 0 {name=l55 lab=ENB}
C {devices/lab_pin.sym} 1280 540 0 1 {name=l56 lab=VSS}
T {EN low grounds NS} 1200 590 0 0 0.15 0.15 {}
T {Start-up detector: NSU high while the loop is dead or slow} 260 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 760 0 0 {name=MTL1 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 730 0 1 {name=l57 lab=VSTORE}
C {devices/lab_pin.sym} 320 790 0 1 {name=l58 lab=TL1}
C {devices/lab_pin.sym} 280 760 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 320 760 0 1 {name=l60 lab=VSTORE}
T {8 x L=20 at VSS: about 6 to 55 nA over corners} 240 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 760 0 0 {name=MTL2 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 730 0 1 {name=l61 lab=TL1}
C {devices/lab_pin.sym} 640 790 0 1 {name=l62 lab=TL2}
C {devices/lab_pin.sym} 600 760 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 640 760 0 1 {name=l64 lab=VSTORE}
T {pull-up stack} 560 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 760 0 0 {name=MTL3 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 730 0 1 {name=l65 lab=TL2}
C {devices/lab_pin.sym} 960 790 0 1 {name=l66 lab=TL3}
C {devices/lab_pin.sym} 920 760 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 960 760 0 1 {name=l68 lab=VSTORE}
T {pull-up stack} 880 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 760 0 0 {name=MTL4 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 730 0 1 {name=l69 lab=TL3}
C {devices/lab_pin.sym} 1280 790 0 1 {name=l70 lab=TL4}
C {devices/lab_pin.sym} 1240 760 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1280 760 0 1 {name=l72 lab=VSTORE}
T {pull-up stack} 1200 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 760 0 0 {name=MTL5 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 730 0 1 {name=l73 lab=TL4}
C {devices/lab_pin.sym} 1600 790 0 1 {name=l74 lab=TL5}
C {devices/lab_pin.sym} 1560 760 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1600 760 0 1 {name=l76 lab=VSTORE}
T {pull-up stack} 1520 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 760 0 0 {name=MTL6 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 730 0 1 {name=l77 lab=TL5}
C {devices/lab_pin.sym} 1920 790 0 1 {name=l78 lab=TL6}
C {devices/lab_pin.sym} 1880 760 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1920 760 0 1 {name=l80 lab=VSTORE}
T {pull-up stack} 1840 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 980 0 0 {name=MTL7 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 950 0 1 {name=l81 lab=TL6}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l82 lab=TL7}
C {devices/lab_pin.sym} 280 980 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 320 980 0 1 {name=l84 lab=VSTORE}
T {pull-up stack} 240 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 980 0 0 {name=MTL8 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 950 0 1 {name=l85 lab=TL7}
C {devices/lab_pin.sym} 640 1010 0 1 {name=l86 lab=TL8}
C {devices/lab_pin.sym} 600 980 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 640 980 0 1 {name=l88 lab=VSTORE}
T {pull-up stack} 560 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 980 0 0 {name=MTS L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 950 0 1 {name=l89 lab=TL8}
C {devices/lab_pin.sym} 960 1010 0 1 {name=l90 lab=NSU}
C {devices/lab_pin.sym} 920 980 0 0 {name=l91 lab=RDY}
C {devices/lab_pin.sym} 960 980 0 1 {name=l92 lab=VSTORE}
T {passes the pull-up only while RDY is low, so it costs nothing once ready} 880 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 980 0 0 {name=MNU L=1 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 950 0 1 {name=l93 lab=NSU}
C {devices/lab_pin.sym} 1280 1010 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 1240 980 0 0 {name=l95 lab=VBN}
C {devices/lab_pin.sym} 1280 980 0 1 {name=l96 lab=VSS}
T {W/L 16/1, about 36 x I0, beats the stack by 3.5 at ff 1.95 V} 1200 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 980 0 0 {name=MPH L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 950 0 1 {name=l97 lab=VSTORE}
C {devices/lab_pin.sym} 1600 1010 0 1 {name=l98 lab=NSU}
C {devices/lab_pin.sym} 1560 980 0 0 {name=l99 lab=EN}
C {devices/lab_pin.sym} 1600 980 0 1 {name=l100 lab=VSTORE}
T {EN low holds NSU high, so enable always starts the loop} 1520 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 980 0 0 {name=CSU model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 950 0 0 {name=l101 lab=VSTORE}
C {devices/lab_pin.sym} 1900 1010 0 0 {name=l102 lab=NSU}
T {couples NSU to a rising VSTORE; arms the start-up on power-up} 1840 1030 0 0 0.15 0.15 {}
T {Start-up injection, bounded by its own 6-stack} 260 1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MSEN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l103 lab=VSTORE}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l104 lab=SE}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l105 lab=ENB}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l106 lab=VSTORE}
T {standard-Vt switch, opens the injection with EN low} 240 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1200 0 0 {name=MSL1 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1170 0 1 {name=l107 lab=SE}
C {devices/lab_pin.sym} 640 1230 0 1 {name=l108 lab=SL1}
C {devices/lab_pin.sym} 600 1200 0 0 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 640 1200 0 1 {name=l110 lab=VSTORE}
T {injection limiter stack} 560 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1200 0 0 {name=MSL2 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1170 0 1 {name=l111 lab=SL1}
C {devices/lab_pin.sym} 960 1230 0 1 {name=l112 lab=SL2}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 960 1200 0 1 {name=l114 lab=VSTORE}
T {injection limiter stack} 880 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1200 0 0 {name=MSL3 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1170 0 1 {name=l115 lab=SL2}
C {devices/lab_pin.sym} 1280 1230 0 1 {name=l116 lab=SL3}
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 1280 1200 0 1 {name=l118 lab=VSTORE}
T {injection limiter stack} 1200 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 1200 0 0 {name=MSL4 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1170 0 1 {name=l119 lab=SL3}
C {devices/lab_pin.sym} 1600 1230 0 1 {name=l120 lab=SL4}
C {devices/lab_pin.sym} 1560 1200 0 0 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 1600 1200 0 1 {name=l122 lab=VSTORE}
T {injection limiter stack} 1520 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1200 0 0 {name=MSL5 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1170 0 1 {name=l123 lab=SL4}
C {devices/lab_pin.sym} 1920 1230 0 1 {name=l124 lab=SL5}
C {devices/lab_pin.sym} 1880 1200 0 0 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 1920 1200 0 1 {name=l126 lab=VSTORE}
T {injection limiter stack} 1840 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1420 0 0 {name=MSL6 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1390 0 1 {name=l127 lab=SL5}
C {devices/lab_pin.sym} 320 1450 0 1 {name=l128 lab=SL6}
C {devices/lab_pin.sym} 280 1420 0 0 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 320 1420 0 1 {name=l130 lab=VSTORE}
T {injection limiter stack} 240 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1420 0 0 {name=MSW L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1390 0 1 {name=l131 lab=SL6}
C {devices/lab_pin.sym} 640 1450 0 1 {name=l132 lab=SD}
C {devices/lab_pin.sym} 600 1420 0 0 {name=l133 lab=NSUB}
C {devices/lab_pin.sym} 640 1420 0 1 {name=l134 lab=VSTORE}
T {passes the injection while NSU is high} 560 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1420 0 0 {name=MSD L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1390 0 1 {name=l135 lab=SD}
C {devices/lab_pin.sym} 960 1450 0 1 {name=l136 lab=VSS}
C {devices/lab_pin.sym} 920 1420 0 0 {name=l137 lab=SD}
C {devices/lab_pin.sym} 960 1420 0 1 {name=l138 lab=VSS}
T {diode for the injection mirror} 880 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1420 0 0 {name=MS1 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1390 0 1 {name=l1391 lab=VBP}
C {devices/lab_pin.sym} 1280 1450 0 1 {name=l1401 lab=VSS}
C {devices/lab_pin.sym} 1240 1420 0 0 {name=l1411 lab=SD}
C {devices/lab_pin.sym} 1280 1420 0 1 {name=l1421 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2420 0 0 {name=MS2 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2390 0 1 {name=l1392 lab=VBP}
C {devices/lab_pin.sym} 1280 2450 0 1 {name=l1402 lab=VSS}
C {devices/lab_pin.sym} 1240 2420 0 0 {name=l1412 lab=SD}
C {devices/lab_pin.sym} 1280 2420 0 1 {name=l1422 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3420 0 0 {name=MS3 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 3390 0 1 {name=l1393 lab=VBP}
C {devices/lab_pin.sym} 1280 3450 0 1 {name=l1403 lab=VSS}
C {devices/lab_pin.sym} 1240 3420 0 0 {name=l1413 lab=SD}
C {devices/lab_pin.sym} 1280 3420 0 1 {name=l1423 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 4420 0 0 {name=MS4 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 4390 0 1 {name=l1394 lab=VBP}
C {devices/lab_pin.sym} 1280 4450 0 1 {name=l1404 lab=VSS}
C {devices/lab_pin.sym} 1240 4420 0 0 {name=l1414 lab=SD}
C {devices/lab_pin.sym} 1280 4420 0 1 {name=l1424 lab=VSS}
T {x4 pull on VBP; a direct NSU-gated pull overshot to 230 nA} 1200 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 1420 0 0 {name=MIP L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1390 0 1 {name=l143 lab=VSTORE}
C {devices/lab_pin.sym} 1600 1450 0 1 {name=l144 lab=NSUB}
C {devices/lab_pin.sym} 1560 1420 0 0 {name=l145 lab=NSU}
C {devices/lab_pin.sym} 1600 1420 0 1 {name=l146 lab=VSTORE}
T {NSU inverter, long channel} 1520 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1420 0 0 {name=MIN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1390 0 1 {name=l147 lab=NSUB}
C {devices/lab_pin.sym} 1920 1450 0 1 {name=l148 lab=VSS}
C {devices/lab_pin.sym} 1880 1420 0 0 {name=l149 lab=NSU}
C {devices/lab_pin.sym} 1920 1420 0 1 {name=l150 lab=VSS}
T {NSU inverter, long channel} 1840 1470 0 0 0.15 0.15 {}
T {Headroom: a replica of MN2 with its drain high} 260 1560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1640 0 0 {name=MRP L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1610 0 1 {name=l151 lab=VSTORE}
C {devices/lab_pin.sym} 320 1670 0 1 {name=l152 lab=HR}
C {devices/lab_pin.sym} 280 1640 0 0 {name=l153 lab=VBP}
C {devices/lab_pin.sym} 320 1640 0 1 {name=l154 lab=VSTORE}
T {loop current I0} 240 1690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1640 0 0 {name=MRN L=4 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1610 0 1 {name=l155 lab=HR}
C {devices/lab_pin.sym} 640 1670 0 1 {name=l156 lab=NS}
C {devices/lab_pin.sym} 600 1640 0 0 {name=l157 lab=VBN}
C {devices/lab_pin.sym} 640 1640 0 1 {name=l158 lab=VSS}
T {7/8 replica of MN2; wins once MN2 nears triode, VBP about 0.12 V} 560 1690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1640 0 0 {name=MRE L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1610 0 1 {name=l159 lab=HR}
C {devices/lab_pin.sym} 960 1670 0 1 {name=l160 lab=VSS}
C {devices/lab_pin.sym} 920 1640 0 0 {name=l161 lab=ENB}
C {devices/lab_pin.sym} 960 1640 0 1 {name=l162 lab=VSS}
T {EN low holds HR low} 880 1690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1640 0 0 {name=MHP L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1610 0 1 {name=l163 lab=VSTORE}
C {devices/lab_pin.sym} 1280 1670 0 1 {name=l164 lab=HL}
C {devices/lab_pin.sym} 1240 1640 0 0 {name=l165 lab=HR}
C {devices/lab_pin.sym} 1280 1640 0 1 {name=l166 lab=VSTORE}
T {HR inverter, long channel} 1200 1690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1640 0 0 {name=MHN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1610 0 1 {name=l167 lab=HL}
C {devices/lab_pin.sym} 1600 1670 0 1 {name=l168 lab=VSS}
C {devices/lab_pin.sym} 1560 1640 0 0 {name=l169 lab=HR}
C {devices/lab_pin.sym} 1600 1640 0 1 {name=l170 lab=VSS}
T {HR inverter, long channel} 1520 1690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1640 0 0 {name=MND2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1610 0 1 {name=l171 lab=VC}
C {devices/lab_pin.sym} 1920 1670 0 1 {name=l172 lab=VSS}
C {devices/lab_pin.sym} 1880 1640 0 0 {name=l173 lab=HL}
C {devices/lab_pin.sym} 1920 1640 0 1 {name=l174 lab=VSS}
T {discharges VC while headroom is lost} 1840 1690 0 0 0.15 0.15 {}
T {Ready delay} 260 1780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1860 0 0 {name=MPC L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l175 lab=VSTORE}
C {devices/lab_pin.sym} 320 1890 0 1 {name=l176 lab=VC}
C {devices/lab_pin.sym} 280 1860 0 0 {name=l177 lab=VBP}
C {devices/lab_pin.sym} 320 1860 0 1 {name=l178 lab=VSTORE}
T {I0 charges C1 to VSTORE/2, about 100 us} 240 1910 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1860 0 0 {name=MND L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1830 0 1 {name=l179 lab=VC}
C {devices/lab_pin.sym} 640 1890 0 1 {name=l180 lab=VSS}
C {devices/lab_pin.sym} 600 1860 0 0 {name=l181 lab=NSU}
C {devices/lab_pin.sym} 640 1860 0 1 {name=l182 lab=VSS}
T {discharges VC while the loop is dead} 560 1910 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1860 0 0 {name=MNE L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1830 0 1 {name=l183 lab=VC}
C {devices/lab_pin.sym} 960 1890 0 1 {name=l184 lab=VSS}
C {devices/lab_pin.sym} 920 1860 0 0 {name=l185 lab=ENB}
C {devices/lab_pin.sym} 960 1860 0 1 {name=l186 lab=VSS}
T {discharges VC with EN low} 880 1910 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1860 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1830 0 0 {name=l187 lab=VC}
C {devices/lab_pin.sym} 1260 1890 0 0 {name=l188 lab=VSS}
T {22 x 22 MIM, about 1 pF} 1200 1910 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 1860 0 0 {name=MPV L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1830 0 1 {name=l189 lab=VSTORE}
C {devices/lab_pin.sym} 1600 1890 0 1 {name=l190 lab=VCB}
C {devices/lab_pin.sym} 1560 1860 0 0 {name=l191 lab=VC}
C {devices/lab_pin.sym} 1600 1860 0 1 {name=l192 lab=VSTORE}
T {VC inverter, long channel} 1520 1910 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1860 0 0 {name=MNV L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1830 0 1 {name=l193 lab=VCB}
C {devices/lab_pin.sym} 1920 1890 0 1 {name=l194 lab=VSS}
C {devices/lab_pin.sym} 1880 1860 0 0 {name=l195 lab=VC}
C {devices/lab_pin.sym} 1920 1860 0 1 {name=l196 lab=VSS}
T {VC inverter, long channel} 1840 1910 0 0 0.15 0.15 {}
T {RDY = NOR(VCB, ENB, NSU, HL), long channel} 260 2000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2080 0 0 {name=MPR1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2050 0 1 {name=l197 lab=VSTORE}
C {devices/lab_pin.sym} 320 2110 0 1 {name=l198 lab=RX}
C {devices/lab_pin.sym} 280 2080 0 0 {name=l199 lab=VCB}
C {devices/lab_pin.sym} 320 2080 0 1 {name=l200 lab=VSTORE}
T {NOR pull-up, VCB} 240 2130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2080 0 0 {name=MPR2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 2050 0 1 {name=l201 lab=RX}
C {devices/lab_pin.sym} 640 2110 0 1 {name=l202 lab=RX2}
C {devices/lab_pin.sym} 600 2080 0 0 {name=l203 lab=ENB}
C {devices/lab_pin.sym} 640 2080 0 1 {name=l204 lab=VSTORE}
T {NOR pull-up, ENB} 560 2130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 2080 0 0 {name=MPR3 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 2050 0 1 {name=l205 lab=RX2}
C {devices/lab_pin.sym} 960 2110 0 1 {name=l206 lab=RX3}
C {devices/lab_pin.sym} 920 2080 0 0 {name=l207 lab=NSU}
C {devices/lab_pin.sym} 960 2080 0 1 {name=l208 lab=VSTORE}
T {NOR pull-up, NSU} 880 2130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2080 0 0 {name=MNR1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2050 0 1 {name=l209 lab=RDY}
C {devices/lab_pin.sym} 1280 2110 0 1 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 1240 2080 0 0 {name=l211 lab=VCB}
C {devices/lab_pin.sym} 1280 2080 0 1 {name=l212 lab=VSS}
T {NOR pull-down, VCB} 1200 2130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 2080 0 0 {name=MNR2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 2050 0 1 {name=l213 lab=RDY}
C {devices/lab_pin.sym} 1600 2110 0 1 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 1560 2080 0 0 {name=l215 lab=ENB}
C {devices/lab_pin.sym} 1600 2080 0 1 {name=l216 lab=VSS}
T {NOR pull-down, ENB} 1520 2130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2080 0 0 {name=MNR3 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 2050 0 1 {name=l217 lab=RDY}
C {devices/lab_pin.sym} 1920 2110 0 1 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 1880 2080 0 0 {name=l219 lab=NSU}
C {devices/lab_pin.sym} 1920 2080 0 1 {name=l220 lab=VSS}
T {NOR pull-down, NSU} 1840 2130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2300 0 0 {name=MPR4 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2270 0 1 {name=l221 lab=RX3}
C {devices/lab_pin.sym} 320 2330 0 1 {name=l222 lab=RDY}
C {devices/lab_pin.sym} 280 2300 0 0 {name=l223 lab=HL}
C {devices/lab_pin.sym} 320 2300 0 1 {name=l224 lab=VSTORE}
T {NOR pull-up, HL} 240 2350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2300 0 0 {name=MNR4 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 2270 0 1 {name=l225 lab=RDY}
C {devices/lab_pin.sym} 640 2330 0 1 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 600 2300 0 0 {name=l227 lab=HL}
C {devices/lab_pin.sym} 640 2300 0 1 {name=l228 lab=VSS}
T {NOR pull-down, HL} 560 2350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 2300 0 0 {name=MPI L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 2270 0 1 {name=l229 lab=VSTORE}
C {devices/lab_pin.sym} 960 2330 0 1 {name=l230 lab=ENB}
C {devices/lab_pin.sym} 920 2300 0 0 {name=l231 lab=EN}
C {devices/lab_pin.sym} 960 2300 0 1 {name=l232 lab=VSTORE}
T {EN inverter, long channel} 880 2350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2300 0 0 {name=MNI L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2270 0 1 {name=l233 lab=ENB}
C {devices/lab_pin.sym} 1280 2330 0 1 {name=l234 lab=VSS}
C {devices/lab_pin.sym} 1240 2300 0 0 {name=l235 lab=EN}
C {devices/lab_pin.sym} 1280 2300 0 1 {name=l236 lab=VSS}
T {EN inverter, long channel} 1200 2350 0 0 0.15 0.15 {}
