v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -95 80 -95 {}
L 4 80 -95 80 95 {}
L 4 80 95 -80 95 {}
L 4 -80 95 -80 -95 {}
B 5 -102.5 -67.5 -97.5 -62.5 {name=vdd dir=inout}
L 4 -100 -65 -80 -65 {}
T {vdd} -75 -71 0 0 0.15 0.15 {}
B 5 -102.5 -37.5 -97.5 -32.5 {name=vss dir=inout}
L 4 -100 -35 -80 -35 {}
T {vss} -75 -41 0 0 0.15 0.15 {}
B 5 -102.5 -7.5 -97.5 -2.5 {name=pd dir=in}
L 4 -100 -5 -80 -5 {}
T {pd} -75 -11 0 0 0.15 0.15 {}
B 5 97.5 -67.5 102.5 -62.5 {name=icp dir=out}
L 4 80 -65 100 -65 {}
T {icp} 75 -71 0 1 0.15 0.15 {}
B 5 97.5 -37.5 102.5 -32.5 {name=vbp dir=out}
L 4 80 -35 100 -35 {}
T {vbp} 75 -41 0 1 0.15 0.15 {}
B 5 97.5 -7.5 102.5 -2.5 {name=vbn dir=out}
L 4 80 -5 100 -5 {}
T {vbn} 75 -11 0 1 0.15 0.15 {}
B 5 97.5 22.5 102.5 27.5 {name=vmid dir=out}
L 4 80 25 100 25 {}
T {vmid} 75 19 0 1 0.15 0.15 {}
B 5 97.5 52.5 102.5 57.5 {name=vvar dir=out}
L 4 80 55 100 55 {}
T {vvar} 75 49 0 1 0.15 0.15 {}
T {bias} -40 -120 0 0 0.2 0.2 {}
T {@name} -40 0 0 0 0.2 0.2 {}
