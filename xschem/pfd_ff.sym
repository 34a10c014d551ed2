v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 80 80 80 {}
L 4 -80 -20 -80 80 {}
L 4 80 -20 80 80 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=in}
L 4 -100 0 -80 0 {}
T {clk} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=rst_n dir=in}
L 4 -100 20 -80 20 {}
T {rst_n} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vdd dir=inout}
L 4 -100 40 -80 40 {}
T {vdd} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vss dir=inout}
L 4 -100 60 -80 60 {}
T {vss} -75 55 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=q dir=out}
L 4 100 0 80 0 {}
T {q} 75 -5 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=qb dir=out}
L 4 100 20 80 20 {}
T {qb} 75 15 0 1 0.15 0.15 {}
T {@symname} -30 85 0 0 0.25 0.25 {}
T {@name} -30 -40 0 0 0.25 0.25 {}
