* osc_fit, behavioural oscillator and divide-by-32 fitted to the vco and divider benches

* phi0 is in oscillator cycles, and the oscillator wave can be probed as node osc inside.
.subckt osc_fit vdd vss vctrl div
+ f0=6.4e9 v0=0.6 kvco=150e6 k2=0 cvctrl=0.1e-12 tdiv=0.5e-9 phi0=0 trf=30e-12 rout=100
.param kdiv = {2.1972 / (2 * 3.14159265358979 * f0 / 32 * trf)}
.param kosc = 3

* load on vctrl
cvctrl vctrl vss {cvctrl}

* frequency in GHz
bfreq freq vss v = 1e-9 * (f0 + kvco * (v(vctrl, vss) - v0) + k2 * (v(vctrl, vss) - v0) ^ 2)

* phase beyond f0*time, in cycles
* The integrator holds only the deviation from f0, so its node stays near a few volts
* and the solver's relative tolerances stay tight. The source is off in the operating
* point, because the node would otherwise charge to the leak resistor's full voltage.
bint vss dev i = time > 0 ? 1e-9 * (1e9 * v(freq) - f0) : 0
cint dev vss 1e-9
rleak dev vss 1e12

* divided and oscillator waves
* The divider delay enters as tdiv times the present frequency, which is the phase
* tdiv earlier to first order and keeps the delay in the loop dynamics.
bdiv divsrc vss v = v(vdd, vss) * 0.5 * (1 + tanh(kdiv * sin(2 * 3.14159265358979 *
+ (phi0 + f0 * time + v(dev, vss) - tdiv * 1e9 * v(freq)) / 32)))
rdiv divsrc div {rout}
bosc oscsrc vss v = v(vdd, vss) * 0.5 * (1 + tanh(kosc * sin(2 * 3.14159265358979 *
+ (phi0 + f0 * time + v(dev, vss)))))
rosc oscsrc osc {rout}
cosc osc vss 2f
.ends
