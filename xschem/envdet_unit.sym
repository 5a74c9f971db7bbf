v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -70 0 -50 {}
L 4 30 -70 30 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 22.5 -77.5 17.5 {name=gn dir=in}
B 5 -82.5 -17.5 -77.5 -22.5 {name=gp dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdet dir=inout}
B 5 27.5 -72.5 32.5 -67.5 {name=vnw dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {@symname} -45 -6 0 0 0.25 0.25 {}
T {@name} 65 -65 0 0 0.2 0.2 {}
T {gn} -55 14 0 0 0.15 0.15 {}
T {gp} -55 -26 0 0 0.15 0.15 {}
T {out} 35 -6 0 0 0.15 0.15 {}
T {vdet} -10 -45 0 0 0.15 0.15 {}
T {vnw} 25 -45 0 0 0.15 0.15 {}
T {vss} -10 35 0 0 0.15 0.15 {}
