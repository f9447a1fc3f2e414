v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PAVIC capacitor array} 200 -460 0 0 0.5 0.5 {}
T {Row units, one per row} 200 -240 0 0 0.3 0.3 {}
T {W=L=1.5: keeps C_TOT near 0.3 pF, which sets the gm that inv1 needs at ss} 200 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=Crow0 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 200 -80 200 -30 {lab=fg}
N 200 30 200 110 {lab=bp0}
C {devices/ipin.sym} 200 110 3 0 {name=p1 lab=bp0}
N 200 -80 360 -80 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=Crow1 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 360 -80 360 -30 {lab=fg}
N 360 30 360 110 {lab=bp1}
C {devices/ipin.sym} 360 110 3 0 {name=p2 lab=bp1}
N 360 -80 520 -80 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=Crow2 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 520 -80 520 -30 {lab=fg}
N 520 30 520 110 {lab=bp2}
C {devices/ipin.sym} 520 110 3 0 {name=p3 lab=bp2}
N 520 -80 680 -80 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 0 0 0 {name=Crow3 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 680 -80 680 -30 {lab=fg}
N 680 30 680 110 {lab=bp3}
C {devices/ipin.sym} 680 110 3 0 {name=p4 lab=bp3}
N 680 -80 840 -80 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=Crow4 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 840 -80 840 -30 {lab=fg}
N 840 30 840 110 {lab=bp4}
C {devices/ipin.sym} 840 110 3 0 {name=p5 lab=bp4}
N 840 -80 1000 -80 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=Crow5 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 1000 -80 1000 -30 {lab=fg}
N 1000 30 1000 110 {lab=bp5}
C {devices/ipin.sym} 1000 110 3 0 {name=p6 lab=bp5}
N 1000 -80 1160 -80 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 0 0 0 {name=Crow6 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 1160 -80 1160 -30 {lab=fg}
N 1160 30 1160 110 {lab=bp6}
C {devices/ipin.sym} 1160 110 3 0 {name=p7 lab=bp6}
N 1160 -80 1320 -80 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 0 0 0 {name=Crow7 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 1320 -80 1320 -30 {lab=fg}
N 1320 30 1320 110 {lab=bp7}
C {devices/ipin.sym} 1320 110 3 0 {name=p8 lab=bp7}
N 1320 -80 1480 -80 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 0 0 0 {name=Crow8 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 1480 -80 1480 -30 {lab=fg}
N 1480 30 1480 110 {lab=bp8}
C {devices/ipin.sym} 1480 110 3 0 {name=p9 lab=bp8}
N 1480 -80 1640 -80 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 0 0 0 {name=Crow9 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 1640 -80 1640 -30 {lab=fg}
N 1640 30 1640 110 {lab=bp9}
C {devices/ipin.sym} 1640 110 3 0 {name=p10 lab=bp9}
N 1640 -80 1800 -80 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=Crow10 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 1800 -80 1800 -30 {lab=fg}
N 1800 30 1800 110 {lab=bp10}
C {devices/ipin.sym} 1800 110 3 0 {name=p11 lab=bp10}
N 1800 -80 1960 -80 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 0 0 0 {name=Crow11 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 1960 -80 1960 -30 {lab=fg}
N 1960 30 1960 110 {lab=bp11}
C {devices/ipin.sym} 1960 110 3 0 {name=p12 lab=bp11}
N 1960 -80 2120 -80 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 0 0 0 {name=Crow12 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 2120 -80 2120 -30 {lab=fg}
N 2120 30 2120 110 {lab=bp12}
C {devices/ipin.sym} 2120 110 3 0 {name=p13 lab=bp12}
N 2120 -80 2280 -80 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 0 0 0 {name=Crow13 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 2280 -80 2280 -30 {lab=fg}
N 2280 30 2280 110 {lab=bp13}
C {devices/ipin.sym} 2280 110 3 0 {name=p14 lab=bp13}
N 2280 -80 2440 -80 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 0 0 0 {name=Crow14 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 2440 -80 2440 -30 {lab=fg}
N 2440 30 2440 110 {lab=bp14}
C {devices/ipin.sym} 2440 110 3 0 {name=p15 lab=bp14}
N 2440 -80 2600 -80 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=Crow15 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 2600 -80 2600 -30 {lab=fg}
N 2600 30 2600 110 {lab=bp15}
C {devices/ipin.sym} 2600 110 3 0 {name=p16 lab=bp15}
N 2600 -80 2800 -80 {lab=fg}
N 2800 -80 2900 -80 {lab=fg}
N 2800 -80 2800 400 {lab=fg}
T {Control units 1, 2, 4, 8 and 16 on cb0 to cb4, each unit its own instance for mismatch} 200 290 0 0 0.3 0.3 {}
T {W=L=1.5: the row unit, so every control weight is a whole number of units} 200 340 0 0 0.25 0.25 {}
C {devices/ipin.sym} 100 560 0 0 {name=p17 lab=cb0}
N 100 560 200 560 {lab=cb0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 480 0 0 {name=Cctl0_0 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 200 400 200 450 {lab=fg}
N 200 510 200 560 {lab=cb0}
N 200 400 2800 400 {lab=fg}
N 2800 400 2800 720 {lab=fg}
C {devices/ipin.sym} 100 880 0 0 {name=p18 lab=cb1}
N 100 880 200 880 {lab=cb1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=Cctl1_0 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 200 720 200 770 {lab=fg}
N 200 830 200 880 {lab=cb1}
N 200 880 360 880 {lab=cb1}
N 200 720 360 720 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 800 0 0 {name=Cctl1_1 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 360 720 360 770 {lab=fg}
N 360 830 360 880 {lab=cb1}
N 360 720 2800 720 {lab=fg}
N 2800 720 2800 1040 {lab=fg}
C {devices/ipin.sym} 100 1200 0 0 {name=p19 lab=cb2}
N 100 1200 200 1200 {lab=cb2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1120 0 0 {name=Cctl2_0 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 200 1040 200 1090 {lab=fg}
N 200 1150 200 1200 {lab=cb2}
N 200 1200 360 1200 {lab=cb2}
N 200 1040 360 1040 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1120 0 0 {name=Cctl2_1 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 360 1040 360 1090 {lab=fg}
N 360 1150 360 1200 {lab=cb2}
N 360 1200 520 1200 {lab=cb2}
N 360 1040 520 1040 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1120 0 0 {name=Cctl2_2 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 520 1040 520 1090 {lab=fg}
N 520 1150 520 1200 {lab=cb2}
N 520 1200 680 1200 {lab=cb2}
N 520 1040 680 1040 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 1120 0 0 {name=Cctl2_3 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 680 1040 680 1090 {lab=fg}
N 680 1150 680 1200 {lab=cb2}
N 680 1040 2800 1040 {lab=fg}
N 2800 1040 2800 1360 {lab=fg}
C {devices/ipin.sym} 100 1520 0 0 {name=p20 lab=cb3}
N 100 1520 200 1520 {lab=cb3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1440 0 0 {name=Cctl3_0 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 200 1360 200 1410 {lab=fg}
N 200 1470 200 1520 {lab=cb3}
N 200 1520 360 1520 {lab=cb3}
N 200 1360 360 1360 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1440 0 0 {name=Cctl3_1 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 360 1360 360 1410 {lab=fg}
N 360 1470 360 1520 {lab=cb3}
N 360 1520 520 1520 {lab=cb3}
N 360 1360 520 1360 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1440 0 0 {name=Cctl3_2 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 520 1360 520 1410 {lab=fg}
N 520 1470 520 1520 {lab=cb3}
N 520 1520 680 1520 {lab=cb3}
N 520 1360 680 1360 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 1440 0 0 {name=Cctl3_3 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 680 1360 680 1410 {lab=fg}
N 680 1470 680 1520 {lab=cb3}
N 680 1520 840 1520 {lab=cb3}
N 680 1360 840 1360 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1440 0 0 {name=Cctl3_4 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 840 1360 840 1410 {lab=fg}
N 840 1470 840 1520 {lab=cb3}
N 840 1520 1000 1520 {lab=cb3}
N 840 1360 1000 1360 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1440 0 0 {name=Cctl3_5 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 1000 1360 1000 1410 {lab=fg}
N 1000 1470 1000 1520 {lab=cb3}
N 1000 1520 1160 1520 {lab=cb3}
N 1000 1360 1160 1360 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1440 0 0 {name=Cctl3_6 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 1160 1360 1160 1410 {lab=fg}
N 1160 1470 1160 1520 {lab=cb3}
N 1160 1520 1320 1520 {lab=cb3}
N 1160 1360 1320 1360 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 1440 0 0 {name=Cctl3_7 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 1320 1360 1320 1410 {lab=fg}
N 1320 1470 1320 1520 {lab=cb3}
N 1320 1360 2800 1360 {lab=fg}
N 2800 1360 2800 1680 {lab=fg}
C {devices/ipin.sym} 100 1840 0 0 {name=p21 lab=cb4}
N 100 1840 200 1840 {lab=cb4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1760 0 0 {name=Cctl4_0 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 200 1680 200 1730 {lab=fg}
N 200 1790 200 1840 {lab=cb4}
N 200 1840 360 1840 {lab=cb4}
N 200 1680 360 1680 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1760 0 0 {name=Cctl4_1 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 360 1680 360 1730 {lab=fg}
N 360 1790 360 1840 {lab=cb4}
N 360 1840 520 1840 {lab=cb4}
N 360 1680 520 1680 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1760 0 0 {name=Cctl4_2 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 520 1680 520 1730 {lab=fg}
N 520 1790 520 1840 {lab=cb4}
N 520 1840 680 1840 {lab=cb4}
N 520 1680 680 1680 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 1760 0 0 {name=Cctl4_3 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 680 1680 680 1730 {lab=fg}
N 680 1790 680 1840 {lab=cb4}
N 680 1840 840 1840 {lab=cb4}
N 680 1680 840 1680 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1760 0 0 {name=Cctl4_4 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 840 1680 840 1730 {lab=fg}
N 840 1790 840 1840 {lab=cb4}
N 840 1840 1000 1840 {lab=cb4}
N 840 1680 1000 1680 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1760 0 0 {name=Cctl4_5 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 1000 1680 1000 1730 {lab=fg}
N 1000 1790 1000 1840 {lab=cb4}
N 1000 1840 1160 1840 {lab=cb4}
N 1000 1680 1160 1680 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1760 0 0 {name=Cctl4_6 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 1160 1680 1160 1730 {lab=fg}
N 1160 1790 1160 1840 {lab=cb4}
N 1160 1840 1320 1840 {lab=cb4}
N 1160 1680 1320 1680 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 1760 0 0 {name=Cctl4_7 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 1320 1680 1320 1730 {lab=fg}
N 1320 1790 1320 1840 {lab=cb4}
N 1320 1840 1480 1840 {lab=cb4}
N 1320 1680 1480 1680 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 1760 0 0 {name=Cctl4_8 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 1480 1680 1480 1730 {lab=fg}
N 1480 1790 1480 1840 {lab=cb4}
N 1480 1840 1640 1840 {lab=cb4}
N 1480 1680 1640 1680 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1760 0 0 {name=Cctl4_9 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 1640 1680 1640 1730 {lab=fg}
N 1640 1790 1640 1840 {lab=cb4}
N 1640 1840 1800 1840 {lab=cb4}
N 1640 1680 1800 1680 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1760 0 0 {name=Cctl4_10 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 1800 1680 1800 1730 {lab=fg}
N 1800 1790 1800 1840 {lab=cb4}
N 1800 1840 1960 1840 {lab=cb4}
N 1800 1680 1960 1680 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 1760 0 0 {name=Cctl4_11 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 1960 1680 1960 1730 {lab=fg}
N 1960 1790 1960 1840 {lab=cb4}
N 1960 1840 2120 1840 {lab=cb4}
N 1960 1680 2120 1680 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 1760 0 0 {name=Cctl4_12 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 2120 1680 2120 1730 {lab=fg}
N 2120 1790 2120 1840 {lab=cb4}
N 2120 1840 2280 1840 {lab=cb4}
N 2120 1680 2280 1680 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 1760 0 0 {name=Cctl4_13 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 2280 1680 2280 1730 {lab=fg}
N 2280 1790 2280 1840 {lab=cb4}
N 2280 1840 2440 1840 {lab=cb4}
N 2280 1680 2440 1680 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 1760 0 0 {name=Cctl4_14 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 2440 1680 2440 1730 {lab=fg}
N 2440 1790 2440 1840 {lab=cb4}
N 2440 1840 2600 1840 {lab=cb4}
N 2440 1680 2600 1680 {lab=fg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 1760 0 0 {name=Cctl4_15 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 2600 1680 2600 1730 {lab=fg}
N 2600 1790 2600 1840 {lab=cb4}
N 2600 1680 2800 1680 {lab=fg}
N 2800 1680 2800 2040 {lab=fg}
T {Half-unit offset: two units in series, top plates toward fg} 200 1930 0 0 0.3 0.3 {}
T {W=L=1.5: two row units in series give about half a unit} 200 1980 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2120 0 0 {name=Cofs1 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 200 2040 200 2090 {lab=fg}
N 200 2040 2800 2040 {lab=fg}
N 200 2150 200 2180 {lab=mid}
N 200 2180 200 2210 {lab=mid}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2240 0 0 {name=Cofs2 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 200 2270 200 2300 {lab=ob}
N 100 2300 200 2300 {lab=ob}
C {devices/ipin.sym} 100 2300 0 0 {name=p22 lab=ob}
N 200 2180 420 2180 {lab=mid}
C {devices/lab_wire.sym} 420 2180 0 0 {name=l1 lab=mid}
N 420 2180 640 2180 {lab=mid}
N 640 2180 640 2210 {lab=mid}
T {W=0.42: only gives mid a DC path in reset, and its junction lowers the offset slightly} 680 2100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2240 0 0 {name=Mmid W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/ipin.sym} 520 2240 0 0 {name=p23 lab=rst}
N 520 2240 600 2240 {lab=rst}
N 640 2240 640 2270 {lab=vss}
C {devices/lab_pin.sym} 640 2270 3 0 {name=l2 lab=vss}
C {devices/iopin.sym} 2900 -80 0 0 {name=p24 lab=fg}
C {devices/iopin.sym} 200 -360 0 0 {name=p25 lab=vss}
