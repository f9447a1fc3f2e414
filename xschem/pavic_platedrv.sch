v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PAVIC plate driver} 0 -400 0 0 0.5 0.5 {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -600 -270 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -600 -240 0 0 {name=p3 lab=vddg}
C {devices/iopin.sym} -600 -210 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vddg}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=mid}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vddg}
T {W=6 balances the rise and fall delays} 70 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=mid}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {fanout of about five to the output stage} 470 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP2 W=20 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=vddg}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=mid}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=out}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vddg}
T {rise under 150 ps at ss into 100 fF} 870 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=mid}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {fall under 150 ps at ss into 100 fF} 1270 -40 0 0 0.15 0.15 {}
