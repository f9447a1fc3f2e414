v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
T {@symname} -40 -70 0 0 0.25 0.25 {}
T {@name} -40 45 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in dir=in}
L 4 -100 -20 -80 -20 {}
T {in} -75 -25 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=out dir=out}
L 4 100 -20 80 -20 {}
T {out} 75 -25 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=vddg dir=inout}
L 4 100 0 80 0 {}
T {vddg} 75 -5 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
L 4 100 20 80 20 {}
T {vss} 75 15 0 1 0.15 0.15 {}
