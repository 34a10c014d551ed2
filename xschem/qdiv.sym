v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -20 120 -20 {}
L 4 -120 460 120 460 {}
L 4 -120 -20 -120 460 {}
L 4 120 -20 120 460 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=vdd dir=inout}
L 4 -140 0 -120 0 {}
T {vdd} -115 -6 0 0 0.15 0.15 {}
B 5 -142.5 17.5 -137.5 22.5 {name=vss dir=inout}
L 4 -140 20 -120 20 {}
T {vss} -115 14 0 0 0.15 0.15 {}
B 5 -142.5 37.5 -137.5 42.5 {name=clkp dir=in}
L 4 -140 40 -120 40 {}
T {clkp} -115 34 0 0 0.15 0.15 {}
B 5 -142.5 57.5 -137.5 62.5 {name=clkn dir=in}
L 4 -140 60 -120 60 {}
T {clkn} -115 54 0 0 0.15 0.15 {}
B 5 -142.5 77.5 -137.5 82.5 {name=vbn dir=in}
L 4 -140 80 -120 80 {}
T {vbn} -115 74 0 0 0.15 0.15 {}
B 5 -142.5 97.5 -137.5 102.5 {name=trq0 dir=in}
L 4 -140 100 -120 100 {}
T {trq0} -115 94 0 0 0.15 0.15 {}
B 5 -142.5 117.5 -137.5 122.5 {name=trq1 dir=in}
L 4 -140 120 -120 120 {}
T {trq1} -115 114 0 0 0.15 0.15 {}
B 5 -142.5 137.5 -137.5 142.5 {name=trq2 dir=in}
L 4 -140 140 -120 140 {}
T {trq2} -115 134 0 0 0.15 0.15 {}
B 5 -142.5 157.5 -137.5 162.5 {name=trq3 dir=in}
L 4 -140 160 -120 160 {}
T {trq3} -115 154 0 0 0.15 0.15 {}
B 5 -142.5 177.5 -137.5 182.5 {name=trq4 dir=in}
L 4 -140 180 -120 180 {}
T {trq4} -115 174 0 0 0.15 0.15 {}
B 5 -142.5 197.5 -137.5 202.5 {name=trq5 dir=in}
L 4 -140 200 -120 200 {}
T {trq5} -115 194 0 0 0.15 0.15 {}
B 5 -142.5 217.5 -137.5 222.5 {name=trib0 dir=in}
L 4 -140 220 -120 220 {}
T {trib0} -115 214 0 0 0.15 0.15 {}
B 5 -142.5 237.5 -137.5 242.5 {name=trib1 dir=in}
L 4 -140 240 -120 240 {}
T {trib1} -115 234 0 0 0.15 0.15 {}
B 5 -142.5 257.5 -137.5 262.5 {name=trib2 dir=in}
L 4 -140 260 -120 260 {}
T {trib2} -115 254 0 0 0.15 0.15 {}
B 5 -142.5 277.5 -137.5 282.5 {name=trib3 dir=in}
L 4 -140 280 -120 280 {}
T {trib3} -115 274 0 0 0.15 0.15 {}
B 5 -142.5 297.5 -137.5 302.5 {name=trib4 dir=in}
L 4 -140 300 -120 300 {}
T {trib4} -115 294 0 0 0.15 0.15 {}
B 5 -142.5 317.5 -137.5 322.5 {name=trib5 dir=in}
L 4 -140 320 -120 320 {}
T {trib5} -115 314 0 0 0.15 0.15 {}
B 5 -142.5 337.5 -137.5 342.5 {name=trqb0 dir=in}
L 4 -140 340 -120 340 {}
T {trqb0} -115 334 0 0 0.15 0.15 {}
B 5 -142.5 357.5 -137.5 362.5 {name=trqb1 dir=in}
L 4 -140 360 -120 360 {}
T {trqb1} -115 354 0 0 0.15 0.15 {}
B 5 -142.5 377.5 -137.5 382.5 {name=trqb2 dir=in}
L 4 -140 380 -120 380 {}
T {trqb2} -115 374 0 0 0.15 0.15 {}
B 5 -142.5 397.5 -137.5 402.5 {name=trqb3 dir=in}
L 4 -140 400 -120 400 {}
T {trqb3} -115 394 0 0 0.15 0.15 {}
B 5 -142.5 417.5 -137.5 422.5 {name=trqb4 dir=in}
L 4 -140 420 -120 420 {}
T {trqb4} -115 414 0 0 0.15 0.15 {}
B 5 -142.5 437.5 -137.5 442.5 {name=trqb5 dir=in}
L 4 -140 440 -120 440 {}
T {trqb5} -115 434 0 0 0.15 0.15 {}
B 5 137.5 -2.5 142.5 2.5 {name=ck_i dir=out}
L 4 120 0 140 0 {}
T {ck_i} 115 -6 0 1 0.15 0.15 {}
B 5 137.5 17.5 142.5 22.5 {name=ck_q dir=out}
L 4 120 20 140 20 {}
T {ck_q} 115 14 0 1 0.15 0.15 {}
B 5 137.5 37.5 142.5 42.5 {name=ck_ib dir=out}
L 4 120 40 140 40 {}
T {ck_ib} 115 34 0 1 0.15 0.15 {}
B 5 137.5 57.5 142.5 62.5 {name=ck_qb dir=out}
L 4 120 60 140 60 {}
T {ck_qb} 115 54 0 1 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} 125 -40 0 0 0.2 0.2 {}
