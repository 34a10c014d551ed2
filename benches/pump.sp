cooqclk pump bench: pfd, cp, lpf and bias with the oscillator on vctrl
.include spice/coil.sp
.include spice/wires.sp

.param fref=200e6 tref={1/fref} tedge=30p
.param band=16
.option method=trap

* supplies: cp and bias alone on vdd, so their power reads apart; the
* oscillator's own source lets the pump-only runs stop it
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vddc vddc 0 {vdd}
vddo vddo 0 0

* bench clocks, 30 ps edges through 50 Ohm into kit buffers
vrefs refsrc 0 pulse(0 {vdd} 1n {tedge} {tedge} {tref/2-tedge} {tref})
rrefs refsrc refin 50
xbref ref refin vddc 0 sg13g2_buf_4
vdivs divsrc divhold pulse(0 {vdd} 1n {tedge} {tedge} {tref/2-tedge} {tref})
rdivs divsrc divin 50
xbdiv div divin vddc 0 sg13g2_buf_4

* vdivhold cancels single div edges and puts them back 1 ns later in the turn-on run
vdivhold divhold 0 pwl(0 0 1 0)

* control pins
vpd pd 0 0
ven en 0 pwl(0 {vdd} 1 {vdd})
vpre preset 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vb0 band0 0 {vdd*(band-2*floor(band/2))}
vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb4 band4 0 {vdd*floor(band/16)}

* blocks under test
xpfd vddd 0 ref div up upb dn dnb wide pfd
xcp vdd 0 up upb dn dnb icp en preset vmid vcp cp
vpump vcp vctrl 0
xlpf vctrl 0 lpf
xbias vdd 0 pd icp vbp vbn vmid vvar bias
xvco vddo 0 outp outn vctrl vvar band0 band1 band2 band3 band4 vbp vco
xcoil outp outn coil

* qdiv clock input stand-in, about 100 fF of gate on each tank side
xloadp 0 outp 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 ad=2.72p as=4.08p pd=1.36u ps=17.36u
xloadn 0 outn 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 ad=2.72p as=4.08p pd=1.36u ps=17.36u
* qdiv bias input
xloadbn 0 vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.7p as=3.4p pd=0.68u ps=21.36u

* wire loads
xwvco 0 outp outn vctrl vvar vbp band0 band1 band2 band3 band4 wires_vco
xwpump 0 ref up upb dn dnb wide icp vmid en preset pd wires_pump

* vctrl is held at vdd/2 through rforce except in the spur and capacitance runs
vforce force 0 pwl(0 {vdd/2} 1 {vdd/2})
rforce force vctrl 1

* oscillator start-up kick and the charge-step source for the capacitance run
ikick outp outn pulse(0 1m 0.1n 10p 10p 100p 1)
istep 0 vctrl pulse(0 0 1 10p 10p 100p 1)

.control
set num_threads=1
set pumpok = 1
let vdd_v = @vdd[dc]
let vmid_v = vdd_v/2
set vdd_s = "$&vdd_v"
set vmid_s = "$&vmid_v"

* static phase offset
* Net charge per cycle with vctrl held at vmid and the oscillator off, at two div
* delays and then at the secant's estimate. The spur run uses the last secant step.
save i(vpump)
let delay = 0
let qnet = vector(3)
let dnet = vector(3)
let dnet[1] = 50e-12
let k = 0
while k < 3
  if k = 2
    let dnet[2] = dnet[0] - qnet[0]*(dnet[1] - dnet[0])/(qnet[1] - qnet[0])
  end
  let delay = 1e-9 + dnet[k]
  set delay_s = "$&delay"
  alter @vdivs[pulse] = [ 0 $vdd_s $delay_s 30e-12 30e-12 2.47e-9 5e-9 ]
  tran 10p 15.5n 0 10p
  let q = 1
  meas tran q integ i(vpump) from=5.5n to=15.5n
  if q = 1
    echo "pump bench: no net charge at div delay $delay_s s"
    set pumpok = 0
    let q = 0
  end
  let qnet[k] = q/2
  let k = k + 1
end
let islope = (qnet[1] - qnet[0])/(dnet[1] - dnet[0])
if islope < 200e-6 or islope > 600e-6
  echo "pump bench: net charge does not follow the div delay"
  set pumpok = 0
end
let doffset = dnet[2] - qnet[2]*(dnet[2] - dnet[1])/(qnet[2] - qnet[1])
let delay = 1e-9 + doffset
set delay_s = "$&delay"
let offset_ps = doffset*1e12
let q0_fc = qnet[0]*1e15
let qres_fc = qnet[2]*1e15
set offset_s = "$&offset_ps"
set q0_s = "$&q0_fc"
set qres_s = "$&qres_fc"

* spur run
* Free vctrl at the static phase offset, oscillator running. Four whole reference
* cycles are read once the oscillator and its varactor bias have settled.
alter vddo dc=$vdd_s
alter rforce resistance=1e12
save v(vctrl) v(outp) v(outn) i(vdd)
tran 3p 30.5n 0 3p
let swing = -1
let vlock = -1
let idd_spur = 1
meas tran vlock avg v(vctrl) from=10.5n to=30.5n
meas tran swing pp v(outp) from=10.5n to=30.5n
meas tran idd_spur avg i(vdd) from=10.5n to=30.5n
if swing < 0.2
  echo "pump bench: the oscillator is not running in the spur run"
  set pumpok = 0
end
if vlock < 0
  echo "pump bench: no lock voltage"
  set pumpok = 0
  let vlock = vmid_v
end
set vlock_s = "$&vlock"
let vplus = vlock + 0.025
let vminus = vlock - 0.025
set vplus_s = "$&vplus"
set vminus_s = "$&vminus"
let pcpb = -idd_spur*vdd_v*1e3
set pcpb_s = "$&pcpb"

* fundamental at fref after a straight-line fit is taken out
linearize v(vctrl)
let tt = time
let x = v(vctrl)
let w = (tt ge 10.5n) and (tt lt 30.5n)
let nw = mean(w)
let mt = mean(w*tt)/nw
let mx = mean(w*x)/nw
let slope = (mean(w*tt*x)/nw - mt*mx)/(mean(w*tt*tt)/nw - mt*mt)
let r = x - mx - slope*(tt - mt)
let wr = 2*pi*200e6
let cc = 2*mean(w*r*cos(wr*tt))/nw
let ss = 2*mean(w*r*sin(wr*tt))/nw
let amp = sqrt(cc*cc + ss*ss)
set amp_s = "$&amp"
set slope_s = "$&slope"

* Kvco at the lock voltage
* Two short oscillator runs 25 mV either side, pump off.
alter @ven[pwl] = [ 0 0 1 0 ]
alter rforce resistance=1
alter @vforce[pwl] = [ 0 $vplus_s 1 $vplus_s ]
save v(outp) v(outn)
tran 3p 8.5n 0 3p
let ta = -1
let tb = -1
meas tran ta when v(outp)=v(outn) rise=20
meas tran tb when v(outp)=v(outn) rise=50
let fplus = 0
if ta > 0 and tb > ta
  let fplus = 30/(tb - ta)
else
  echo "pump bench: no oscillator period at vctrl + 25 mV"
  set pumpok = 0
end
set fplus_s = "$&fplus"
alter @vforce[pwl] = [ 0 $vminus_s 1 $vminus_s ]
tran 3p 8.5n 0 3p
let ta = -1
let tb = -1
meas tran ta when v(outp)=v(outn) rise=20
meas tran tb when v(outp)=v(outn) rise=50
let fminus = 0
if ta > 0 and tb > ta
  let fminus = 30/(tb - ta)
else
  echo "pump bench: no oscillator period at vctrl - 25 mV"
  set pumpok = 0
end
set fminus_s = "$&fminus"

* vctrl capacitance
* 20 fC into the free node with the clocks stopped, read back before R lets it into C1.
alter rforce resistance=1e12
alter @vrefs[pulse] = [ 0 0 1e-9 30e-12 30e-12 1e-6 2e-6 ]
alter @vdivs[pulse] = [ 0 0 1e-9 30e-12 30e-12 1e-6 2e-6 ]
alter @vpre[pwl] = [ 0 $vdd_s 4e-9 $vdd_s 4.1e-9 0 ]
alter @istep[pulse] = [ 0 200e-6 6e-9 10e-12 10e-12 90e-12 1 ]
save v(vctrl)
tran 3p 8.3n 0 3p
let m0 = -1
let m1 = -1
let m2 = -1
meas tran m0 avg v(vctrl) from=5n to=6n
meas tran m1 avg v(vctrl) from=6.3n to=7.3n
meas tran m2 avg v(vctrl) from=7.3n to=8.3n
let cvctrl = 0
if m0 > 0 and m1 > m0 and m2 > 0
  let vjump = m1 - m0 - (m2 - m1)*0.75
  let cvctrl = 20e-15/vjump
else
  echo "pump bench: the capacitance step did not measure"
  set pumpok = 0
end
set cvctrl_s = "$&cvctrl"

* reference edge to pump current
* div 1 ns late, vctrl held at vmid, oscillator off.
alter @istep[pulse] = [ 0 0 1 10e-12 10e-12 90e-12 1 ]
alter @vpre[pwl] = [ 0 0 1 0 ]
alter vddo dc=0
alter @ven[pwl] = [ 0 $vdd_s 1 $vdd_s ]
alter rforce resistance=1
alter @vforce[pwl] = [ 0 $vmid_s 1 $vmid_s ]
alter @vrefs[pulse] = [ 0 $vdd_s 1e-9 30e-12 30e-12 2.47e-9 5e-9 ]
alter @vdivs[pulse] = [ 0 $vdd_s 2e-9 30e-12 30e-12 2.47e-9 5e-9 ]
save v(ref) i(vpump)
tran 5p 8n 0 5p
let tref_edge = -1
let tpump = -1
meas tran tref_edge when v(ref)=$vmid_s rise=1 td=4n
meas tran tpump when i(vpump)=200e-6 rise=1 td=4n
let dly = 0
if tref_edge > 0 and tpump > tref_edge
  let dly = (tpump - tref_edge)*1e9
else
  echo "pump bench: the reference-to-pump delay did not measure"
  set pumpok = 0
end
set dly_s = "$&dly"

* turn-on
* en rises 1 ns before a reference edge whose div edge is held back 1 ns. The same
* pulse four cycles later, after aligned cycles, is the steady charge.
alter @ven[pwl] = [ 0 0 5e-9 0 5.05e-9 $vdd_s ]
alter @vdivs[pulse] = [ 0 $vdd_s 1e-9 30e-12 30e-12 2.47e-9 5e-9 ]
let vlow = -vdd_v
set vlow_s = "$&vlow"
alter @vdivhold[pwl] = [ 0 0 6e-9 0 6.03e-9 $vlow_s 6.97e-9 $vlow_s 7e-9 0 26e-9 0 26.03e-9 $vlow_s 26.97e-9 $vlow_s 27e-9 0 ]
save i(vpump)
tran 10p 30.5n 0 10p
let qfirst = 0
let qsteady = 0
meas tran qfirst integ i(vpump) from=5.5n to=10.5n
meas tran qsteady integ i(vpump) from=25.5n to=30.5n
let first_pct = 0
if qsteady > 100e-15
  let first_pct = 100*qfirst/qsteady
else
  echo "pump bench: no steady pulse charge in the turn-on run"
  set pumpok = 0
end
set first_s = "$&first_pct"

* CPU time of this ngspice process, from /proc through the shell's parent
shell python3 -c "import os; f = open('/proc/%d/stat' % os.getppid()).read().rsplit(')', 1)[1].split(); s = open('/proc/%s/stat' % f[1]).read(); assert 'ngspice' in s.split(')')[0], 'no ngspice process'; t = s.rsplit(')', 1)[1].split(); print('pump_cpu_s', chr(61), round((int(t[11]) + int(t[12]))/os.sysconf('SC_CLK_TCK'), 1))"

* figures
if $pumpok = 0
  echo "pump bench failed, no figures printed"
  quit 1
end
let kvco = ($fplus_s - $fminus_s)/0.05
let spur = 20*log10(kvco*$amp_s/(2*200e6))
let cpf = $cvctrl_s*1e12
let kmhz = kvco/1e6
let ampuv = $amp_s*1e6
echo "spur_dbc = $&spur"
echo "vctrl_cap_pf = $&cpf"
echo "ref_to_pump_ns = $dly_s"
echo "* kvco_mhz_per_v = $&kmhz at vctrl $vlock_s V"
echo "* vctrl_fundamental_uv = $&ampuv, drift taken out $slope_s V/s"
echo "* static_offset_ps = $offset_s (div late), net charge $q0_s fC a cycle aligned and $qres_s fC at the estimate"
echo "* first_pulse_pct = $first_s of the steady charge, 1 ns after en rises"
echo "* cp_bias_mw = $pcpb_s in the spur run"
.endc
.end
