v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -240 80 -240 {}
L 4 -80 240 80 240 {}
L 4 -80 -240 -80 240 {}
L 4 80 -240 80 240 {}
T {@symname} -40 -270 0 0 0.25 0.25 {}
T {@name} -40 245 0 0 0.2 0.2 {}
B 5 -102.5 -222.5 -97.5 -217.5 {name=bp0 dir=in}
L 4 -100 -220 -80 -220 {}
T {bp0} -75 -225 0 0 0.15 0.15 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=bp1 dir=in}
L 4 -100 -200 -80 -200 {}
T {bp1} -75 -205 0 0 0.15 0.15 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=bp2 dir=in}
L 4 -100 -180 -80 -180 {}
T {bp2} -75 -185 0 0 0.15 0.15 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=bp3 dir=in}
L 4 -100 -160 -80 -160 {}
T {bp3} -75 -165 0 0 0.15 0.15 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=bp4 dir=in}
L 4 -100 -140 -80 -140 {}
T {bp4} -75 -145 0 0 0.15 0.15 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=bp5 dir=in}
L 4 -100 -120 -80 -120 {}
T {bp5} -75 -125 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=bp6 dir=in}
L 4 -100 -100 -80 -100 {}
T {bp6} -75 -105 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=bp7 dir=in}
L 4 -100 -80 -80 -80 {}
T {bp7} -75 -85 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=bp8 dir=in}
L 4 -100 -60 -80 -60 {}
T {bp8} -75 -65 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=bp9 dir=in}
L 4 -100 -40 -80 -40 {}
T {bp9} -75 -45 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=bp10 dir=in}
L 4 -100 -20 -80 -20 {}
T {bp10} -75 -25 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=bp11 dir=in}
L 4 -100 0 -80 0 {}
T {bp11} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=bp12 dir=in}
L 4 -100 20 -80 20 {}
T {bp12} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=bp13 dir=in}
L 4 -100 40 -80 40 {}
T {bp13} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=bp14 dir=in}
L 4 -100 60 -80 60 {}
T {bp14} -75 55 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=bp15 dir=in}
L 4 -100 80 -80 80 {}
T {bp15} -75 75 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=cb0 dir=in}
L 4 -100 100 -80 100 {}
T {cb0} -75 95 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=cb1 dir=in}
L 4 -100 120 -80 120 {}
T {cb1} -75 115 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=cb2 dir=in}
L 4 -100 140 -80 140 {}
T {cb2} -75 135 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=cb3 dir=in}
L 4 -100 160 -80 160 {}
T {cb3} -75 155 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=cb4 dir=in}
L 4 -100 180 -80 180 {}
T {cb4} -75 175 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=ob dir=in}
L 4 -100 200 -80 200 {}
T {ob} -75 195 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=rst dir=in}
L 4 -100 220 -80 220 {}
T {rst} -75 215 0 0 0.15 0.15 {}
B 5 97.5 -222.5 102.5 -217.5 {name=fg dir=inout}
L 4 100 -220 80 -220 {}
T {fg} 75 -225 0 1 0.15 0.15 {}
B 5 97.5 -202.5 102.5 -197.5 {name=vss dir=inout}
L 4 100 -200 80 -200 {}
T {vss} 75 -205 0 1 0.15 0.15 {}
