v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PAVIC comparator} 0 -400 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=fg}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=rst}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=cmp}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=x1}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=vddg}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
T {inv1: four unit inverters, each its own instance for mismatch} 0 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -240 0 0 {name=Mpinv1a W=2.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -270 0 1 {name=l1 lab=vddg}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l2 lab=fg}
C {devices/lab_pin.sym} 60 -210 0 1 {name=l3 lab=x1}
C {devices/lab_pin.sym} 60 -240 0 1 {name=l4 lab=vddg}
T {W=2.7, three times the NMOS: trip point near vddg/2} 110 -280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -120 0 0 {name=Mninv1a W=0.9 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -150 0 1 {name=l5 lab=x1}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l6 lab=fg}
C {devices/lab_pin.sym} 60 -90 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 60 -120 0 1 {name=l8 lab=vss}
T {Four units of 0.9/0.15: gm 0.40 mS at ss, 0 C for a 1 ns reset} 110 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 210 -240 0 0 {name=Mpinv1b W=2.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 230 -270 0 1 {name=l9 lab=vddg}
C {devices/lab_pin.sym} 190 -240 0 0 {name=l10 lab=fg}
C {devices/lab_pin.sym} 230 -210 0 1 {name=l11 lab=x1}
C {devices/lab_pin.sym} 230 -240 0 1 {name=l12 lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 210 -120 0 0 {name=Mninv1b W=0.9 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 230 -150 0 1 {name=l13 lab=x1}
C {devices/lab_pin.sym} 190 -120 0 0 {name=l14 lab=fg}
C {devices/lab_pin.sym} 230 -90 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 230 -120 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 380 -240 0 0 {name=Mpinv1c W=2.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -270 0 1 {name=l17 lab=vddg}
C {devices/lab_pin.sym} 360 -240 0 0 {name=l18 lab=fg}
C {devices/lab_pin.sym} 400 -210 0 1 {name=l19 lab=x1}
C {devices/lab_pin.sym} 400 -240 0 1 {name=l20 lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 380 -120 0 0 {name=Mninv1c W=0.9 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -150 0 1 {name=l21 lab=x1}
C {devices/lab_pin.sym} 360 -120 0 0 {name=l22 lab=fg}
C {devices/lab_pin.sym} 400 -90 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 400 -120 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 550 -240 0 0 {name=Mpinv1d W=2.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -270 0 1 {name=l25 lab=vddg}
C {devices/lab_pin.sym} 530 -240 0 0 {name=l26 lab=fg}
C {devices/lab_pin.sym} 570 -210 0 1 {name=l27 lab=x1}
C {devices/lab_pin.sym} 570 -240 0 1 {name=l28 lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 550 -120 0 0 {name=Mninv1d W=0.9 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -150 0 1 {name=l29 lab=x1}
C {devices/lab_pin.sym} 530 -120 0 0 {name=l30 lab=fg}
C {devices/lab_pin.sym} 570 -90 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 570 -120 0 1 {name=l32 lab=vss}
T {Reset switch and its phases} 760 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -240 0 0 {name=Mtgn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l33 lab=fg}
C {devices/lab_pin.sym} 780 -240 0 0 {name=l34 lab=rsti}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l35 lab=x1}
C {devices/lab_pin.sym} 820 -240 0 1 {name=l36 lab=vss}
T {Low Vt: a standard switch is off at mid-rail at ss. W=2 gives about 5 kOhm there} 870 -280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -120 0 0 {name=Mtgp W=1.0 L=1.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l37 lab=fg}
C {devices/lab_pin.sym} 780 -120 0 0 {name=l38 lab=rstb}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l39 lab=x1}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l40 lab=vddg}
T {L=1: at L=0.35 this PMOS leaks about 1 uA at ff, 85 C} 870 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -240 0 0 {name=Mprst1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l41 lab=vddg}
C {devices/lab_pin.sym} 1080 -240 0 0 {name=l42 lab=rst}
C {devices/lab_pin.sym} 1120 -210 0 1 {name=l43 lab=rstb}
C {devices/lab_pin.sym} 1120 -240 0 1 {name=l44 lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -120 0 0 {name=Mnrst1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l45 lab=rstb}
C {devices/lab_pin.sym} 1080 -120 0 0 {name=l46 lab=rst}
C {devices/lab_pin.sym} 1120 -90 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1120 -120 0 1 {name=l48 lab=vss}
T {W=0.42: drives one switch gate} 1170 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -240 0 0 {name=Mprst2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l49 lab=vddg}
C {devices/lab_pin.sym} 1280 -240 0 0 {name=l50 lab=rstb}
C {devices/lab_pin.sym} 1320 -210 0 1 {name=l51 lab=rsti}
C {devices/lab_pin.sym} 1320 -240 0 1 {name=l52 lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -120 0 0 {name=Mnrst2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l53 lab=rsti}
C {devices/lab_pin.sym} 1280 -120 0 0 {name=l54 lab=rstb}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1320 -120 0 1 {name=l56 lab=vss}
T {inv2: one unit of inv1, so the same trip point} 1540 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -240 0 0 {name=Mpinv2 W=2.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -270 0 1 {name=l57 lab=vddg}
C {devices/lab_pin.sym} 1560 -240 0 0 {name=l58 lab=x1}
C {devices/lab_pin.sym} 1600 -210 0 1 {name=l59 lab=x2}
C {devices/lab_pin.sym} 1600 -240 0 1 {name=l60 lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -120 0 0 {name=Mninv2 W=0.9 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -150 0 1 {name=l61 lab=x2}
C {devices/lab_pin.sym} 1560 -120 0 0 {name=l62 lab=x1}
C {devices/lab_pin.sym} 1600 -90 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1600 -120 0 1 {name=l64 lab=vss}
T {One unit of inv1: the same trip point at a fifth of the current} 1650 -160 0 0 0.15 0.15 {}
T {Strobe delay: latch evaluates after falling clk} 0 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 150 0 0 {name=Mpdl1 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 120 0 1 {name=l65 lab=vddg}
C {devices/lab_pin.sym} 20 150 0 0 {name=l66 lab=clk}
C {devices/lab_pin.sym} 60 180 0 1 {name=l67 lab=dl1}
C {devices/lab_pin.sym} 60 150 0 1 {name=l68 lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 40 270 0 0 {name=Mndl1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 240 0 1 {name=l69 lab=dl1}
C {devices/lab_pin.sym} 20 270 0 0 {name=l70 lab=clk}
C {devices/lab_pin.sym} 60 300 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 60 270 0 1 {name=l72 lab=vss}
T {L=0.5 in three stages: strobe 0.54 ns after falling clk at tt, 0.81 ns at ss} 110 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 150 0 0 {name=Mpdl2 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 120 0 1 {name=l73 lab=vddg}
C {devices/lab_pin.sym} 220 150 0 0 {name=l74 lab=dl1}
C {devices/lab_pin.sym} 260 180 0 1 {name=l75 lab=dl2}
C {devices/lab_pin.sym} 260 150 0 1 {name=l76 lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 240 270 0 0 {name=Mndl2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 240 0 1 {name=l77 lab=dl2}
C {devices/lab_pin.sym} 220 270 0 0 {name=l78 lab=dl1}
C {devices/lab_pin.sym} 260 300 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 260 270 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 150 0 0 {name=Mpdl3 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 120 0 1 {name=l81 lab=vddg}
C {devices/lab_pin.sym} 420 150 0 0 {name=l82 lab=dl2}
C {devices/lab_pin.sym} 460 180 0 1 {name=l83 lab=dl3}
C {devices/lab_pin.sym} 460 150 0 1 {name=l84 lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 440 270 0 0 {name=Mndl3 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 240 0 1 {name=l85 lab=dl3}
C {devices/lab_pin.sym} 420 270 0 0 {name=l86 lab=dl2}
C {devices/lab_pin.sym} 460 300 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 460 270 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 150 0 0 {name=Mpdl4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 120 0 1 {name=l89 lab=vddg}
C {devices/lab_pin.sym} 620 150 0 0 {name=l90 lab=dl3}
C {devices/lab_pin.sym} 660 180 0 1 {name=l91 lab=dl4}
C {devices/lab_pin.sym} 660 150 0 1 {name=l92 lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 640 270 0 0 {name=Mndl4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 240 0 1 {name=l93 lab=dl4}
C {devices/lab_pin.sym} 620 270 0 0 {name=l94 lab=dl3}
C {devices/lab_pin.sym} 660 300 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 660 270 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 150 0 0 {name=Mpdl5 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 120 0 1 {name=l97 lab=vddg}
C {devices/lab_pin.sym} 820 150 0 0 {name=l98 lab=dl4}
C {devices/lab_pin.sym} 860 180 0 1 {name=l99 lab=ck}
C {devices/lab_pin.sym} 860 150 0 1 {name=l100 lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 840 270 0 0 {name=Mndl5 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 240 0 1 {name=l101 lab=ck}
C {devices/lab_pin.sym} 820 270 0 0 {name=l102 lab=dl4}
C {devices/lab_pin.sym} 860 300 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 860 270 0 1 {name=l104 lab=vss}
T {W=1: drives the latch clock} 910 230 0 0 0.15 0.15 {}
T {StrongARM latch, la falls when x2 is above x1} 0 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 520 0 0 {name=Mpla W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 490 0 1 {name=l105 lab=vddg}
C {devices/lab_pin.sym} 20 520 0 0 {name=l106 lab=lb}
C {devices/lab_pin.sym} 60 550 0 1 {name=l107 lab=la}
C {devices/lab_pin.sym} 60 520 0 1 {name=l108 lab=vddg}
T {W=1: PMOS half of the regeneration} 110 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 520 0 0 {name=Mplb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 490 0 1 {name=l109 lab=vddg}
C {devices/lab_pin.sym} 220 520 0 0 {name=l110 lab=la}
C {devices/lab_pin.sym} 260 550 0 1 {name=l111 lab=lb}
C {devices/lab_pin.sym} 260 520 0 1 {name=l112 lab=vddg}
C {sky130_fd_pr/pfet_01v8.sym} 440 520 0 0 {name=Mpra W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 490 0 1 {name=l113 lab=vddg}
C {devices/lab_pin.sym} 420 520 0 0 {name=l114 lab=ck}
C {devices/lab_pin.sym} 460 550 0 1 {name=l115 lab=la}
C {devices/lab_pin.sym} 460 520 0 1 {name=l116 lab=vddg}
T {W=0.42: precharge has a full half period} 510 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 520 0 0 {name=Mprb W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 490 0 1 {name=l117 lab=vddg}
C {devices/lab_pin.sym} 620 520 0 0 {name=l118 lab=ck}
C {devices/lab_pin.sym} 660 550 0 1 {name=l119 lab=lb}
C {devices/lab_pin.sym} 660 520 0 1 {name=l120 lab=vddg}
C {sky130_fd_pr/pfet_01v8.sym} 840 520 0 0 {name=Mprc W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 490 0 1 {name=l121 lab=vddg}
C {devices/lab_pin.sym} 820 520 0 0 {name=l122 lab=ck}
C {devices/lab_pin.sym} 860 550 0 1 {name=l123 lab=pa}
C {devices/lab_pin.sym} 860 520 0 1 {name=l124 lab=vddg}
C {sky130_fd_pr/pfet_01v8.sym} 1040 520 0 0 {name=Mprd W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l125 lab=vddg}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l126 lab=ck}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l127 lab=pb}
C {devices/lab_pin.sym} 1060 520 0 1 {name=l128 lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 40 640 0 0 {name=Mnla W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 610 0 1 {name=l129 lab=la}
C {devices/lab_pin.sym} 20 640 0 0 {name=l130 lab=lb}
C {devices/lab_pin.sym} 60 670 0 1 {name=l131 lab=pa}
C {devices/lab_pin.sym} 60 640 0 1 {name=l132 lab=vss}
T {W=1: NMOS half of the regeneration} 110 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 640 0 0 {name=Mnlb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 610 0 1 {name=l133 lab=lb}
C {devices/lab_pin.sym} 220 640 0 0 {name=l134 lab=la}
C {devices/lab_pin.sym} 260 670 0 1 {name=l135 lab=pb}
C {devices/lab_pin.sym} 260 640 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 760 0 0 {name=Mina W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 60 730 0 1 {name=l137 lab=pa}
C {devices/lab_pin.sym} 20 760 0 0 {name=l138 lab=x2}
C {devices/lab_pin.sym} 60 790 0 1 {name=l139 lab=tail}
C {devices/lab_pin.sym} 60 760 0 1 {name=l140 lab=vss}
T {Low Vt, W=2: x1 and x2 sit near 0.78 V at ss, where a standard pair took 1.7 ns to decide} 110 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 760 0 0 {name=Minb W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 730 0 1 {name=l141 lab=pb}
C {devices/lab_pin.sym} 220 760 0 0 {name=l142 lab=x1}
C {devices/lab_pin.sym} 260 790 0 1 {name=l143 lab=tail}
C {devices/lab_pin.sym} 260 760 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 140 880 0 0 {name=Mtail W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 850 0 1 {name=l145 lab=tail}
C {devices/lab_pin.sym} 120 880 0 0 {name=l146 lab=ck}
C {devices/lab_pin.sym} 160 910 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 160 880 0 1 {name=l148 lab=vss}
T {W=4: decision within 0.7 ns of the strobe at ss} 210 840 0 0 0.15 0.15 {}
T {SR latch holds cmp through precharge} 0 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 1100 0 0 {name=Mpqa W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 1070 0 1 {name=l149 lab=vddg}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l150 lab=la}
C {devices/lab_pin.sym} 60 1130 0 1 {name=l151 lab=q}
C {devices/lab_pin.sym} 60 1100 0 1 {name=l152 lab=vddg}
C {sky130_fd_pr/pfet_01v8.sym} 160 1100 0 0 {name=Mpqb W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1070 0 1 {name=l153 lab=vddg}
C {devices/lab_pin.sym} 140 1100 0 0 {name=l154 lab=qb}
C {devices/lab_pin.sym} 180 1130 0 1 {name=l155 lab=q}
C {devices/lab_pin.sym} 180 1100 0 1 {name=l156 lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 40 1220 0 0 {name=Mnqa W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 1190 0 1 {name=l157 lab=q}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l158 lab=la}
C {devices/lab_pin.sym} 60 1250 0 1 {name=l159 lab=q_s}
C {devices/lab_pin.sym} 60 1220 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 40 1340 0 0 {name=Mnqb W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 1310 0 1 {name=l161 lab=q_s}
C {devices/lab_pin.sym} 20 1340 0 0 {name=l162 lab=qb}
C {devices/lab_pin.sym} 60 1370 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 60 1340 0 1 {name=l164 lab=vss}
T {W=0.84 NAND2 pair: loads la and lb lightly} 110 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=Mpqba W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l165 lab=vddg}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l166 lab=lb}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l167 lab=qb}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l168 lab=vddg}
C {sky130_fd_pr/pfet_01v8.sym} 520 1100 0 0 {name=Mpqbb W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l169 lab=vddg}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l170 lab=q}
C {devices/lab_pin.sym} 540 1130 0 1 {name=l171 lab=qb}
C {devices/lab_pin.sym} 540 1100 0 1 {name=l172 lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 400 1220 0 0 {name=Mnqba W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1190 0 1 {name=l173 lab=qb}
C {devices/lab_pin.sym} 380 1220 0 0 {name=l174 lab=lb}
C {devices/lab_pin.sym} 420 1250 0 1 {name=l175 lab=qb_s}
C {devices/lab_pin.sym} 420 1220 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1340 0 0 {name=Mnqbb W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1310 0 1 {name=l177 lab=qb_s}
C {devices/lab_pin.sym} 380 1340 0 0 {name=l178 lab=q}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 420 1340 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 760 1100 0 0 {name=Mpout W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1070 0 1 {name=l181 lab=vddg}
C {devices/lab_pin.sym} 740 1100 0 0 {name=l182 lab=qb}
C {devices/lab_pin.sym} 780 1130 0 1 {name=l183 lab=cmp}
C {devices/lab_pin.sym} 780 1100 0 1 {name=l184 lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 760 1220 0 0 {name=Mnout W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1190 0 1 {name=l185 lab=cmp}
C {devices/lab_pin.sym} 740 1220 0 0 {name=l186 lab=qb}
C {devices/lab_pin.sym} 780 1250 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 780 1220 0 1 {name=l188 lab=vss}
T {W=0.84: drives the sequencer input} 830 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1100 0 0 {name=Mpbal W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1070 0 1 {name=l189 lab=vddg}
C {devices/lab_pin.sym} 940 1100 0 0 {name=l190 lab=q}
C {devices/lab_pin.sym} 980 1130 0 1 {name=l191 lab=qd}
C {devices/lab_pin.sym} 980 1100 0 1 {name=l192 lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 960 1220 0 0 {name=Mnbal W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1190 0 1 {name=l193 lab=qd}
C {devices/lab_pin.sym} 940 1220 0 0 {name=l194 lab=q}
C {devices/lab_pin.sym} 980 1250 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 980 1220 0 1 {name=l196 lab=vss}
T {Loads q like qb, so the SR latch is symmetric. Output unused} 1030 1180 0 0 0.15 0.15 {}
