v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PAVIC row plate driver} 0 -400 0 0 0.5 0.5 {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -600 -270 0 0 {name=p2 lab=w}
C {devices/ipin.sym} -600 -240 0 0 {name=p3 lab=en}
C {devices/opin.sym} -600 -210 0 0 {name=p4 lab=bp}
C {devices/iopin.sym} -600 -180 0 0 {name=p5 lab=vddg}
C {devices/iopin.sym} -600 -150 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA W=1.1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vddg}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=nb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vddg}
T {W=1.1 balances the bp rise and fall delays} 70 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPW W=1.1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=vddg}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=w}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=nb}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vddg}
T {W=1.1 balances the bp rise and fall delays} 470 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPE W=1.1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=vddg}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=nb}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vddg}
T {W=1.1 balances the bp rise and fall delays} 870 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNE W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=nb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=n1}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {en nearest the output, last input to arrive} 1270 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=n1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=a}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=n2}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {stack of three, sets the bp rise delay} 1670 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNW W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 lab=n2}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=w}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {w at the bottom, static during a conversion} 2070 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPO W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 lab=vddg}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=nb}
C {devices/lab_pin.sym} 20 330 0 1 {name=l27 lab=bp}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 lab=vddg}
T {rise under 150 ps at ss into 11 fF} 70 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNO W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l29 lab=bp}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 lab=nb}
C {devices/lab_pin.sym} 420 330 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 300 0 1 {name=l32 lab=vss}
T {fall under 150 ps at ss into 11 fF} 470 260 0 0 0.15 0.15 {}
