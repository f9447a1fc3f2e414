v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PAVIC core} -300 -400 0 0 0.5 0.5 {}
C {devices/ipin.sym} -300 -220 0 0 {name=p1 lab=bp0}
N -300 -220 -100 -220 {lab=bp0}
C {devices/ipin.sym} -300 -200 0 0 {name=p2 lab=bp1}
N -300 -200 -100 -200 {lab=bp1}
C {devices/ipin.sym} -300 -180 0 0 {name=p3 lab=bp2}
N -300 -180 -100 -180 {lab=bp2}
C {devices/ipin.sym} -300 -160 0 0 {name=p4 lab=bp3}
N -300 -160 -100 -160 {lab=bp3}
C {devices/ipin.sym} -300 -140 0 0 {name=p5 lab=bp4}
N -300 -140 -100 -140 {lab=bp4}
C {devices/ipin.sym} -300 -120 0 0 {name=p6 lab=bp5}
N -300 -120 -100 -120 {lab=bp5}
C {devices/ipin.sym} -300 -100 0 0 {name=p7 lab=bp6}
N -300 -100 -100 -100 {lab=bp6}
C {devices/ipin.sym} -300 -80 0 0 {name=p8 lab=bp7}
N -300 -80 -100 -80 {lab=bp7}
C {devices/ipin.sym} -300 -60 0 0 {name=p9 lab=bp8}
N -300 -60 -100 -60 {lab=bp8}
C {devices/ipin.sym} -300 -40 0 0 {name=p10 lab=bp9}
N -300 -40 -100 -40 {lab=bp9}
C {devices/ipin.sym} -300 -20 0 0 {name=p11 lab=bp10}
N -300 -20 -100 -20 {lab=bp10}
C {devices/ipin.sym} -300 0 0 0 {name=p12 lab=bp11}
N -300 0 -100 0 {lab=bp11}
C {devices/ipin.sym} -300 20 0 0 {name=p13 lab=bp12}
N -300 20 -100 20 {lab=bp12}
C {devices/ipin.sym} -300 40 0 0 {name=p14 lab=bp13}
N -300 40 -100 40 {lab=bp13}
C {devices/ipin.sym} -300 60 0 0 {name=p15 lab=bp14}
N -300 60 -100 60 {lab=bp14}
C {devices/ipin.sym} -300 80 0 0 {name=p16 lab=bp15}
N -300 80 -100 80 {lab=bp15}
C {devices/ipin.sym} -300 100 0 0 {name=p17 lab=cb0}
N -300 100 -100 100 {lab=cb0}
C {devices/ipin.sym} -300 120 0 0 {name=p18 lab=cb1}
N -300 120 -100 120 {lab=cb1}
C {devices/ipin.sym} -300 140 0 0 {name=p19 lab=cb2}
N -300 140 -100 140 {lab=cb2}
C {devices/ipin.sym} -300 160 0 0 {name=p20 lab=cb3}
N -300 160 -100 160 {lab=cb3}
C {devices/ipin.sym} -300 180 0 0 {name=p21 lab=cb4}
N -300 180 -100 180 {lab=cb4}
C {devices/ipin.sym} -300 200 0 0 {name=p22 lab=ob}
N -300 200 -100 200 {lab=ob}
C {devices/ipin.sym} -300 220 0 0 {name=p23 lab=rst}
N -300 220 -200 220 {lab=rst}
N -200 220 -100 220 {lab=rst}
C {devices/ipin.sym} 520 80 0 0 {name=p24 lab=clk}
N 520 80 600 80 {lab=clk}
C {devices/opin.sym} 1000 80 0 0 {name=p25 lab=cmp}
N 800 80 1000 80 {lab=cmp}
C {devices/iopin.sym} 1000 -220 0 0 {name=p26 lab=fg}
N 900 -220 1000 -220 {lab=fg}
C {devices/iopin.sym} 1000 100 0 0 {name=p27 lab=x1}
N 800 100 1000 100 {lab=x1}
C {devices/iopin.sym} 1000 120 0 0 {name=p28 lab=vddg}
N 800 120 1000 120 {lab=vddg}
C {devices/iopin.sym} 1000 240 0 0 {name=p29 lab=vss}
N 920 240 1000 240 {lab=vss}
C {pavic_capdac.sym} 0 0 0 0 {name=xdac}
N 100 -220 900 -220 {lab=fg}
N 900 -220 900 60 {lab=fg}
N 900 60 800 60 {lab=fg}
N 100 -200 300 -200 {lab=vss}
N 300 -200 300 240 {lab=vss}
N 300 240 920 240 {lab=vss}
N 920 240 920 140 {lab=vss}
N 920 140 800 140 {lab=vss}
N -200 220 -200 300 {lab=rst}
N -200 300 400 300 {lab=rst}
N 400 300 400 60 {lab=rst}
N 400 60 600 60 {lab=rst}
C {pavic_cmp.sym} 700 100 0 0 {name=x1}
