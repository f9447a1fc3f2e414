v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PAVIC row bank} 0 -760 0 0 0.5 0.5 {}
C {devices/ipin.sym} 100 -680 0 0 {name=p17 lab=clk}
C {devices/ipin.sym} 100 -650 0 0 {name=p18 lab=row_en}
C {devices/ipin.sym} 100 -620 0 0 {name=p19 lab=pd_hold}
C {devices/iopin.sym} 100 -590 0 0 {name=p28 lab=vaon}
C {devices/iopin.sym} 100 -560 0 0 {name=p29 lab=vddg}
C {devices/iopin.sym} 100 -530 0 0 {name=p30 lab=vss}
T {Bitline drivers on vddg, for the eight cells of the bank} 440 -760 0 0 0.3 0.3 {}
C {devices/ipin.sym} 400 -560 0 0 {name=p16 lab=wbit}
N 400 -560 460 -560 {lab=wbit}
N 460 -560 520 -560 {lab=wbit}
N 460 -560 460 -400 {lab=wbit}
N 460 -400 900 -400 {lab=wbit}
T {minimum: drives one gate} 420 -690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -620 0 0 {name=MPD W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -650 1 0 {name=l1 lab=vddg}
N 580 -620 580 -650 {lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 560 -500 0 0 {name=MND W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -470 3 0 {name=l2 lab=vss}
N 580 -500 580 -470 {lab=vss}
N 520 -620 540 -620 {lab=wbit}
N 520 -500 540 -500 {lab=wbit}
N 520 -620 520 -560 {lab=wbit}
N 520 -560 520 -500 {lab=wbit}
N 580 -590 580 -560 {lab=wbitb}
N 580 -560 580 -530 {lab=wbitb}
N 580 -560 660 -560 {lab=wbitb}
N 660 -560 700 -560 {lab=wbitb}
C {devices/lab_wire.sym} 660 -560 0 0 {name=l3 lab=wbitb}
T {0.7 and 0.65, the kit's drive of one unit: each bitline holds eight cells, half the load of the kit buf_2 and inv_2 that drove sixteen} 640 -720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 -620 0 0 {name=MPBL W=0.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -650 1 0 {name=l4 lab=vddg}
N 760 -620 760 -650 {lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 740 -500 0 0 {name=MNBL W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -470 3 0 {name=l5 lab=vss}
N 760 -500 760 -470 {lab=vss}
N 700 -620 720 -620 {lab=wbitb}
N 700 -500 720 -500 {lab=wbitb}
N 700 -620 700 -560 {lab=wbitb}
N 700 -560 700 -500 {lab=wbitb}
N 760 -590 760 -560 {lab=bl}
N 760 -560 760 -530 {lab=bl}
N 760 -560 1100 -560 {lab=bl}
C {devices/lab_wire.sym} 1100 -560 0 0 {name=l6 lab=bl}
T {as MPBL and MNBL} 900 -330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -460 0 0 {name=MPBLB W=0.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -490 1 0 {name=l7 lab=vddg}
N 960 -460 960 -490 {lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 940 -340 0 0 {name=MNBLB W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -310 3 0 {name=l8 lab=vss}
N 960 -340 960 -310 {lab=vss}
N 900 -460 920 -460 {lab=wbit}
N 900 -340 920 -340 {lab=wbit}
N 900 -460 900 -400 {lab=wbit}
N 900 -400 900 -340 {lab=wbit}
N 960 -430 960 -400 {lab=blb}
N 960 -400 960 -370 {lab=blb}
N 960 -400 1100 -400 {lab=blb}
C {devices/lab_wire.sym} 1100 -400 0 0 {name=l9 lab=blb}
T {Eight slices, rows in order} 440 -200 0 0 0.3 0.3 {}
C {pavic_row.sym} 600 0 0 0 {name=xslice0}
C {devices/ipin.sym} 420 -60 0 0 {name=p1 lab=a0}
N 420 -60 500 -60 {lab=a0}
C {devices/ipin.sym} 380 -40 0 0 {name=p9 lab=wsel0}
N 380 -40 500 -40 {lab=wsel0}
C {devices/lab_pin.sym} 500 -20 0 0 {name=l10 lab=clk}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 lab=row_en}
C {devices/lab_pin.sym} 500 20 0 0 {name=l12 lab=pd_hold}
C {devices/lab_pin.sym} 500 40 0 0 {name=l13 lab=bl}
C {devices/lab_pin.sym} 500 60 0 0 {name=l14 lab=blb}
N 700 -60 780 -60 {lab=bp0}
C {devices/opin.sym} 780 -60 0 0 {name=p20 lab=bp0}
C {devices/lab_pin.sym} 700 -40 0 1 {name=l15 lab=vaon}
C {devices/lab_pin.sym} 700 -20 0 1 {name=l16 lab=vddg}
C {devices/lab_pin.sym} 700 0 0 1 {name=l17 lab=vss}
C {pavic_row.sym} 600 240 0 0 {name=xslice1}
C {devices/ipin.sym} 420 180 0 0 {name=p2 lab=a1}
N 420 180 500 180 {lab=a1}
C {devices/ipin.sym} 380 200 0 0 {name=p10 lab=wsel1}
N 380 200 500 200 {lab=wsel1}
C {devices/lab_pin.sym} 500 220 0 0 {name=l18 lab=clk}
C {devices/lab_pin.sym} 500 240 0 0 {name=l19 lab=row_en}
C {devices/lab_pin.sym} 500 260 0 0 {name=l20 lab=pd_hold}
C {devices/lab_pin.sym} 500 280 0 0 {name=l21 lab=bl}
C {devices/lab_pin.sym} 500 300 0 0 {name=l22 lab=blb}
N 700 180 780 180 {lab=bp1}
C {devices/opin.sym} 780 180 0 0 {name=p21 lab=bp1}
C {devices/lab_pin.sym} 700 200 0 1 {name=l23 lab=vaon}
C {devices/lab_pin.sym} 700 220 0 1 {name=l24 lab=vddg}
C {devices/lab_pin.sym} 700 240 0 1 {name=l25 lab=vss}
C {pavic_row.sym} 600 480 0 0 {name=xslice2}
C {devices/ipin.sym} 420 420 0 0 {name=p3 lab=a2}
N 420 420 500 420 {lab=a2}
C {devices/ipin.sym} 380 440 0 0 {name=p11 lab=wsel2}
N 380 440 500 440 {lab=wsel2}
C {devices/lab_pin.sym} 500 460 0 0 {name=l26 lab=clk}
C {devices/lab_pin.sym} 500 480 0 0 {name=l27 lab=row_en}
C {devices/lab_pin.sym} 500 500 0 0 {name=l28 lab=pd_hold}
C {devices/lab_pin.sym} 500 520 0 0 {name=l29 lab=bl}
C {devices/lab_pin.sym} 500 540 0 0 {name=l30 lab=blb}
N 700 420 780 420 {lab=bp2}
C {devices/opin.sym} 780 420 0 0 {name=p22 lab=bp2}
C {devices/lab_pin.sym} 700 440 0 1 {name=l31 lab=vaon}
C {devices/lab_pin.sym} 700 460 0 1 {name=l32 lab=vddg}
C {devices/lab_pin.sym} 700 480 0 1 {name=l33 lab=vss}
C {pavic_row.sym} 600 720 0 0 {name=xslice3}
C {devices/ipin.sym} 420 660 0 0 {name=p4 lab=a3}
N 420 660 500 660 {lab=a3}
C {devices/ipin.sym} 380 680 0 0 {name=p12 lab=wsel3}
N 380 680 500 680 {lab=wsel3}
C {devices/lab_pin.sym} 500 700 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 500 720 0 0 {name=l35 lab=row_en}
C {devices/lab_pin.sym} 500 740 0 0 {name=l36 lab=pd_hold}
C {devices/lab_pin.sym} 500 760 0 0 {name=l37 lab=bl}
C {devices/lab_pin.sym} 500 780 0 0 {name=l38 lab=blb}
N 700 660 780 660 {lab=bp3}
C {devices/opin.sym} 780 660 0 0 {name=p23 lab=bp3}
C {devices/lab_pin.sym} 700 680 0 1 {name=l39 lab=vaon}
C {devices/lab_pin.sym} 700 700 0 1 {name=l40 lab=vddg}
C {devices/lab_pin.sym} 700 720 0 1 {name=l41 lab=vss}
C {pavic_row.sym} 600 960 0 0 {name=xslice4}
C {devices/ipin.sym} 420 900 0 0 {name=p5 lab=a4}
N 420 900 500 900 {lab=a4}
C {devices/ipin.sym} 380 920 0 0 {name=p13 lab=wsel4}
N 380 920 500 920 {lab=wsel4}
C {devices/lab_pin.sym} 500 940 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 500 960 0 0 {name=l43 lab=row_en}
C {devices/lab_pin.sym} 500 980 0 0 {name=l44 lab=pd_hold}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l45 lab=bl}
C {devices/lab_pin.sym} 500 1020 0 0 {name=l46 lab=blb}
N 700 900 780 900 {lab=bp4}
C {devices/opin.sym} 780 900 0 0 {name=p24 lab=bp4}
C {devices/lab_pin.sym} 700 920 0 1 {name=l47 lab=vaon}
C {devices/lab_pin.sym} 700 940 0 1 {name=l48 lab=vddg}
C {devices/lab_pin.sym} 700 960 0 1 {name=l49 lab=vss}
C {pavic_row.sym} 600 1200 0 0 {name=xslice5}
C {devices/ipin.sym} 420 1140 0 0 {name=p6 lab=a5}
N 420 1140 500 1140 {lab=a5}
C {devices/ipin.sym} 380 1160 0 0 {name=p14 lab=wsel5}
N 380 1160 500 1160 {lab=wsel5}
C {devices/lab_pin.sym} 500 1180 0 0 {name=l50 lab=clk}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l51 lab=row_en}
C {devices/lab_pin.sym} 500 1220 0 0 {name=l52 lab=pd_hold}
C {devices/lab_pin.sym} 500 1240 0 0 {name=l53 lab=bl}
C {devices/lab_pin.sym} 500 1260 0 0 {name=l54 lab=blb}
N 700 1140 780 1140 {lab=bp5}
C {devices/opin.sym} 780 1140 0 0 {name=p25 lab=bp5}
C {devices/lab_pin.sym} 700 1160 0 1 {name=l55 lab=vaon}
C {devices/lab_pin.sym} 700 1180 0 1 {name=l56 lab=vddg}
C {devices/lab_pin.sym} 700 1200 0 1 {name=l57 lab=vss}
C {pavic_row.sym} 600 1440 0 0 {name=xslice6}
C {devices/ipin.sym} 420 1380 0 0 {name=p7 lab=a6}
N 420 1380 500 1380 {lab=a6}
C {devices/ipin.sym} 380 1400 0 0 {name=p15 lab=wsel6}
N 380 1400 500 1400 {lab=wsel6}
C {devices/lab_pin.sym} 500 1420 0 0 {name=l58 lab=clk}
C {devices/lab_pin.sym} 500 1440 0 0 {name=l59 lab=row_en}
C {devices/lab_pin.sym} 500 1460 0 0 {name=l60 lab=pd_hold}
C {devices/lab_pin.sym} 500 1480 0 0 {name=l61 lab=bl}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l62 lab=blb}
N 700 1380 780 1380 {lab=bp6}
C {devices/opin.sym} 780 1380 0 0 {name=p26 lab=bp6}
C {devices/lab_pin.sym} 700 1400 0 1 {name=l63 lab=vaon}
C {devices/lab_pin.sym} 700 1420 0 1 {name=l64 lab=vddg}
C {devices/lab_pin.sym} 700 1440 0 1 {name=l65 lab=vss}
C {pavic_row.sym} 600 1680 0 0 {name=xslice7}
C {devices/ipin.sym} 420 1620 0 0 {name=p8 lab=a7}
N 420 1620 500 1620 {lab=a7}
C {devices/ipin.sym} 380 1640 0 0 {name=p31 lab=wsel7}
N 380 1640 500 1640 {lab=wsel7}
C {devices/lab_pin.sym} 500 1660 0 0 {name=l66 lab=clk}
C {devices/lab_pin.sym} 500 1680 0 0 {name=l67 lab=row_en}
C {devices/lab_pin.sym} 500 1700 0 0 {name=l68 lab=pd_hold}
C {devices/lab_pin.sym} 500 1720 0 0 {name=l69 lab=bl}
C {devices/lab_pin.sym} 500 1740 0 0 {name=l70 lab=blb}
N 700 1620 780 1620 {lab=bp7}
C {devices/opin.sym} 780 1620 0 0 {name=p27 lab=bp7}
C {devices/lab_pin.sym} 700 1640 0 1 {name=l71 lab=vaon}
C {devices/lab_pin.sym} 700 1660 0 1 {name=l72 lab=vddg}
C {devices/lab_pin.sym} 700 1680 0 1 {name=l73 lab=vss}
