v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 140 60 140 {}
L 4 -60 -20 -60 140 {}
L 4 60 -20 60 140 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=iout dir=in}
L 4 -80 0 -60 0 {}
T {iout} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=en dir=in}
L 4 -80 20 -60 20 {}
T {en} -55 15 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=ring0 dir=out}
L 4 80 0 60 0 {}
T {ring0} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=ring1 dir=out}
L 4 80 20 60 20 {}
T {ring1} 55 15 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=ring2 dir=out}
L 4 80 40 60 40 {}
T {ring2} 55 35 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=ring3 dir=out}
L 4 80 60 60 60 {}
T {ring3} 55 55 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=ring4 dir=out}
L 4 80 80 60 80 {}
T {ring4} 55 75 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=ring_clk dir=out}
L 4 80 100 60 100 {}
T {ring_clk} 55 95 0 1 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vdd dir=inout}
L 4 -80 40 -60 40 {}
T {vdd} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vss dir=inout}
L 4 -80 60 -60 60 {}
T {vss} -55 55 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vbp dir=in}
L 4 -80 80 -60 80 {}
T {vbp} -55 75 0 0 0.15 0.15 {}
T {@symname} -40 145 0 0 0.2 0.2 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
