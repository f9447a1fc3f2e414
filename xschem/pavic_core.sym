v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -250 80 -250 {}
L 4 -80 250 80 250 {}
L 4 -80 -250 -80 250 {}
L 4 80 -250 80 250 {}
T {@symname} -40 -280 0 0 0.25 0.25 {}
T {@name} -40 255 0 0 0.2 0.2 {}
B 5 -102.5 -232.5 -97.5 -227.5 {name=bp0 dir=in}
L 4 -100 -230 -80 -230 {}
T {bp0} -75 -235 0 0 0.15 0.15 {}
B 5 -102.5 -212.5 -97.5 -207.5 {name=bp1 dir=in}
L 4 -100 -210 -80 -210 {}
T {bp1} -75 -215 0 0 0.15 0.15 {}
B 5 -102.5 -192.5 -97.5 -187.5 {name=bp2 dir=in}
L 4 -100 -190 -80 -190 {}
T {bp2} -75 -195 0 0 0.15 0.15 {}
B 5 -102.5 -172.5 -97.5 -167.5 {name=bp3 dir=in}
L 4 -100 -170 -80 -170 {}
T {bp3} -75 -175 0 0 0.15 0.15 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=bp4 dir=in}
L 4 -100 -150 -80 -150 {}
T {bp4} -75 -155 0 0 0.15 0.15 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=bp5 dir=in}
L 4 -100 -130 -80 -130 {}
T {bp5} -75 -135 0 0 0.15 0.15 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=bp6 dir=in}
L 4 -100 -110 -80 -110 {}
T {bp6} -75 -115 0 0 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=bp7 dir=in}
L 4 -100 -90 -80 -90 {}
T {bp7} -75 -95 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=bp8 dir=in}
L 4 -100 -70 -80 -70 {}
T {bp8} -75 -75 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=bp9 dir=in}
L 4 -100 -50 -80 -50 {}
T {bp9} -75 -55 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=bp10 dir=in}
L 4 -100 -30 -80 -30 {}
T {bp10} -75 -35 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=bp11 dir=in}
L 4 -100 -10 -80 -10 {}
T {bp11} -75 -15 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=bp12 dir=in}
L 4 -100 10 -80 10 {}
T {bp12} -75 5 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=bp13 dir=in}
L 4 -100 30 -80 30 {}
T {bp13} -75 25 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=bp14 dir=in}
L 4 -100 50 -80 50 {}
T {bp14} -75 45 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=bp15 dir=in}
L 4 -100 70 -80 70 {}
T {bp15} -75 65 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=cb0 dir=in}
L 4 -100 90 -80 90 {}
T {cb0} -75 85 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=cb1 dir=in}
L 4 -100 110 -80 110 {}
T {cb1} -75 105 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=cb2 dir=in}
L 4 -100 130 -80 130 {}
T {cb2} -75 125 0 0 0.15 0.15 {}
B 5 -102.5 147.5 -97.5 152.5 {name=cb3 dir=in}
L 4 -100 150 -80 150 {}
T {cb3} -75 145 0 0 0.15 0.15 {}
B 5 -102.5 167.5 -97.5 172.5 {name=cb4 dir=in}
L 4 -100 170 -80 170 {}
T {cb4} -75 165 0 0 0.15 0.15 {}
B 5 -102.5 187.5 -97.5 192.5 {name=ob dir=in}
L 4 -100 190 -80 190 {}
T {ob} -75 185 0 0 0.15 0.15 {}
B 5 -102.5 207.5 -97.5 212.5 {name=rst dir=in}
L 4 -100 210 -80 210 {}
T {rst} -75 205 0 0 0.15 0.15 {}
B 5 -102.5 227.5 -97.5 232.5 {name=clk dir=in}
L 4 -100 230 -80 230 {}
T {clk} -75 225 0 0 0.15 0.15 {}
B 5 97.5 -232.5 102.5 -227.5 {name=cmp dir=out}
L 4 100 -230 80 -230 {}
T {cmp} 75 -235 0 1 0.15 0.15 {}
B 5 97.5 -212.5 102.5 -207.5 {name=fg dir=inout}
L 4 100 -210 80 -210 {}
T {fg} 75 -215 0 1 0.15 0.15 {}
B 5 97.5 -192.5 102.5 -187.5 {name=x1 dir=inout}
L 4 100 -190 80 -190 {}
T {x1} 75 -195 0 1 0.15 0.15 {}
B 5 97.5 -172.5 102.5 -167.5 {name=vddg dir=inout}
L 4 100 -170 80 -170 {}
T {vddg} 75 -175 0 1 0.15 0.15 {}
B 5 97.5 -152.5 102.5 -147.5 {name=vss dir=inout}
L 4 100 -150 80 -150 {}
T {vss} 75 -155 0 1 0.15 0.15 {}
