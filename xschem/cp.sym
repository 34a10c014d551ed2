v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -170 80 -170 {}
L 4 80 -170 80 170 {}
L 4 80 170 -80 170 {}
L 4 -80 170 -80 -170 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=vdd dir=inout}
L 4 -100 -140 -80 -140 {}
T {vdd} -75 -146 0 0 0.15 0.15 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=vss dir=inout}
L 4 -100 -110 -80 -110 {}
T {vss} -75 -116 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=up dir=in}
L 4 -100 -80 -80 -80 {}
T {up} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=upb dir=in}
L 4 -100 -50 -80 -50 {}
T {upb} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=dn dir=in}
L 4 -100 -20 -80 -20 {}
T {dn} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=dnb dir=in}
L 4 -100 10 -80 10 {}
T {dnb} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=icp dir=in}
L 4 -100 40 -80 40 {}
T {icp} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=en dir=in}
L 4 -100 70 -80 70 {}
T {en} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=preset dir=in}
L 4 -100 100 -80 100 {}
T {preset} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=vmid dir=in}
L 4 -100 130 -80 130 {}
T {vmid} -75 124 0 0 0.15 0.15 {}
B 5 97.5 -142.5 102.5 -137.5 {name=vctrl dir=inout}
L 4 80 -140 100 -140 {}
T {vctrl} 75 -146 0 1 0.15 0.15 {}
T {cp} -40 -195 0 0 0.2 0.2 {}
T {@name} -40 0 0 0 0.2 0.2 {}
