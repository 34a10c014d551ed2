v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vctrl dir=inout}
L 4 -100 -20 -80 -20 {}
T {vctrl} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vss dir=inout}
L 4 -100 10 -80 10 {}
T {vss} -75 4 0 0 0.15 0.15 {}
T {lpf} -40 -75 0 0 0.2 0.2 {}
T {@name} -40 0 0 0 0.2 0.2 {}
