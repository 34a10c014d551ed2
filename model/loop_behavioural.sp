* cooqclk loop, behavioural PFD and pump, fitted oscillator, plain R and C filter

.include ../spice/osc_fit.sp

* loop values
.param vdd=1.2 vmid={vdd / 2} fref=200.1e6 icp=400e-6 r=11.4e3 c1=17.4e-12 c2=0.92e-12
.param f0=6.4e9 kvco=150e6 tdiv=0.5e-9 tpump=0.3e-9 treset=0.15e-9
.param cvctrl=0.1e-12 error=100e-12 edge=30e-12

* The reference is 200.1 MHz against an oscillator at 6.4 GHz on vmid, so the loop
* starts 3.2 MHz off as well as 100 ps behind, and locks about 21 mV above vmid.
.param tref={1 / fref} tfirst={tdiv - error - edge / 2}

vsup vdd 0 {vdd}
vref refsrc 0 pulse(0 {vdd} {tfirst} {edge} {edge} {tref / 2 - edge} {tref})
rref refsrc ref 100
cref ref 0 10f

* oscillator and divide-by-32
xosc vdd 0 vctrl div osc_fit f0={f0} v0={vmid} kvco={kvco} k2=0 cvctrl={cvctrl} tdiv={tdiv}
cdiv div 0 10f

* tristate detector
adetect [ref div vdd] [refd divd one] threshold
aup one refd null reset up upb flop
adn one divd null reset dn dnb flop
areset [up dn] reset resetgate
apump [up dn] [upa dna] level
.model threshold adc_bridge(in_low={vmid - 1m} in_high={vmid + 1m} rise_delay=1e-12 fall_delay=1e-12)
.model flop d_dff(clk_delay={tpump} reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model resetgate d_and(rise_delay={treset} fall_delay=1e-12)
.model level dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20e-12 t_fall=20e-12)

* pump and filter
bpump 0 vctrl i = icp * (v(upa) - v(dna))
rfilter vctrl mid {r}
cfilter mid 0 {c1}
cshunt vctrl 0 {c2 - cvctrl}
.ic v(vctrl)={vmid} v(mid)={vmid}

.control
set num_threads=1
option method=trap
tran 2p 1000n 0 2p
rusage time

* phase error of each reference cycle
let cycles = 195
let errors_ps = vector(cycles)
let k = 0
while k < cycles
  let n = k + 1
  let tr = -1
  let td = -1
  meas tran tr when v(ref)=0.6 rise=$&n
  meas tran td when v(div)=0.6 rise=$&n
  if tr < 0 or td < 0
    echo loop_behavioural failed: no edge pair in cycle $&n
    quit 1
  end
  let errors_ps[k] = (td - tr) * 1e12
  let k = k + 1
end

* figures
let correction_ratio = abs(errors_ps[10]) / abs(errors_ps[0])
let correction_sign = -1
if abs(errors_ps[10]) < abs(errors_ps[0]) and errors_ps[10] * errors_ps[0] > 0
  let correction_sign = 1
end
let outside = 0
let k = 0
while k < cycles
  if abs(errors_ps[k]) > 5
    let outside = k + 1
  end
  let k = k + 1
end
if outside >= cycles
  echo loop_behavioural failed: the error never stays within 5 ps
  quit 1
end
let vlock = -1
meas tran vlock avg v(vctrl) from=900n to=1000n
if vlock < 0
  echo loop_behavioural failed: no lock voltage
  quit 1
end
let vlock_expected = 0.6 + (32 * 200.1e6 - 6.4e9) / 150e6
let settle_cycles = outside
print correction_sign
print correction_ratio
print vlock
print vlock_expected
print settle_cycles

let k = 0
while k < cycles
  let e = errors_ps[k]
  echo cycle $&k error_ps $&e
  let k = k + 1
end
.endc

.end
