v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
T {@symname} -40 -110 0 0 0.25 0.25 {}
T {@name} -40 85 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=a dir=in}
L 4 -100 -60 -80 -60 {}
T {a} -75 -65 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=wsel dir=in}
L 4 -100 -40 -80 -40 {}
T {wsel} -75 -45 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=clk dir=in}
L 4 -100 -20 -80 -20 {}
T {clk} -75 -25 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=row_en dir=in}
L 4 -100 0 -80 0 {}
T {row_en} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=pd_hold dir=in}
L 4 -100 20 -80 20 {}
T {pd_hold} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=bl dir=inout}
L 4 -100 40 -80 40 {}
T {bl} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=blb dir=inout}
L 4 -100 60 -80 60 {}
T {blb} -75 55 0 0 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=bp dir=out}
L 4 100 -60 80 -60 {}
T {bp} 75 -65 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vaon dir=inout}
L 4 100 -40 80 -40 {}
T {vaon} 75 -45 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vddg dir=inout}
L 4 100 -20 80 -20 {}
T {vddg} 75 -25 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=vss dir=inout}
L 4 100 0 80 0 {}
T {vss} 75 -5 0 1 0.15 0.15 {}
