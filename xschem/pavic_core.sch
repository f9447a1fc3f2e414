v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PAVIC core} 0 -400 0 0 0.5 0.5 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=bp0}
C {devices/ipin.sym} -600 -370 0 0 {name=p2 lab=bp1}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=bp2}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=bp3}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=bp4}
C {devices/ipin.sym} -600 -250 0 0 {name=p6 lab=bp5}
C {devices/ipin.sym} -600 -220 0 0 {name=p7 lab=bp6}
C {devices/ipin.sym} -600 -190 0 0 {name=p8 lab=bp7}
C {devices/ipin.sym} -600 -160 0 0 {name=p9 lab=bp8}
C {devices/ipin.sym} -600 -130 0 0 {name=p10 lab=bp9}
C {devices/ipin.sym} -600 -100 0 0 {name=p11 lab=bp10}
C {devices/ipin.sym} -600 -70 0 0 {name=p12 lab=bp11}
C {devices/ipin.sym} -600 -40 0 0 {name=p13 lab=bp12}
C {devices/ipin.sym} -600 -10 0 0 {name=p14 lab=bp13}
C {devices/ipin.sym} -600 20 0 0 {name=p15 lab=bp14}
C {devices/ipin.sym} -600 50 0 0 {name=p16 lab=bp15}
C {devices/ipin.sym} -600 80 0 0 {name=p17 lab=cb0}
C {devices/ipin.sym} -600 110 0 0 {name=p18 lab=cb1}
C {devices/ipin.sym} -600 140 0 0 {name=p19 lab=cb2}
C {devices/ipin.sym} -600 170 0 0 {name=p20 lab=cb3}
C {devices/ipin.sym} -600 200 0 0 {name=p21 lab=cb4}
C {devices/ipin.sym} -600 230 0 0 {name=p22 lab=ob}
C {devices/ipin.sym} -600 260 0 0 {name=p23 lab=rst}
C {devices/ipin.sym} -600 290 0 0 {name=p24 lab=clk}
C {devices/opin.sym} -600 320 0 0 {name=p25 lab=cmp}
C {devices/iopin.sym} -600 350 0 0 {name=p26 lab=fg}
C {devices/iopin.sym} -600 380 0 0 {name=p27 lab=x1}
C {devices/iopin.sym} -600 410 0 0 {name=p28 lab=vddg}
C {devices/iopin.sym} -600 440 0 0 {name=p29 lab=vss}
C {pavic_capdac.sym} 0 0 0 0 {name=xdac}
C {devices/lab_pin.sym} -100 -220 0 0 {name=l1 lab=bp0}
C {devices/lab_pin.sym} -100 -200 0 0 {name=l2 lab=bp1}
C {devices/lab_pin.sym} -100 -180 0 0 {name=l3 lab=bp2}
C {devices/lab_pin.sym} -100 -160 0 0 {name=l4 lab=bp3}
C {devices/lab_pin.sym} -100 -140 0 0 {name=l5 lab=bp4}
C {devices/lab_pin.sym} -100 -120 0 0 {name=l6 lab=bp5}
C {devices/lab_pin.sym} -100 -100 0 0 {name=l7 lab=bp6}
C {devices/lab_pin.sym} -100 -80 0 0 {name=l8 lab=bp7}
C {devices/lab_pin.sym} -100 -60 0 0 {name=l9 lab=bp8}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l10 lab=bp9}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l11 lab=bp10}
C {devices/lab_pin.sym} -100 0 0 0 {name=l12 lab=bp11}
C {devices/lab_pin.sym} -100 20 0 0 {name=l13 lab=bp12}
C {devices/lab_pin.sym} -100 40 0 0 {name=l14 lab=bp13}
C {devices/lab_pin.sym} -100 60 0 0 {name=l15 lab=bp14}
C {devices/lab_pin.sym} -100 80 0 0 {name=l16 lab=bp15}
C {devices/lab_pin.sym} -100 100 0 0 {name=l17 lab=cb0}
C {devices/lab_pin.sym} -100 120 0 0 {name=l18 lab=cb1}
C {devices/lab_pin.sym} -100 140 0 0 {name=l19 lab=cb2}
C {devices/lab_pin.sym} -100 160 0 0 {name=l20 lab=cb3}
C {devices/lab_pin.sym} -100 180 0 0 {name=l21 lab=cb4}
C {devices/lab_pin.sym} -100 200 0 0 {name=l22 lab=ob}
C {devices/lab_pin.sym} -100 220 0 0 {name=l23 lab=rst}
C {devices/lab_pin.sym} 100 -220 0 1 {name=l24 lab=fg}
C {devices/lab_pin.sym} 100 -200 0 1 {name=l25 lab=vss}
C {pavic_cmp.sym} 400 0 0 0 {name=x1}
C {devices/lab_pin.sym} 500 -40 0 1 {name=l26 lab=fg}
C {devices/lab_pin.sym} 300 -40 0 0 {name=l27 lab=rst}
C {devices/lab_pin.sym} 300 -20 0 0 {name=l28 lab=clk}
C {devices/lab_pin.sym} 500 -20 0 1 {name=l29 lab=cmp}
C {devices/lab_pin.sym} 500 0 0 1 {name=l30 lab=x1}
C {devices/lab_pin.sym} 500 20 0 1 {name=l31 lab=vddg}
C {devices/lab_pin.sym} 500 40 0 1 {name=l32 lab=vss}
