v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
B 4 -60 -60 60 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=col dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=en dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=flag dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=vdd dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=vddpix dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
T {@symname} -50 -75 0 0 0.2 0.2 {}
T {@name} -50 62 0 0 0.2 0.2 {}
T {col} -55 -46 0 0 0.15 0.15 {}
T {en} -55 -26 0 0 0.15 0.15 {}
T {flag} 55 -46 0 1 0.15 0.15 {}
T {vdd} 55 -6 0 1 0.15 0.15 {}
T {vddpix} 55 14 0 1 0.15 0.15 {}
T {vss} 55 34 0 1 0.15 0.15 {}
