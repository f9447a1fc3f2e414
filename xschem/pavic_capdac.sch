v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PAVIC capacitor array} 0 -400 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=bp0}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=bp1}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=bp2}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=bp3}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=bp4}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=bp5}
C {devices/ipin.sym} -400 -120 0 0 {name=p7 lab=bp6}
C {devices/ipin.sym} -400 -90 0 0 {name=p8 lab=bp7}
C {devices/ipin.sym} -400 -60 0 0 {name=p9 lab=bp8}
C {devices/ipin.sym} -400 -30 0 0 {name=p10 lab=bp9}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=bp10}
C {devices/ipin.sym} -400 30 0 0 {name=p12 lab=bp11}
C {devices/ipin.sym} -400 60 0 0 {name=p13 lab=bp12}
C {devices/ipin.sym} -400 90 0 0 {name=p14 lab=bp13}
C {devices/ipin.sym} -400 120 0 0 {name=p15 lab=bp14}
C {devices/ipin.sym} -400 150 0 0 {name=p16 lab=bp15}
C {devices/ipin.sym} -400 180 0 0 {name=p17 lab=cb0}
C {devices/ipin.sym} -400 210 0 0 {name=p18 lab=cb1}
C {devices/ipin.sym} -400 240 0 0 {name=p19 lab=cb2}
C {devices/ipin.sym} -400 270 0 0 {name=p20 lab=cb3}
C {devices/ipin.sym} -400 300 0 0 {name=p21 lab=cb4}
C {devices/ipin.sym} -400 330 0 0 {name=p22 lab=ob}
C {devices/ipin.sym} -400 360 0 0 {name=p23 lab=rst}
C {devices/iopin.sym} -400 390 0 0 {name=p24 lab=fg}
C {devices/iopin.sym} -400 420 0 0 {name=p25 lab=vss}
T {Row units, one per row} 0 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 -240 0 0 {name=Crow0 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 -270 0 1 {name=l1 lab=fg}
C {devices/lab_pin.sym} 40 -210 0 1 {name=l2 lab=bp0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -240 0 0 {name=Crow1 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l3 lab=fg}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l4 lab=bp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -240 0 0 {name=Crow2 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -270 0 1 {name=l5 lab=fg}
C {devices/lab_pin.sym} 200 -210 0 1 {name=l6 lab=bp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -240 0 0 {name=Crow3 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 -270 0 1 {name=l7 lab=fg}
C {devices/lab_pin.sym} 280 -210 0 1 {name=l8 lab=bp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -240 0 0 {name=Crow4 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -270 0 1 {name=l9 lab=fg}
C {devices/lab_pin.sym} 360 -210 0 1 {name=l10 lab=bp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -240 0 0 {name=Crow5 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 -270 0 1 {name=l11 lab=fg}
C {devices/lab_pin.sym} 440 -210 0 1 {name=l12 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -240 0 0 {name=Crow6 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l13 lab=fg}
C {devices/lab_pin.sym} 520 -210 0 1 {name=l14 lab=bp6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -240 0 0 {name=Crow7 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l15 lab=fg}
C {devices/lab_pin.sym} 600 -210 0 1 {name=l16 lab=bp7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -240 0 0 {name=Crow8 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 -270 0 1 {name=l17 lab=fg}
C {devices/lab_pin.sym} 680 -210 0 1 {name=l18 lab=bp8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -240 0 0 {name=Crow9 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 -270 0 1 {name=l19 lab=fg}
C {devices/lab_pin.sym} 760 -210 0 1 {name=l20 lab=bp9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -240 0 0 {name=Crow10 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -270 0 1 {name=l21 lab=fg}
C {devices/lab_pin.sym} 840 -210 0 1 {name=l22 lab=bp10}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -240 0 0 {name=Crow11 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l23 lab=fg}
C {devices/lab_pin.sym} 920 -210 0 1 {name=l24 lab=bp11}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -240 0 0 {name=Crow12 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -270 0 1 {name=l25 lab=fg}
C {devices/lab_pin.sym} 1000 -210 0 1 {name=l26 lab=bp12}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -240 0 0 {name=Crow13 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -270 0 1 {name=l27 lab=fg}
C {devices/lab_pin.sym} 1080 -210 0 1 {name=l28 lab=bp13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -240 0 0 {name=Crow14 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -270 0 1 {name=l29 lab=fg}
C {devices/lab_pin.sym} 1160 -210 0 1 {name=l30 lab=bp14}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -240 0 0 {name=Crow15 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -270 0 1 {name=l31 lab=fg}
C {devices/lab_pin.sym} 1240 -210 0 1 {name=l32 lab=bp15}
T {Control units 1, 2, 4, 8 and 16 on cb0 to cb4, each unit its own instance for mismatch} 0 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 -40 0 0 {name=Cctl0_0 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 -70 0 1 {name=l33 lab=fg}
C {devices/lab_pin.sym} 40 -10 0 1 {name=l34 lab=cb0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -40 0 0 {name=Cctl1_0 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l35 lab=fg}
C {devices/lab_pin.sym} 120 -10 0 1 {name=l36 lab=cb1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -40 0 0 {name=Cctl1_1 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -70 0 1 {name=l37 lab=fg}
C {devices/lab_pin.sym} 200 -10 0 1 {name=l38 lab=cb1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -40 0 0 {name=Cctl2_0 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 -70 0 1 {name=l39 lab=fg}
C {devices/lab_pin.sym} 280 -10 0 1 {name=l40 lab=cb2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -40 0 0 {name=Cctl2_1 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -70 0 1 {name=l41 lab=fg}
C {devices/lab_pin.sym} 360 -10 0 1 {name=l42 lab=cb2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -40 0 0 {name=Cctl2_2 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 -70 0 1 {name=l43 lab=fg}
C {devices/lab_pin.sym} 440 -10 0 1 {name=l44 lab=cb2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -40 0 0 {name=Cctl2_3 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l45 lab=fg}
C {devices/lab_pin.sym} 520 -10 0 1 {name=l46 lab=cb2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -40 0 0 {name=Cctl3_0 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -70 0 1 {name=l47 lab=fg}
C {devices/lab_pin.sym} 600 -10 0 1 {name=l48 lab=cb3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -40 0 0 {name=Cctl3_1 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 -70 0 1 {name=l49 lab=fg}
C {devices/lab_pin.sym} 680 -10 0 1 {name=l50 lab=cb3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -40 0 0 {name=Cctl3_2 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 -70 0 1 {name=l51 lab=fg}
C {devices/lab_pin.sym} 760 -10 0 1 {name=l52 lab=cb3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -40 0 0 {name=Cctl3_3 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -70 0 1 {name=l53 lab=fg}
C {devices/lab_pin.sym} 840 -10 0 1 {name=l54 lab=cb3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -40 0 0 {name=Cctl3_4 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l55 lab=fg}
C {devices/lab_pin.sym} 920 -10 0 1 {name=l56 lab=cb3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -40 0 0 {name=Cctl3_5 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -70 0 1 {name=l57 lab=fg}
C {devices/lab_pin.sym} 1000 -10 0 1 {name=l58 lab=cb3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -40 0 0 {name=Cctl3_6 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -70 0 1 {name=l59 lab=fg}
C {devices/lab_pin.sym} 1080 -10 0 1 {name=l60 lab=cb3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -40 0 0 {name=Cctl3_7 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -70 0 1 {name=l61 lab=fg}
C {devices/lab_pin.sym} 1160 -10 0 1 {name=l62 lab=cb3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -40 0 0 {name=Cctl4_0 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -70 0 1 {name=l63 lab=fg}
C {devices/lab_pin.sym} 1240 -10 0 1 {name=l64 lab=cb4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 70 0 0 {name=Cctl4_1 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 40 0 1 {name=l65 lab=fg}
C {devices/lab_pin.sym} 40 100 0 1 {name=l66 lab=cb4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 70 0 0 {name=Cctl4_2 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 40 0 1 {name=l67 lab=fg}
C {devices/lab_pin.sym} 120 100 0 1 {name=l68 lab=cb4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 70 0 0 {name=Cctl4_3 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 40 0 1 {name=l69 lab=fg}
C {devices/lab_pin.sym} 200 100 0 1 {name=l70 lab=cb4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 70 0 0 {name=Cctl4_4 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 40 0 1 {name=l71 lab=fg}
C {devices/lab_pin.sym} 280 100 0 1 {name=l72 lab=cb4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 70 0 0 {name=Cctl4_5 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 40 0 1 {name=l73 lab=fg}
C {devices/lab_pin.sym} 360 100 0 1 {name=l74 lab=cb4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 70 0 0 {name=Cctl4_6 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 40 0 1 {name=l75 lab=fg}
C {devices/lab_pin.sym} 440 100 0 1 {name=l76 lab=cb4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 70 0 0 {name=Cctl4_7 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 40 0 1 {name=l77 lab=fg}
C {devices/lab_pin.sym} 520 100 0 1 {name=l78 lab=cb4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 70 0 0 {name=Cctl4_8 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 40 0 1 {name=l79 lab=fg}
C {devices/lab_pin.sym} 600 100 0 1 {name=l80 lab=cb4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 70 0 0 {name=Cctl4_9 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 40 0 1 {name=l81 lab=fg}
C {devices/lab_pin.sym} 680 100 0 1 {name=l82 lab=cb4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 70 0 0 {name=Cctl4_10 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 40 0 1 {name=l83 lab=fg}
C {devices/lab_pin.sym} 760 100 0 1 {name=l84 lab=cb4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 70 0 0 {name=Cctl4_11 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 40 0 1 {name=l85 lab=fg}
C {devices/lab_pin.sym} 840 100 0 1 {name=l86 lab=cb4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 70 0 0 {name=Cctl4_12 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 40 0 1 {name=l87 lab=fg}
C {devices/lab_pin.sym} 920 100 0 1 {name=l88 lab=cb4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 70 0 0 {name=Cctl4_13 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 40 0 1 {name=l89 lab=fg}
C {devices/lab_pin.sym} 1000 100 0 1 {name=l90 lab=cb4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 70 0 0 {name=Cctl4_14 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 40 0 1 {name=l91 lab=fg}
C {devices/lab_pin.sym} 1080 100 0 1 {name=l92 lab=cb4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 70 0 0 {name=Cctl4_15 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 40 0 1 {name=l93 lab=fg}
C {devices/lab_pin.sym} 1160 100 0 1 {name=l94 lab=cb4}
T {Half-unit offset: two units in series, top plates toward fg} 0 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 330 0 0 {name=Cofs1 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 300 0 1 {name=l95 lab=fg}
C {devices/lab_pin.sym} 40 360 0 1 {name=l96 lab=mid}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 330 0 0 {name=Cofs2 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 300 0 1 {name=l97 lab=mid}
C {devices/lab_pin.sym} 200 360 0 1 {name=l98 lab=ob}
C {sky130_fd_pr/nfet_01v8.sym} 400 330 0 0 {name=Mmid W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 300 0 1 {name=l99 lab=mid}
C {devices/lab_pin.sym} 380 330 0 0 {name=l100 lab=rst}
C {devices/lab_pin.sym} 420 360 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 420 330 0 1 {name=l102 lab=vss}
T {W=0.42: only gives mid a DC path in reset, and its junction lowers the offset slightly} 470 290 0 0 0.15 0.15 {}
