* osc_fit, behavioural oscillator and divide-by-32 fitted on the top at the corner

* phi0 is in oscillator cycles. The oscillator itself has no wave in here: a 6.4 GHz
* node would set the whole deck's time step.
.subckt osc_fit vdd vss vctrl div
+ f0=6.4e9 v0=0.6 kvco=150e6 k2=0 cvctrl=0.1e-12 ileak=0 tdiv=0.5e-9 phi0=0 trf=30e-12 rout=100
.param kdiv = {2.1972 / (2 * 3.14159265358979 * f0 / 32 * trf)}

* load on vctrl, ileak flowing into it
cvctrl vctrl vss {cvctrl}
ileak vss vctrl dc {ileak}

* frequency in GHz
bfreq freq vss v = 1e-9 * (f0 + kvco * (v(vctrl, vss) - v0) + k2 * (v(vctrl, vss) - v0) ^ 2)

* phase beyond f0*time, in cycles
* The integrator holds only the deviation from f0, so its node stays near a few volts
* and the solver's relative tolerances stay tight. The source is off in the operating
* point, because the node would otherwise charge to the leak resistor's full voltage.
bint vss dev i = time > 0 ? 1e-9 * (1e9 * v(freq) - f0) : 0
cint dev vss 1e-9
rleak dev vss 1e12

* divided wave
* The divider delay enters as tdiv times the present frequency, which is the phase
* tdiv earlier to first order and keeps the delay in the loop dynamics.
bdiv divsrc vss v = v(vdd, vss) * 0.5 * (1 + tanh(kdiv * sin(2 * 3.14159265358979 *
+ (phi0 + f0 * time + v(dev, vss) - tdiv * 1e9 * v(freq)) / 32)))
rdiv divsrc div {rout}
.ends
