v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PAVIC power header} -1500 -640 0 0 0.5 0.5 {}
C {devices/iopin.sym} -1500 -540 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1500 -500 0 0 {name=p2 lab=vddg}
C {devices/ipin.sym} -1500 0 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -1500 -220 0 0 {name=p4 lab=clk}
C {devices/opin.sym} -150 -200 0 0 {name=p5 lab=pd_hold}
C {devices/iopin.sym} -1500 -460 0 0 {name=p6 lab=vaon}
C {devices/iopin.sym} -1500 -420 0 0 {name=p7 lab=vss}
T {pd_hold flops on vaon, kit cells in one row} -1500 -360 0 0 0.3 0.3 {}
T {inv_2: pdb drives the switch gate drivers and both resets, which it releases after clkg's glitch at a release with clk low has passed} -1500 60 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} -1340 0 0 0 {name=xpdb VGND=vss VNB=vss VPB=vaon VPWR=vaon prefix=sky130_fd_sc_hd__}
N -1500 0 -1380 0 {lab=pd}
N -1300 0 -1200 0 {lab=pdb}
C {devices/lab_wire.sym} -1250 0 0 0 {name=l1 lab=pdb}
T {Clock gate, clkg = clk and not pd: both NORs are held low by pd, so the flops see no clock in power-down.} -1480 -140 0 0 0.2 0.2 {}
T {pd opens the gate in one stage and the clock closes it in two, so a falling edge 0.3 ns after pd at the pins counts at ss.} -1480 -120 0 0 0.2 0.2 {}
T {xclkn nor2_2, pd on A at vaon: the clock's PMOS only joins the stack's middle node to the held output,} -1480 -100 0 0 0.2 0.2 {}
T {so clk draws nothing from vaon in power-down; x2 so that clkn rises fast and cuts clkg's glitch when pd falls with clk low} -1480 -80 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_2.sym} -1280 -200 0 0 {name=xclkn VGND=vss VNB=vss VPB=vaon VPWR=vaon prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -1340 -220 0 0 {name=l18 lab=pd}
N -1500 -220 -1400 -220 {lab=clk}
N -1400 -220 -1400 -180 {lab=clk}
N -1400 -180 -1340 -180 {lab=clk}
N -1220 -200 -1190 -200 {lab=clkn}
N -1190 -200 -1190 -220 {lab=clkn}
N -1190 -220 -1160 -220 {lab=clkn}
C {devices/lab_wire.sym} -1190 -210 0 0 {name=l20 lab=clkn}
T {nor2_2: x2 for a fast rise into both flops' clock pins} -1160 -280 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_2.sym} -1100 -200 0 0 {name=xgate VGND=vss VNB=vss VPB=vaon VPWR=vaon prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -1160 -180 0 0 {name=l19 lab=pd}
N -1040 -200 -950 -200 {lab=clkg}
N -950 -200 -890 -200 {lab=clkg}
C {devices/lab_wire.sym} -1000 -200 0 0 {name=l2 lab=clkg}
T {Two falling-edge flops, reset by pd: pd_hold falls on the second falling edge after pd, 6.25 to 12.5 ns later} -900 -300 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtn_1.sym} -800 -180 0 0 {name=xflop1 VGND=vss VNB=vss VPB=vaon VPWR=vaon prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -890 -180 0 0 {name=l3 lab=vaon}
N -1200 0 -930 0 {lab=pdb}
N -930 0 -930 -160 {lab=pdb}
N -930 -160 -890 -160 {lab=pdb}
N -950 -200 -950 -280 {lab=clkg}
N -950 -280 -620 -280 {lab=clkg}
N -620 -280 -620 -200 {lab=clkg}
N -620 -200 -590 -200 {lab=clkg}
C {sky130_stdcells/dfrtn_1.sym} -500 -180 0 0 {name=xflop2 VGND=vss VNB=vss VPB=vaon VPWR=vaon prefix=sky130_fd_sc_hd__}
N -710 -200 -650 -200 {lab=q1}
N -650 -200 -650 -180 {lab=q1}
N -650 -180 -590 -180 {lab=q1}
C {devices/lab_wire.sym} -680 -200 0 0 {name=l4 lab=q1}
N -930 0 -630 0 {lab=pdb}
N -630 0 -630 -160 {lab=pdb}
N -630 -160 -590 -160 {lab=pdb}
T {inv_4 drives 16 clamps, six isolation gates and the sequencer} -420 -300 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} -300 -200 0 0 {name=xhold VGND=vss VNB=vss VPB=vaon VPWR=vaon prefix=sky130_fd_sc_hd__}
N -410 -200 -380 -200 {lab=q2}
N -380 -200 -340 -200 {lab=q2}
C {devices/lab_wire.sym} -400 -200 0 0 {name=l5 lab=q2}
N -260 -200 -150 -200 {lab=pd_hold}
N -630 0 160 0 {lab=pdb}
T {Switch gate drivers on vdd, so both gates reach their source in power-down when vaon is below vdd} 100 -460 0 0 0.3 0.3 {}
T {W=1: moves the small switch's 0.2 pF gate within 0.3 ns} 240 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -300 0 0 {name=MPS W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 1 0 {name=l6 lab=vdd}
N 220 -300 220 -330 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -180 0 0 {name=MNS W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -150 3 0 {name=l7 lab=vss}
N 220 -180 220 -150 {lab=vss}
N 160 0 160 -180 {lab=pdb}
N 160 -180 160 -300 {lab=pdb}
N 160 -300 180 -300 {lab=pdb}
N 160 -180 180 -180 {lab=pdb}
N 220 -270 220 -240 {lab=sgate}
N 220 -240 220 -210 {lab=sgate}
N 220 -240 600 -240 {lab=sgate}
C {devices/lab_wire.sym} 400 -240 0 0 {name=l8 lab=sgate}
T {W=4: lifts the 4.5 pF main gate to vdd in power-down, not time critical} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 100 0 0 {name=MPG2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 1 0 {name=l9 lab=vdd}
N 220 100 220 70 {lab=vdd}
N 160 0 160 100 {lab=pdb}
N 160 100 180 100 {lab=pdb}
N 160 100 160 260 {lab=pdb}
N 160 260 180 260 {lab=pdb}
T {W=6 L=1: a long NMOS, whose current spreads least over the corners,} -100 380 0 0 0.2 0.2 {}
T {lowers hgate against the main switch's Miller capacitance, so the main switch} -100 400 0 0 0.2 0.2 {}
T {takes over gradually once the small switch has lifted the rail} -100 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=MNW W=6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 290 3 0 {name=l10 lab=vss}
N 220 260 220 290 {lab=vss}
N 220 130 220 180 {lab=hgate}
N 220 180 220 230 {lab=hgate}
N 220 180 420 180 {lab=hgate}
C {devices/lab_wire.sym} 320 180 0 0 {name=l11 lab=hgate}
T {W=4: holds the main switch fully on once pd_hold has fallen} 440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MNG2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 290 3 0 {name=l12 lab=vss}
N 420 260 420 290 {lab=vss}
N 420 180 420 230 {lab=hgate}
N -380 -200 -380 360 {lab=q2}
N -380 360 340 360 {lab=q2}
N 340 360 340 260 {lab=q2}
N 340 260 380 260 {lab=q2}
N 420 180 640 180 {lab=hgate}
T {Header switches, vdd to vddg} 660 -460 0 0 0.3 0.3 {}
T {110 um hvt starts the rail: its saturation current sets the peak from vdd} 560 -400 0 0 0.2 0.2 {}
T {(14.4 mA at ff, extracted), and it lifts vddg within 1% in 4.2 ns at ss} 560 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 0 0 0 {name=MHS W=10 L=0.15 nf=1 mult=11 model=pfet_01v8_hvt spiceprefix=X}
N 600 -240 600 0 {lab=sgate}
N 600 0 680 0 {lab=sgate}
N 720 0 720 -30 {lab=vdd}
N 720 -30 720 -100 {lab=vdd}
N 720 30 720 100 {lab=vddg}
T {2400 um hvt: 1.5 Ohm at ff holds the droop under 16 mV, leaks 15 nA at ff} 860 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 0 0 0 {name=MHEAD W=10 L=0.15 nf=1 mult=240 model=pfet_01v8_hvt spiceprefix=X}
N 640 180 840 180 {lab=hgate}
N 840 180 840 0 {lab=hgate}
N 840 0 880 0 {lab=hgate}
N 920 0 920 -30 {lab=vdd}
N 920 -30 920 -100 {lab=vdd}
N 720 -100 920 -100 {lab=vdd}
N 920 -100 1100 -100 {lab=vdd}
C {devices/lab_pin.sym} 1100 -100 0 1 {name=l13 lab=vdd}
N 920 30 920 100 {lab=vddg}
N 720 100 920 100 {lab=vddg}
N 920 100 960 100 {lab=vddg}
N 960 100 1100 100 {lab=vddg}
C {devices/lab_pin.sym} 1100 100 0 1 {name=l14 lab=vddg}
N 1100 100 1220 100 {lab=vddg}
N 1220 100 1220 220 {lab=vddg}
T {W=1: holds vddg at vss in power-down, where the clock's kick through the column} 1260 180 0 0 0.2 0.2 {}
T {would otherwise pump the floating rail; off as soon as pd falls, ahead of the switches} 1260 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MPD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l16 lab=pd}
N 1220 250 1220 280 {lab=vss}
C {devices/lab_pin.sym} 1220 280 3 0 {name=l17 lab=vss}
T {20 x 0.315 pF on vddg: with the wide switch the rail droops at most 16 mV at ff,} 1060 340 0 0 0.2 0.2 {}
T {and more decap would only slow the wake} 1060 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MDECAP W=10 L=4 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
N 960 100 960 250 {lab=vddg}
N 960 250 980 250 {lab=vddg}
N 1020 220 1020 250 {lab=vss}
N 1020 250 1020 280 {lab=vss}
C {devices/lab_pin.sym} 1020 280 3 0 {name=l15 lab=vss}
