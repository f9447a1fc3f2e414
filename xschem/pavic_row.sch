v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PAVIC row slice} 0 -640 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -560 0 0 {name=p9 lab=vaon}
C {devices/iopin.sym} 0 -530 0 0 {name=p10 lab=vddg}
C {devices/iopin.sym} 0 -500 0 0 {name=p11 lab=vss}
T {Word line, high in the low phase of clk} 60 -420 0 0 0.3 0.3 {}
C {devices/ipin.sym} 40 -130 0 0 {name=p2 lab=wsel}
N 40 -130 160 -130 {lab=wsel}
T {minimum: drives two gates} 60 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MPI W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 1 0 {name=l1 lab=vddg}
N 220 -200 220 -230 {lab=vddg}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 3 0 {name=l2 lab=vss}
N 220 -60 220 -30 {lab=vss}
N 160 -200 180 -200 {lab=wsel}
N 160 -60 180 -60 {lab=wsel}
N 160 -200 160 -130 {lab=wsel}
N 160 -130 160 -60 {lab=wsel}
N 220 -170 220 -130 {lab=wselb}
N 220 -130 220 -90 {lab=wselb}
N 220 -130 300 -130 {lab=wselb}
N 300 -130 400 -130 {lab=wselb}
C {devices/lab_wire.sym} 300 -130 0 0 {name=l3 lab=wselb}
T {W=0.7 in series: with the 0.65 NMOS, wl rises no later than from the kit nor2b_1 and at most 9% earlier, at every corner} 500 -330 0 0 0.15 0.15 {}
C {devices/ipin.sym} 340 -260 0 0 {name=p3 lab=clk}
N 340 -260 420 -260 {lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 440 -260 0 0 {name=MPC W=0.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -290 1 0 {name=l4 lab=vddg}
N 460 -260 460 -290 {lab=vddg}
N 460 -230 460 -200 {lab=p1}
C {devices/lab_wire.sym} 460 -215 0 1 {name=l5 lab=p1}
C {sky130_fd_pr/pfet_01v8.sym} 440 -170 0 0 {name=MPS W=0.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -170 0 1 {name=l6 lab=vddg}
N 400 -170 420 -170 {lab=wselb}
N 400 -60 420 -60 {lab=wselb}
N 400 -170 400 -130 {lab=wselb}
N 400 -130 400 -60 {lab=wselb}
T {0.65 as in the kit nor2b_1} 470 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -60 0 0 {name=MNS W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -30 3 0 {name=l7 lab=vss}
N 460 -60 460 -30 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 -60 0 0 {name=MNC W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -60 0 0 {name=l8 lab=clk}
C {devices/lab_pin.sym} 580 -30 3 0 {name=l9 lab=vss}
N 580 -60 580 -30 {lab=vss}
N 460 -140 460 -110 {lab=wl}
N 460 -110 460 -90 {lab=wl}
N 460 -110 580 -110 {lab=wl}
N 580 -110 580 -90 {lab=wl}
N 580 -110 640 -110 {lab=wl}
N 640 -110 700 -110 {lab=wl}
C {devices/lab_wire.sym} 640 -110 0 0 {name=l10 lab=wl}
T {Clamp: holds wl low while pd_hold is high and vddg is down} 560 60 0 0 0.15 0.15 {}
C {devices/ipin.sym} 620 -30 0 0 {name=p5 lab=pd_hold}
N 620 -30 660 -30 {lab=pd_hold}
C {sky130_fd_pr/nfet_01v8.sym} 680 -30 0 0 {name=MCL W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 0 3 0 {name=l11 lab=vss}
N 700 -30 700 0 {lab=vss}
N 700 -110 700 -60 {lab=wl}
N 700 -110 900 -110 {lab=wl}
T {6T weight cell on vaon} 900 -420 0 0 0.3 0.3 {}
N 900 -110 940 -110 {lab=wl}
N 900 -110 900 -260 {lab=wl}
N 900 -260 1360 -260 {lab=wl}
N 1360 -260 1360 -150 {lab=wl}
N 1360 -150 1380 -150 {lab=wl}
C {devices/iopin.sym} 980 -200 3 0 {name=p6 lab=bl}
N 980 -200 980 -140 {lab=bl}
T {minimum, writes over the hvt pull-up in 0.3 ns at fs} 760 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -110 0 0 {name=MAQ W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -110 0 1 {name=l12 lab=vss}
N 980 -80 980 0 {lab=q}
N 980 0 1200 0 {lab=q}
N 1200 0 1260 0 {lab=q}
C {devices/lab_wire.sym} 1100 0 0 0 {name=l13 lab=q}
T {hvt minimum, weak against the access device, low leakage} 1180 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -60 0 0 {name=MPQB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -90 1 0 {name=l14 lab=vaon}
N 1320 -60 1320 -90 {lab=vaon}
T {L=0.5 for leakage, and so that bl can pull q up in a write} 1180 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 60 0 0 {name=MNQB W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 90 3 0 {name=l15 lab=vss}
N 1320 60 1320 90 {lab=vss}
N 1260 -60 1280 -60 {lab=q}
N 1260 60 1280 60 {lab=q}
N 1260 -60 1260 0 {lab=q}
N 1260 0 1260 60 {lab=q}
N 1320 -30 1320 0 {lab=qb}
N 1320 0 1320 30 {lab=qb}
N 1320 0 1420 0 {lab=qb}
N 1420 0 1440 0 {lab=qb}
C {devices/lab_wire.sym} 1380 0 0 0 {name=l16 lab=qb}
C {devices/iopin.sym} 1420 -220 3 0 {name=p7 lab=blb}
N 1420 -220 1420 -180 {lab=blb}
T {minimum, as MAQ} 1440 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -150 0 0 {name=MAQB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l17 lab=vss}
N 1420 -120 1420 0 {lab=qb}
T {hvt minimum, as MPQB} 1520 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1480 -60 0 0 {name=MPQ W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 -90 1 0 {name=l18 lab=vaon}
N 1500 -60 1500 -90 {lab=vaon}
T {L=0.5 for leakage, and so that blb can pull qb up in a write} 1520 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 60 0 0 {name=MNQ W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 90 3 0 {name=l19 lab=vss}
N 1500 60 1500 90 {lab=vss}
N 1440 -60 1460 -60 {lab=qb}
N 1440 60 1460 60 {lab=qb}
N 1440 -60 1440 0 {lab=qb}
N 1440 0 1440 60 {lab=qb}
N 1500 -30 1500 0 {lab=q}
N 1500 0 1500 30 {lab=q}
N 1500 0 1560 0 {lab=q}
N 1560 0 1560 160 {lab=q}
N 1560 160 1200 160 {lab=q}
N 1200 160 1200 0 {lab=q}
T {Row plate driver, bp = a AND q AND row_en} 1800 -420 0 0 0.3 0.3 {}
N 1560 0 1560 -300 {lab=q}
N 1560 -300 2000 -300 {lab=q}
N 2000 -300 2000 -200 {lab=q}
N 2000 -200 2020 -200 {lab=q}
N 1560 160 2100 160 {lab=q}
N 2100 160 2100 120 {lab=q}
N 2100 120 2160 120 {lab=q}
C {devices/ipin.sym} 1780 -200 0 0 {name=p1 lab=a}
N 1780 -200 1840 -200 {lab=a}
N 1840 -200 1880 -200 {lab=a}
N 1840 -200 1840 30 {lab=a}
N 1840 30 2160 30 {lab=a}
T {W=1.1 balances the bp rise and fall delays} 1860 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -200 0 0 {name=MPA W=1.1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -230 1 0 {name=l20 lab=vddg}
N 1920 -200 1920 -230 {lab=vddg}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -200 0 0 {name=MPW W=1.1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -230 1 0 {name=l21 lab=vddg}
N 2060 -200 2060 -230 {lab=vddg}
C {devices/ipin.sym} 2220 -260 0 0 {name=p4 lab=row_en}
N 2220 -260 2260 -260 {lab=row_en}
N 2260 -260 2260 -200 {lab=row_en}
N 2260 -200 2280 -200 {lab=row_en}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -200 0 0 {name=MPE W=1.1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -230 1 0 {name=l22 lab=vddg}
N 2320 -200 2320 -230 {lab=vddg}
N 1920 -170 1920 -140 {lab=nb}
N 2060 -170 2060 -140 {lab=nb}
N 2320 -170 2320 -140 {lab=nb}
N 1920 -140 2060 -140 {lab=nb}
N 2060 -140 2200 -140 {lab=nb}
N 2200 -140 2320 -140 {lab=nb}
N 2320 -140 2400 -140 {lab=nb}
C {devices/lab_wire.sym} 2130 -140 0 0 {name=l23 lab=nb}
N 2200 -140 2200 -90 {lab=nb}
T {en nearest the output, last input to arrive} 2000 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -60 0 0 {name=MNE W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2160 -60 0 0 {name=l24 lab=row_en}
C {devices/lab_pin.sym} 2200 -60 0 1 {name=l25 lab=vss}
N 2200 -30 2200 0 {lab=n1}
C {devices/lab_wire.sym} 2200 -15 0 1 {name=l26 lab=n1}
T {stack of three, sets the bp rise delay} 2000 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 30 0 0 {name=MNA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2200 30 0 1 {name=l27 lab=vss}
N 2200 60 2200 90 {lab=n2}
C {devices/lab_wire.sym} 2200 75 0 1 {name=l28 lab=n2}
T {w at the bottom, static during a conversion} 2000 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 120 0 0 {name=MNW W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2200 150 3 0 {name=l29 lab=vss}
N 2200 120 2200 150 {lab=vss}
N 2400 -140 2400 -60 {lab=nb}
N 2400 -60 2420 -60 {lab=nb}
N 2400 -60 2400 60 {lab=nb}
N 2400 60 2420 60 {lab=nb}
T {rise under 150 ps at ss into 11 fF} 2500 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -60 0 0 {name=MPO W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 -90 1 0 {name=l30 lab=vddg}
N 2460 -60 2460 -90 {lab=vddg}
T {fall under 150 ps at ss into 11 fF} 2500 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 60 0 0 {name=MNO W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 90 3 0 {name=l31 lab=vss}
N 2460 60 2460 90 {lab=vss}
N 2460 -30 2460 0 {lab=bp}
N 2460 0 2460 30 {lab=bp}
N 2460 0 2560 0 {lab=bp}
C {devices/opin.sym} 2560 0 0 0 {name=p8 lab=bp}
