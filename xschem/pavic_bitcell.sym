v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
T {@symname} -40 -90 0 0 0.25 0.25 {}
T {@name} -40 65 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=wl dir=in}
L 4 -100 -40 -80 -40 {}
T {wl} -75 -45 0 0 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=bl dir=inout}
L 4 100 -40 80 -40 {}
T {bl} 75 -45 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=blb dir=inout}
L 4 100 -20 80 -20 {}
T {blb} 75 -25 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=q dir=out}
L 4 100 0 80 0 {}
T {q} 75 -5 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=vaon dir=inout}
L 4 100 20 80 20 {}
T {vaon} 75 15 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
L 4 100 40 80 40 {}
T {vss} 75 35 0 1 0.15 0.15 {}
