v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -220 80 -220 {}
L 4 -80 220 80 220 {}
L 4 -80 -220 -80 220 {}
L 4 80 -220 80 220 {}
T {@symname} -40 -250 0 0 0.25 0.25 {}
T {@name} -40 225 0 0 0.2 0.2 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=a0 dir=in}
L 4 -100 -200 -80 -200 {}
T {a0} -75 -205 0 0 0.15 0.15 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=a1 dir=in}
L 4 -100 -180 -80 -180 {}
T {a1} -75 -185 0 0 0.15 0.15 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=a2 dir=in}
L 4 -100 -160 -80 -160 {}
T {a2} -75 -165 0 0 0.15 0.15 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=a3 dir=in}
L 4 -100 -140 -80 -140 {}
T {a3} -75 -145 0 0 0.15 0.15 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=a4 dir=in}
L 4 -100 -120 -80 -120 {}
T {a4} -75 -125 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=a5 dir=in}
L 4 -100 -100 -80 -100 {}
T {a5} -75 -105 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=a6 dir=in}
L 4 -100 -80 -80 -80 {}
T {a6} -75 -85 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=a7 dir=in}
L 4 -100 -60 -80 -60 {}
T {a7} -75 -65 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=wsel0 dir=in}
L 4 -100 -40 -80 -40 {}
T {wsel0} -75 -45 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=wsel1 dir=in}
L 4 -100 -20 -80 -20 {}
T {wsel1} -75 -25 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=wsel2 dir=in}
L 4 -100 0 -80 0 {}
T {wsel2} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=wsel3 dir=in}
L 4 -100 20 -80 20 {}
T {wsel3} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=wsel4 dir=in}
L 4 -100 40 -80 40 {}
T {wsel4} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=wsel5 dir=in}
L 4 -100 60 -80 60 {}
T {wsel5} -75 55 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=wsel6 dir=in}
L 4 -100 80 -80 80 {}
T {wsel6} -75 75 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=wsel7 dir=in}
L 4 -100 100 -80 100 {}
T {wsel7} -75 95 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=wbit dir=in}
L 4 -100 120 -80 120 {}
T {wbit} -75 115 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=clk dir=in}
L 4 -100 140 -80 140 {}
T {clk} -75 135 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=row_en dir=in}
L 4 -100 160 -80 160 {}
T {row_en} -75 155 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=pd_hold dir=in}
L 4 -100 180 -80 180 {}
T {pd_hold} -75 175 0 0 0.15 0.15 {}
B 5 97.5 -202.5 102.5 -197.5 {name=bp0 dir=out}
L 4 100 -200 80 -200 {}
T {bp0} 75 -205 0 1 0.15 0.15 {}
B 5 97.5 -182.5 102.5 -177.5 {name=bp1 dir=out}
L 4 100 -180 80 -180 {}
T {bp1} 75 -185 0 1 0.15 0.15 {}
B 5 97.5 -162.5 102.5 -157.5 {name=bp2 dir=out}
L 4 100 -160 80 -160 {}
T {bp2} 75 -165 0 1 0.15 0.15 {}
B 5 97.5 -142.5 102.5 -137.5 {name=bp3 dir=out}
L 4 100 -140 80 -140 {}
T {bp3} 75 -145 0 1 0.15 0.15 {}
B 5 97.5 -122.5 102.5 -117.5 {name=bp4 dir=out}
L 4 100 -120 80 -120 {}
T {bp4} 75 -125 0 1 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=bp5 dir=out}
L 4 100 -100 80 -100 {}
T {bp5} 75 -105 0 1 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=bp6 dir=out}
L 4 100 -80 80 -80 {}
T {bp6} 75 -85 0 1 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=bp7 dir=out}
L 4 100 -60 80 -60 {}
T {bp7} 75 -65 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vaon dir=inout}
L 4 100 -40 80 -40 {}
T {vaon} 75 -45 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vddg dir=inout}
L 4 100 -20 80 -20 {}
T {vddg} 75 -25 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=vss dir=inout}
L 4 100 0 80 0 {}
T {vss} 75 -5 0 1 0.15 0.15 {}
