* osc_fit against a constant and a stepped vctrl

.include ../spice/osc_fit.sp

.param vdd=1.2 f0=6.4e9 v0=0.6 kvco=150e6 k2=20e6 tdiv=0.5e-9
.param vone=0.7 vtwo=0.5

vsup vdd 0 {vdd}
vc vctrl 0 pwl(0 {vone} 400n {vone} 400.05n {vtwo})
xosc vdd 0 vctrl div osc_fit f0={f0} v0={v0} kvco={kvco} k2={k2} tdiv={tdiv}
cload div 0 10f

* expected frequencies, as constant nodes for the control block
vfone fone 0 {f0 + kvco * (vone - v0) + k2 * (vone - v0) ^ 2}
vftwo ftwo 0 {f0 + kvco * (vtwo - v0) + k2 * (vtwo - v0) ^ 2}

.control
set num_threads=1
option method=trap
tran 5p 750n
rusage time

let fone = v(fone)[0]
let ftwo = v(ftwo)[0]

* measures start from a sentinel, so one that fails is caught
let tone = -1
let ttwo = -1
let tfirst = -1
let trise = -1
let tfall = -1
meas tran tone trig v(div) val=0.6 rise=10 targ v(div) val=0.6 rise=70
meas tran ttwo trig v(div) val=0.6 rise=85 targ v(div) val=0.6 rise=145
meas tran tfirst when v(div)=0.6 rise=1
meas tran trise trig v(div) val=0.12 rise=5 targ v(div) val=1.08 rise=5
meas tran tfall trig v(div) val=1.08 fall=5 targ v(div) val=0.12 fall=5
if tone < 0 or ttwo < 0 or tfirst < 0 or trise < 0 or tfall < 0
  echo osc_fit check failed: a measure did not complete
  quit 1
end

let div_error_one = tone / 60 * fone / 32 - 1
let div_error_two = ttwo / 60 * ftwo / 32 - 1
let kvco_error = (32 * 60 / ttwo - 32 * 60 / tone) / (ftwo - fone) - 1
let first_edge_ps = tfirst * 1e12
let rise_ps = trise * 1e12
let fall_ps = tfall * 1e12
print div_error_one div_error_two kvco_error first_edge_ps rise_ps fall_ps
.endc

.end
