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
L 4 -80 200 80 200 {}
L 4 -80 -20 -80 200 {}
L 4 80 -20 80 200 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=clk dir=in}
L 4 -100 40 -80 40 {}
T {clk} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=i dir=in}
L 4 -100 60 -80 60 {}
T {i} -75 55 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=q dir=in}
L 4 -100 80 -80 80 {}
T {q} -75 75 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=ib dir=in}
L 4 -100 100 -80 100 {}
T {ib} -75 95 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=qb dir=in}
L 4 -100 120 -80 120 {}
T {qb} -75 115 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=sel0 dir=in}
L 4 -100 140 -80 140 {}
T {sel0} -75 135 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=sel1 dir=in}
L 4 -100 160 -80 160 {}
T {sel1} -75 155 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=chop dir=in}
L 4 -100 180 -80 180 {}
T {chop} -75 175 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=outp dir=out}
L 4 100 0 80 0 {}
T {outp} 75 -5 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
L 4 100 20 80 20 {}
T {outn} 75 15 0 1 0.15 0.15 {}
T {@symname} -30 205 0 0 0.25 0.25 {}
T {@name} -30 -40 0 0 0.25 0.25 {}
