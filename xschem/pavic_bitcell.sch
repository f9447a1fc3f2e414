v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PAVIC 6T weight cell} 0 -400 0 0 0.5 0.5 {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=wl}
C {devices/iopin.sym} -600 -270 0 0 {name=p2 lab=bl}
C {devices/iopin.sym} -600 -240 0 0 {name=p3 lab=blb}
C {devices/opin.sym} -600 -210 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -600 -180 0 0 {name=p5 lab=vaon}
C {devices/iopin.sym} -600 -150 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MPQ W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vaon}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=qb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=q}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vaon}
T {hvt minimum, weak against the access device, low leakage} 70 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 0 0 0 {name=MPQB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=vaon}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=q}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=qb}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vaon}
T {hvt minimum, weak against the access device, low leakage} 470 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNQ W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=q}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=qb}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {L=0.5 for leakage, and so that blb can pull qb up in a write} 870 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNQB W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=qb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=q}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {L=0.5 for leakage, and so that bl can pull q up in a write} 1270 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MAQ W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=bl}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=wl}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=q}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {minimum, writes over the hvt pull-up in 0.3 ns at fs} 1670 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MAQB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 lab=blb}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=wl}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 lab=qb}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {minimum, writes over the hvt pull-up in 0.3 ns at fs} 2070 -40 0 0 0.15 0.15 {}
