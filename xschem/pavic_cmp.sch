v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PAVIC comparator} 100 -1200 0 0 0.5 0.5 {}
C {devices/iopin.sym} 600 60 0 1 {name=p1 lab=fg}
C {devices/ipin.sym} 480 -800 0 0 {name=p2 lab=rst}
C {devices/ipin.sym} 940 760 3 0 {name=p3 lab=clk}
C {devices/opin.sym} 3380 60 0 0 {name=p4 lab=cmp}
C {devices/iopin.sym} 880 980 0 0 {name=p5 lab=x1}
C {devices/iopin.sym} 100 -1100 0 0 {name=p6 lab=vddg}
C {devices/iopin.sym} 100 -1060 0 0 {name=p7 lab=vss}
T {Reset switch and its phases} 480 -1020 0 0 0.3 0.3 {}
T {W=0.42: drives one switch gate} 280 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -860 0 0 {name=Mprst1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -890 1 0 {name=l1 lab=vddg}
N 580 -860 580 -890 {lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 560 -740 0 0 {name=Mnrst1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -710 3 0 {name=l2 lab=vss}
N 580 -740 580 -710 {lab=vss}
N 480 -800 520 -800 {lab=rst}
N 540 -860 520 -860 {lab=rst}
N 540 -740 520 -740 {lab=rst}
N 520 -860 520 -800 {lab=rst}
N 520 -800 520 -740 {lab=rst}
N 580 -830 580 -800 {lab=rstb}
N 580 -800 580 -770 {lab=rstb}
C {sky130_fd_pr/pfet_01v8.sym} 820 -860 0 0 {name=Mprst2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -890 1 0 {name=l3 lab=vddg}
N 840 -860 840 -890 {lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 820 -740 0 0 {name=Mnrst2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -710 3 0 {name=l4 lab=vss}
N 840 -740 840 -710 {lab=vss}
N 800 -860 780 -860 {lab=rstb}
N 800 -740 780 -740 {lab=rstb}
N 780 -860 780 -800 {lab=rstb}
N 780 -800 780 -740 {lab=rstb}
N 580 -800 680 -800 {lab=rstb}
N 680 -800 780 -800 {lab=rstb}
C {devices/lab_wire.sym} 680 -800 0 0 {name=l5 lab=rstb}
N 840 -830 840 -800 {lab=rsti}
N 840 -800 840 -770 {lab=rsti}
N 840 -800 940 -800 {lab=rsti}
C {devices/lab_wire.sym} 940 -800 0 0 {name=l6 lab=rsti}
N 940 -800 940 -340 {lab=rsti}
N 940 -340 720 -340 {lab=rsti}
N 720 -340 720 -320 {lab=rsti}
N 680 -800 680 -620 {lab=rstb}
N 680 -620 720 -620 {lab=rstb}
N 720 -620 720 -580 {lab=rstb}
T {L=1: at L=0.35 this PMOS leaks about 1 uA at ff, 85 C} 200 -600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -560 3 1 {name=Mtgp W=1.0 L=1.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -540 3 0 {name=l7 lab=vddg}
T {Low Vt: a standard switch is off at mid-rail at ss. W=2 gives about 5 kOhm there} 200 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -300 3 1 {name=Mtgn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -280 3 0 {name=l8 lab=vss}
N 660 -540 690 -540 {lab=fg}
N 660 -280 690 -280 {lab=fg}
N 660 -540 660 -280 {lab=fg}
N 660 -280 660 0 {lab=fg}
N 750 -540 860 -540 {lab=x1}
N 750 -280 860 -280 {lab=x1}
N 860 -540 860 -280 {lab=x1}
T {inv1: four unit inverters, each its own instance for mismatch} 200 -100 0 0 0.3 0.3 {}
T {W=3.3, three times the NMOS: trip point near vddg/2} 200 -10 0 0 0.25 0.25 {}
T {Four units of 1.1/0.15: with the drawn wiring a 16.5-step residual settles to 0.025 step in one period at ss, 0 C} 200 110 0 0 0.25 0.25 {}
N 600 60 660 60 {lab=fg}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=Mpinv1a W=3.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 1 0 {name=l9 lab=vddg}
N 720 0 720 -30 {lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 700 120 0 0 {name=Mninv1a W=1.1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 150 3 0 {name=l10 lab=vss}
N 720 120 720 150 {lab=vss}
N 720 30 720 60 {lab=x1}
N 720 60 720 90 {lab=x1}
N 680 0 660 0 {lab=fg}
N 680 120 660 120 {lab=fg}
N 660 0 660 60 {lab=fg}
N 660 60 660 120 {lab=fg}
N 720 60 860 60 {lab=x1}
N 660 120 660 280 {lab=fg}
C {sky130_fd_pr/pfet_01v8.sym} 700 280 0 0 {name=Mpinv1b W=3.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 250 1 0 {name=l11 lab=vddg}
N 720 280 720 250 {lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=Mninv1b W=1.1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 430 3 0 {name=l12 lab=vss}
N 720 400 720 430 {lab=vss}
N 720 310 720 340 {lab=x1}
N 720 340 720 370 {lab=x1}
N 680 280 660 280 {lab=fg}
N 680 400 660 400 {lab=fg}
N 660 280 660 340 {lab=fg}
N 660 340 660 400 {lab=fg}
N 720 340 860 340 {lab=x1}
N 660 400 660 560 {lab=fg}
C {sky130_fd_pr/pfet_01v8.sym} 700 560 0 0 {name=Mpinv1c W=3.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 530 1 0 {name=l13 lab=vddg}
N 720 560 720 530 {lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 700 680 0 0 {name=Mninv1c W=1.1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 710 3 0 {name=l14 lab=vss}
N 720 680 720 710 {lab=vss}
N 720 590 720 620 {lab=x1}
N 720 620 720 650 {lab=x1}
N 680 560 660 560 {lab=fg}
N 680 680 660 680 {lab=fg}
N 660 560 660 620 {lab=fg}
N 660 620 660 680 {lab=fg}
N 720 620 860 620 {lab=x1}
N 660 680 660 840 {lab=fg}
C {sky130_fd_pr/pfet_01v8.sym} 700 840 0 0 {name=Mpinv1d W=3.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 810 1 0 {name=l15 lab=vddg}
N 720 840 720 810 {lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 700 960 0 0 {name=Mninv1d W=1.1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 990 3 0 {name=l16 lab=vss}
N 720 960 720 990 {lab=vss}
N 720 870 720 900 {lab=x1}
N 720 900 720 930 {lab=x1}
N 680 840 660 840 {lab=fg}
N 680 960 660 960 {lab=fg}
N 660 840 660 900 {lab=fg}
N 660 900 660 960 {lab=fg}
N 720 900 860 900 {lab=x1}
N 860 -280 860 60 {lab=x1}
N 860 60 860 240 {lab=x1}
N 860 240 860 340 {lab=x1}
N 860 340 860 620 {lab=x1}
N 860 620 860 900 {lab=x1}
N 860 900 860 980 {lab=x1}
N 860 980 880 980 {lab=x1}
T {inv2: one unit of inv1, so the same trip point} 960 80 0 0 0.3 0.3 {}
T {One unit of inv1: the same trip point at a fifth of the current} 880 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 180 0 0 {name=Mpinv2 W=3.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 150 1 0 {name=l17 lab=vddg}
N 1100 180 1100 150 {lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 1080 300 0 0 {name=Mninv2 W=1.1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 330 3 0 {name=l18 lab=vss}
N 1100 300 1100 330 {lab=vss}
N 1100 210 1100 240 {lab=x2}
N 1100 240 1100 270 {lab=x2}
N 1060 180 1040 180 {lab=x1}
N 1060 300 1040 300 {lab=x1}
N 1040 180 1040 240 {lab=x1}
N 1040 240 1040 300 {lab=x1}
N 860 240 1040 240 {lab=x1}
N 1100 240 1300 240 {lab=x2}
N 1300 240 1640 240 {lab=x2}
C {devices/lab_wire.sym} 1300 240 0 0 {name=l19 lab=x2}
T {Strobe delay: latch evaluates after falling clk} 980 460 0 0 0.3 0.3 {}
T {L=0.5 in three stages: strobe 0.54 ns after falling clk at tt, 0.81 ns at ss} 980 780 0 0 0.25 0.25 {}
T {W=1: drives the latch clock} 1480 780 0 0 0.25 0.25 {}
N 940 680 940 760 {lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 980 560 0 0 {name=Mpdl1 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 530 1 0 {name=l20 lab=vddg}
N 1000 560 1000 530 {lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 980 680 0 0 {name=Mndl1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 710 3 0 {name=l21 lab=vss}
N 1000 680 1000 710 {lab=vss}
N 1000 590 1000 620 {lab=dl1}
N 1000 620 1000 650 {lab=dl1}
N 960 560 940 560 {lab=clk}
N 960 680 940 680 {lab=clk}
N 940 560 940 620 {lab=clk}
N 940 620 940 680 {lab=clk}
N 1000 620 1050 620 {lab=dl1}
N 1050 620 1100 620 {lab=dl1}
C {devices/lab_wire.sym} 1050 620 0 0 {name=l22 lab=dl1}
C {sky130_fd_pr/pfet_01v8.sym} 1140 560 0 0 {name=Mpdl2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 530 1 0 {name=l23 lab=vddg}
N 1160 560 1160 530 {lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 1140 680 0 0 {name=Mndl2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 710 3 0 {name=l24 lab=vss}
N 1160 680 1160 710 {lab=vss}
N 1160 590 1160 620 {lab=dl2}
N 1160 620 1160 650 {lab=dl2}
N 1120 560 1100 560 {lab=dl1}
N 1120 680 1100 680 {lab=dl1}
N 1100 560 1100 620 {lab=dl1}
N 1100 620 1100 680 {lab=dl1}
N 1160 620 1210 620 {lab=dl2}
N 1210 620 1260 620 {lab=dl2}
C {devices/lab_wire.sym} 1210 620 0 0 {name=l25 lab=dl2}
C {sky130_fd_pr/pfet_01v8.sym} 1300 560 0 0 {name=Mpdl3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 530 1 0 {name=l26 lab=vddg}
N 1320 560 1320 530 {lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 1300 680 0 0 {name=Mndl3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 710 3 0 {name=l27 lab=vss}
N 1320 680 1320 710 {lab=vss}
N 1320 590 1320 620 {lab=dl3}
N 1320 620 1320 650 {lab=dl3}
N 1280 560 1260 560 {lab=dl2}
N 1280 680 1260 680 {lab=dl2}
N 1260 560 1260 620 {lab=dl2}
N 1260 620 1260 680 {lab=dl2}
N 1320 620 1370 620 {lab=dl3}
N 1370 620 1420 620 {lab=dl3}
C {devices/lab_wire.sym} 1370 620 0 0 {name=l28 lab=dl3}
C {sky130_fd_pr/pfet_01v8.sym} 1460 560 0 0 {name=Mpdl4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 530 1 0 {name=l29 lab=vddg}
N 1480 560 1480 530 {lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 1460 680 0 0 {name=Mndl4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 710 3 0 {name=l30 lab=vss}
N 1480 680 1480 710 {lab=vss}
N 1480 590 1480 620 {lab=dl4}
N 1480 620 1480 650 {lab=dl4}
N 1440 560 1420 560 {lab=dl3}
N 1440 680 1420 680 {lab=dl3}
N 1420 560 1420 620 {lab=dl3}
N 1420 620 1420 680 {lab=dl3}
N 1480 620 1530 620 {lab=dl4}
N 1530 620 1580 620 {lab=dl4}
C {devices/lab_wire.sym} 1530 620 0 0 {name=l31 lab=dl4}
C {sky130_fd_pr/pfet_01v8.sym} 1620 560 0 0 {name=Mpdl5 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 530 1 0 {name=l32 lab=vddg}
N 1640 560 1640 530 {lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 1620 680 0 0 {name=Mndl5 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 710 3 0 {name=l33 lab=vss}
N 1640 680 1640 710 {lab=vss}
N 1640 590 1640 620 {lab=ck}
N 1640 620 1640 650 {lab=ck}
N 1600 560 1580 560 {lab=dl4}
N 1600 680 1580 680 {lab=dl4}
N 1580 560 1580 620 {lab=dl4}
N 1580 620 1580 680 {lab=dl4}
N 1640 620 1740 620 {lab=ck}
C {devices/lab_wire.sym} 1740 620 0 0 {name=l34 lab=ck}
N 1740 620 1740 340 {lab=ck}
T {StrongARM latch, la falls when x2 is above x1} 1300 -200 0 0 0.3 0.3 {}
T {W=0.42: precharge has a full half period} 1180 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=Mpra W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 1 0 {name=l35 lab=vddg}
N 1460 0 1460 -30 {lab=vddg}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l36 lab=ck}
C {sky130_fd_pr/pfet_01v8.sym} 1440 150 0 0 {name=Mprc W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 120 1 0 {name=l37 lab=vddg}
N 1460 150 1460 120 {lab=vddg}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l38 lab=ck}
T {W=1: PMOS half of the regeneration} 1700 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 1 {name=Mpla W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -30 1 0 {name=l39 lab=vddg}
N 1680 0 1680 -30 {lab=vddg}
T {W=1: NMOS half of the regeneration} 1730 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 120 0 1 {name=Mnla W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 120 0 0 {name=l40 lab=vss}
T {Low Vt, W=2: x1 and x2 sit near 0.78 V at ss, where a standard pair took 1.7 ns to decide} 1160 345 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 240 0 0 {name=Mina W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 240 0 1 {name=l41 lab=vss}
N 1460 30 1460 50 {lab=la}
N 1460 50 1680 50 {lab=la}
N 1680 30 1680 50 {lab=la}
N 1680 50 1680 90 {lab=la}
N 1680 50 1920 50 {lab=la}
N 1720 0 1720 70 {lab=lb}
N 1720 70 1720 120 {lab=lb}
N 1680 150 1680 180 {lab=pa}
N 1680 180 1680 210 {lab=pa}
N 1460 180 1680 180 {lab=pa}
C {devices/lab_wire.sym} 1600 180 0 0 {name=l42 lab=pa}
C {sky130_fd_pr/pfet_01v8.sym} 1940 0 0 0 {name=Mplb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1960 -30 1 0 {name=l43 lab=vddg}
N 1960 0 1960 -30 {lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 1940 120 0 0 {name=Mnlb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1960 120 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1940 240 0 0 {name=Minb W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1960 240 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 1 {name=Mprb W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -30 1 0 {name=l46 lab=vddg}
N 2140 0 2140 -30 {lab=vddg}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l47 lab=ck}
C {sky130_fd_pr/pfet_01v8.sym} 2160 150 0 1 {name=Mprd W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 120 1 0 {name=l48 lab=vddg}
N 2140 150 2140 120 {lab=vddg}
C {devices/lab_pin.sym} 2180 150 0 1 {name=l49 lab=ck}
N 1920 0 1920 50 {lab=la}
N 1920 50 1920 120 {lab=la}
N 1960 30 1960 70 {lab=lb}
N 1960 70 1960 90 {lab=lb}
N 2140 30 2140 70 {lab=lb}
N 1960 70 2140 70 {lab=lb}
N 1960 70 1720 70 {lab=lb}
N 1960 150 1960 180 {lab=pb}
N 1960 180 1960 210 {lab=pb}
N 2140 180 1960 180 {lab=pb}
C {devices/lab_wire.sym} 2010 180 0 0 {name=l50 lab=pb}
T {W=4: decision within 0.7 ns of the strobe at ss} 1400 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 340 0 0 {name=Mtail W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 370 3 0 {name=l51 lab=vss}
N 1780 340 1780 370 {lab=vss}
N 1680 270 1680 310 {lab=tail}
N 1680 310 1780 310 {lab=tail}
N 1780 310 1960 310 {lab=tail}
N 1960 310 1960 270 {lab=tail}
C {devices/lab_wire.sym} 1730 310 0 0 {name=l52 lab=tail}
N 860 900 1890 900 {lab=x1}
N 1890 900 1890 240 {lab=x1}
N 1890 240 1920 240 {lab=x1}
N 1920 0 1920 -130 {lab=la}
N 1920 -130 2340 -130 {lab=la}
C {devices/lab_wire.sym} 2100 -130 0 0 {name=l53 lab=la}
N 2140 70 2240 70 {lab=lb}
N 2240 70 2240 440 {lab=lb}
N 2240 440 3120 440 {lab=lb}
C {devices/lab_wire.sym} 2240 70 0 0 {name=l54 lab=lb}
N 3120 440 3120 120 {lab=lb}
T {SR latch holds cmp through precharge} 2340 -520 0 0 0.3 0.3 {}
T {W=0.84 NAND2 pair: loads la and lb lightly} 2350 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 0 0 0 {name=Mpqa W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 1 0 {name=l55 lab=vddg}
N 2400 0 2400 -30 {lab=vddg}
C {sky130_fd_pr/pfet_01v8.sym} 2620 0 0 1 {name=Mpqb W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -30 1 0 {name=l56 lab=vddg}
N 2600 0 2600 -30 {lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 2380 120 0 0 {name=Mnqa W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 120 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2420 240 0 1 {name=Mnqb W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 270 3 0 {name=l58 lab=vss}
N 2400 240 2400 270 {lab=vss}
N 2340 -130 2340 0 {lab=la}
N 2340 0 2360 0 {lab=la}
N 2340 0 2340 120 {lab=la}
N 2340 120 2360 120 {lab=la}
N 2400 30 2400 60 {lab=q}
N 2400 60 2400 90 {lab=q}
N 2600 30 2600 60 {lab=q}
N 2400 60 2600 60 {lab=q}
N 2600 60 2700 60 {lab=q}
C {devices/lab_wire.sym} 2500 60 0 0 {name=l59 lab=q}
N 2400 150 2400 180 {lab=q_s}
N 2400 180 2400 210 {lab=q_s}
C {devices/lab_wire.sym} 2400 180 0 0 {name=l60 lab=q_s}
N 2640 0 2640 160 {lab=qb}
N 2640 160 2640 240 {lab=qb}
N 2640 240 2440 240 {lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 2820 0 0 0 {name=Mpqbb W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2840 -30 1 0 {name=l61 lab=vddg}
N 2840 0 2840 -30 {lab=vddg}
C {sky130_fd_pr/pfet_01v8.sym} 3060 0 0 1 {name=Mpqba W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3040 -30 1 0 {name=l62 lab=vddg}
N 3040 0 3040 -30 {lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 3060 120 0 1 {name=Mnqba W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3040 120 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3020 240 0 0 {name=Mnqbb W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3040 270 3 0 {name=l64 lab=vss}
N 3040 240 3040 270 {lab=vss}
N 2700 60 2700 0 {lab=q}
N 2700 0 2800 0 {lab=q}
N 2700 60 2700 240 {lab=q}
N 2700 240 3000 240 {lab=q}
N 2840 30 2840 60 {lab=qb}
N 3040 30 3040 60 {lab=qb}
N 3040 60 3040 90 {lab=qb}
N 2840 60 3040 60 {lab=qb}
N 2840 60 2840 160 {lab=qb}
N 2840 160 2640 160 {lab=qb}
C {devices/lab_wire.sym} 2940 60 0 0 {name=l65 lab=qb}
N 3040 150 3040 180 {lab=qb_s}
N 3040 180 3040 210 {lab=qb_s}
C {devices/lab_wire.sym} 3040 180 0 0 {name=l66 lab=qb_s}
N 3080 0 3120 0 {lab=lb}
N 3080 120 3120 120 {lab=lb}
N 3120 0 3120 120 {lab=lb}
N 3040 60 3200 60 {lab=qb}
T {W=0.84: drives the sequencer input} 3240 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3260 0 0 0 {name=Mpout W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 -30 1 0 {name=l67 lab=vddg}
N 3280 0 3280 -30 {lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 3260 120 0 0 {name=Mnout W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 150 3 0 {name=l68 lab=vss}
N 3280 120 3280 150 {lab=vss}
N 3280 30 3280 60 {lab=cmp}
N 3280 60 3280 90 {lab=cmp}
N 3240 0 3220 0 {lab=qb}
N 3240 120 3220 120 {lab=qb}
N 3220 0 3220 60 {lab=qb}
N 3220 60 3220 120 {lab=qb}
N 3200 60 3220 60 {lab=qb}
N 3280 60 3380 60 {lab=cmp}
T {Loads q like qb, so the SR latch is symmetric. Output unused} 2880 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 -360 0 0 {name=Mpbal W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 -390 1 0 {name=l69 lab=vddg}
N 2780 -360 2780 -390 {lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -240 0 0 {name=Mnbal W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 -210 3 0 {name=l70 lab=vss}
N 2780 -240 2780 -210 {lab=vss}
N 2780 -330 2780 -300 {lab=qd}
N 2780 -300 2780 -270 {lab=qd}
N 2740 -360 2720 -360 {lab=q}
N 2740 -240 2720 -240 {lab=q}
N 2720 -360 2720 -300 {lab=q}
N 2720 -300 2720 -240 {lab=q}
N 2700 0 2700 -300 {lab=q}
N 2700 -300 2720 -300 {lab=q}
N 2780 -300 2860 -300 {lab=qd}
C {devices/lab_pin.sym} 2860 -300 0 1 {name=l71 lab=qd}
