v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PAVIC power header} 0 -400 0 0 0.5 0.5 {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -270 0 0 {name=p2 lab=vddg}
C {devices/ipin.sym} -600 -240 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -600 -210 0 0 {name=p4 lab=clk}
C {devices/opin.sym} -600 -180 0 0 {name=p5 lab=pd_hold}
C {devices/iopin.sym} -600 -150 0 0 {name=p6 lab=vaon}
C {devices/iopin.sym} -600 -120 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MHEAD W=10 L=0.15 nf=1 mult=40 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=hgate}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vddg}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {hvt, 40 x 10 um wakes the rail within 1% in about 4 ns at ss, leaks 2.5 nA at ff} 70 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 0 0 0 {name=MPG1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=vaon}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=pd}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=pdb}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vaon}
T {gate driver input stage} 470 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNG1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=pdb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=pd}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {gate driver input stage} 870 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 0 0 0 {name=MPG2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=pdb}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=hgate}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {turns the header off, not time critical} 1270 -40 0 0 0.15 0.15 {}
T {On vdd, so the header gate reaches its source when vaon is below vdd} 1270 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNG2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=hgate}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=pdb}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {pulls the 400 um header gate low fast enough for the wake time at ss} 1670 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 0 0 0 {name=MPC1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 lab=vaon}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 lab=clkgb}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 lab=vaon}
T {clock gate NAND} 2070 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 300 0 0 {name=MPC2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 lab=vaon}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=pdb}
C {devices/lab_pin.sym} 20 330 0 1 {name=l27 lab=clkgb}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 lab=vaon}
T {clock gate NAND} 70 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNC1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l29 lab=clkgb}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 lab=pdb}
C {devices/lab_pin.sym} 420 330 0 1 {name=l31 lab=nc}
C {devices/lab_pin.sym} 420 300 0 1 {name=l32 lab=vss}
T {pdb on top so that clk moves no vaon charge} 470 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MNC2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l33 lab=nc}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 820 330 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 820 300 0 1 {name=l36 lab=vss}
T {clock gate NAND} 870 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 300 0 0 {name=MPC3 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l37 lab=vaon}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 lab=clkgb}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l39 lab=clkg}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l40 lab=vaon}
T {gated clock to four transmission gates} 1270 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MNC3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l41 lab=clkg}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l42 lab=clkgb}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l44 lab=vss}
T {gated clock to four transmission gates} 1670 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MN1T1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l45 lab=f1a}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l46 lab=clkg}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l48 lab=vss}
T {master input gate} 2070 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 600 0 0 {name=MP1T1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=clkgb}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 lab=f1a}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 lab=vaon}
T {master input gate} 70 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 600 0 0 {name=MP1R1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l53 lab=vaon}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 lab=f1a}
C {devices/lab_pin.sym} 420 630 0 1 {name=l55 lab=f1r}
C {devices/lab_pin.sym} 420 600 0 1 {name=l56 lab=vaon}
T {NOR with pd sets the flop} 470 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 600 0 0 {name=MP1R2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l57 lab=f1r}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 lab=pd}
C {devices/lab_pin.sym} 820 630 0 1 {name=l59 lab=f1b}
C {devices/lab_pin.sym} 820 600 0 1 {name=l60 lab=vaon}
T {NOR with pd sets the flop} 870 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MN1R1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l61 lab=f1b}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 lab=f1a}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l64 lab=vss}
T {NOR with pd sets the flop} 1270 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MN1R2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l65 lab=f1b}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l66 lab=pd}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l68 lab=vss}
T {NOR with pd sets the flop} 1670 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 600 0 0 {name=MP1F1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l69 lab=vaon}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l70 lab=f1b}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l71 lab=f1af}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l72 lab=vaon}
T {master keeper} 2070 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MN1F1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l73 lab=f1af}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 lab=f1b}
C {devices/lab_pin.sym} 20 930 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 900 0 1 {name=l76 lab=vss}
T {master keeper} 70 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MN1T2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l77 lab=f1a}
C {devices/lab_pin.sym} 380 900 0 0 {name=l78 lab=clkgb}
C {devices/lab_pin.sym} 420 930 0 1 {name=l79 lab=f1af}
C {devices/lab_pin.sym} 420 900 0 1 {name=l80 lab=vss}
T {master feedback gate} 470 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 900 0 0 {name=MP1T2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l81 lab=f1af}
C {devices/lab_pin.sym} 780 900 0 0 {name=l82 lab=clkg}
C {devices/lab_pin.sym} 820 930 0 1 {name=l83 lab=f1a}
C {devices/lab_pin.sym} 820 900 0 1 {name=l84 lab=vaon}
T {master feedback gate} 870 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MN1T3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l85 lab=f1c}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l86 lab=clkgb}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l87 lab=f1b}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l88 lab=vss}
T {slave input gate} 1270 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 900 0 0 {name=MP1T3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l89 lab=f1b}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l90 lab=clkg}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l91 lab=f1c}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l92 lab=vaon}
T {slave input gate} 1670 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 900 0 0 {name=MP1S1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l93 lab=vaon}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l94 lab=f1c}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l95 lab=q1}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l96 lab=vaon}
T {NAND with pdb sets the flop} 2070 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1200 0 0 {name=MP1S2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l97 lab=vaon}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 lab=pdb}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l99 lab=q1}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l100 lab=vaon}
T {NAND with pdb sets the flop} 70 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MN1S1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l101 lab=q1}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l102 lab=f1c}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l103 lab=f1s}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l104 lab=vss}
T {NAND with pdb sets the flop} 470 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MN1S2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l105 lab=f1s}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l106 lab=pdb}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l108 lab=vss}
T {NAND with pdb sets the flop} 870 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 1200 0 0 {name=MP1F2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l109 lab=vaon}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l110 lab=q1}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l111 lab=f1cf}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l112 lab=vaon}
T {slave keeper} 1270 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MN1F2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l113 lab=f1cf}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l114 lab=q1}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l116 lab=vss}
T {slave keeper} 1670 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MN1T4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l117 lab=f1c}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l118 lab=clkg}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l119 lab=f1cf}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l120 lab=vss}
T {slave feedback gate} 2070 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1500 0 0 {name=MP1T4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l121 lab=f1cf}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l122 lab=clkgb}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l123 lab=f1c}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l124 lab=vaon}
T {slave feedback gate} 70 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MN2T1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l125 lab=f2a}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l126 lab=clkg}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l127 lab=q1}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l128 lab=vss}
T {master input gate} 470 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 1500 0 0 {name=MP2T1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l129 lab=q1}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l130 lab=clkgb}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l131 lab=f2a}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l132 lab=vaon}
T {master input gate} 870 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 1500 0 0 {name=MP2R1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l133 lab=vaon}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l134 lab=f2a}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l135 lab=f2r}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l136 lab=vaon}
T {NOR with pd sets the flop} 1270 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 1500 0 0 {name=MP2R2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l137 lab=f2r}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l138 lab=pd}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l139 lab=f2b}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l140 lab=vaon}
T {NOR with pd sets the flop} 1670 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MN2R1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l141 lab=f2b}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l142 lab=f2a}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l144 lab=vss}
T {NOR with pd sets the flop} 2070 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MN2R2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l145 lab=f2b}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l146 lab=pd}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l148 lab=vss}
T {NOR with pd sets the flop} 70 1760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 1800 0 0 {name=MP2F1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l149 lab=vaon}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l150 lab=f2b}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l151 lab=f2af}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l152 lab=vaon}
T {master keeper} 470 1760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MN2F1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l153 lab=f2af}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l154 lab=f2b}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l156 lab=vss}
T {master keeper} 870 1760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MN2T2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l157 lab=f2a}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l158 lab=clkgb}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l159 lab=f2af}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l160 lab=vss}
T {master feedback gate} 1270 1760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 1800 0 0 {name=MP2T2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l161 lab=f2af}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l162 lab=clkg}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l163 lab=f2a}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l164 lab=vaon}
T {master feedback gate} 1670 1760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=MN2T3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=l165 lab=f2c}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l166 lab=clkgb}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=l167 lab=f2b}
C {devices/lab_pin.sym} 2020 1800 0 1 {name=l168 lab=vss}
T {slave input gate} 2070 1760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2100 0 0 {name=MP2T3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l169 lab=f2b}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l170 lab=clkg}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l171 lab=f2c}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l172 lab=vaon}
T {slave input gate} 70 2060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 2100 0 0 {name=MP2S1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 2070 0 1 {name=l173 lab=vaon}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l174 lab=f2c}
C {devices/lab_pin.sym} 420 2130 0 1 {name=l175 lab=q2}
C {devices/lab_pin.sym} 420 2100 0 1 {name=l176 lab=vaon}
T {NAND with pdb sets the flop} 470 2060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 2100 0 0 {name=MP2S2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 820 2070 0 1 {name=l177 lab=vaon}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l178 lab=pdb}
C {devices/lab_pin.sym} 820 2130 0 1 {name=l179 lab=q2}
C {devices/lab_pin.sym} 820 2100 0 1 {name=l180 lab=vaon}
T {NAND with pdb sets the flop} 870 2060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=MN2S1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 1 {name=l181 lab=q2}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l182 lab=f2c}
C {devices/lab_pin.sym} 1220 2130 0 1 {name=l183 lab=f2s}
C {devices/lab_pin.sym} 1220 2100 0 1 {name=l184 lab=vss}
T {NAND with pdb sets the flop} 1270 2060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=MN2S2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2070 0 1 {name=l185 lab=f2s}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l186 lab=pdb}
C {devices/lab_pin.sym} 1620 2130 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1620 2100 0 1 {name=l188 lab=vss}
T {NAND with pdb sets the flop} 1670 2060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 2100 0 0 {name=MP2F2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 2070 0 1 {name=l189 lab=vaon}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l190 lab=q2}
C {devices/lab_pin.sym} 2020 2130 0 1 {name=l191 lab=f2cf}
C {devices/lab_pin.sym} 2020 2100 0 1 {name=l192 lab=vaon}
T {slave keeper} 2070 2060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MN2F2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l193 lab=f2cf}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l194 lab=q2}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l196 lab=vss}
T {slave keeper} 70 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=MN2T4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 1 {name=l197 lab=f2c}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l198 lab=clkg}
C {devices/lab_pin.sym} 420 2430 0 1 {name=l199 lab=f2cf}
C {devices/lab_pin.sym} 420 2400 0 1 {name=l200 lab=vss}
T {slave feedback gate} 470 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 2400 0 0 {name=MP2T4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 1 {name=l201 lab=f2cf}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l202 lab=clkgb}
C {devices/lab_pin.sym} 820 2430 0 1 {name=l203 lab=f2c}
C {devices/lab_pin.sym} 820 2400 0 1 {name=l204 lab=vaon}
T {slave feedback gate} 870 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 2400 0 0 {name=MPB1 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l205 lab=vaon}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l206 lab=q2}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l207 lab=pdhb}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l208 lab=vaon}
T {output buffer} 1270 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2400 0 0 {name=MNB1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2370 0 1 {name=l209 lab=pdhb}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l210 lab=q2}
C {devices/lab_pin.sym} 1620 2430 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1620 2400 0 1 {name=l212 lab=vss}
T {output buffer} 1670 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 2400 0 0 {name=MPB2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 2370 0 1 {name=l213 lab=vaon}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l214 lab=pdhb}
C {devices/lab_pin.sym} 2020 2430 0 1 {name=l215 lab=pd_hold}
C {devices/lab_pin.sym} 2020 2400 0 1 {name=l216 lab=vaon}
T {drives 16 clamps, six isolation gates and the sequencer} 2070 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MNB2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l217 lab=pd_hold}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l218 lab=pdhb}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l220 lab=vss}
T {drives 16 clamps, six isolation gates and the sequencer} 70 2660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2700 0 0 {name=MDECAP W=10 L=4 nf=1 mult=120 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2670 0 1 {name=l221 lab=vss}
C {devices/lab_pin.sym} 380 2700 0 0 {name=l222 lab=vddg}
C {devices/lab_pin.sym} 420 2730 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 420 2700 0 1 {name=l224 lab=vss}
T {120 x 0.315 pF, 38 pF holds a 0.5 pC edge to 13 mV before the header helps} 470 2660 0 0 0.15 0.15 {}
