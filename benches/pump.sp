cooqclk pump bench: pfd, cp, lpf and bias with the oscillator and divider on vctrl
.include spice/coil.sp
.include spice/wires.sp

.param fref=200e6 tref={1/fref} tedge=30p
.option method=trap

* supplies
* cp and bias alone on vdd, so their power reads apart. The oscillator and divider
* have their own source, so the pump-only runs can stop them.
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vddc vddc 0 {vdd}
vddo vddo 0 {vdd}

* reference, 30 ps edges through 100 Ohm as in the loop bench
vrefs refsrc 0 pulse(0 {vdd} 1 {tedge} {tedge} {tref/2-tedge} {tref})
rrefs refsrc ref 100

* div from the tspc_div16 output driver and its wire, so the pfd sees the real edge
vdivs divsrc 0 pulse(0 {vdd} 1 {tedge} {tedge} {tref/2-tedge} {tref})
rdivs divsrc divin 50
xbdiv div divin vddc 0 sg13g2_buf_2
xwdiv 0 div 0 0 0 0 0 wires_div

* control pins
vpd pd 0 0
ven en 0 0
vpre preset 0 0
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vb3 band3 0 0
vb4 band4 0 0

* blocks under test
xpfd vddd 0 ref div up upb dn dnb wide pfd
xcp vdd 0 up upb dn dnb icp en preset vmid vcp cp
vpump vcp vctrl 0
xlpf vctrl 0 lpf
xbias vdd 0 pd icpbias vbp vbn vmid vvar bias
vicp icpbias icp 0
xvco vddo 0 outp outn vcovctrl vvar band0 band1 band2 band3 band4 vbp vco
vleak vctrl vcovctrl 0
xcoil outp outn coil

* divider on the tank, trims at mid code, 200 fF spine on each phase
vtrim trim 0 {vdd}
xqdiv vddo 0 outp outn vbn 0 0 0 0 0 trim 0 0 0 0 0 trim 0 0 0 0 0 trim ck_i ck_q ck_ib ck_qb qdiv
cspi ck_i 0 200f
cspq ck_q 0 200f
cspib ck_ib 0 200f
cspqb ck_qb 0 200f

* wire loads
xwvco 0 outp outn vctrl vvar vbp band0 band1 band2 band3 band4 wires_vco
xwqdiv 0 vbn ck_i ck_q ck_ib ck_qb wires_qdiv
xwpump 0 ref up upb dn dnb wide icp vmid en preset pd wires_pump

* vctrl hold
* A conductance of 1 S to vforce, on while vhold is 1. The free runs drop it 1 ns
* into the transient, so vctrl and the filter start at the hold voltage and then
* move on the pump alone.
vforce force 0 0.6
vhold hold 0 1
bhold vctrl 0 i = v(hold) * (v(vctrl) - v(force))

* static currents
* A second pump with the switch inputs held through 1 kOhm, because the pfd cannot
* hold one side on in an operating point. It takes the bias current that the
* first pump draws, and stays unpowered outside its operating points.
vsup sup 0 0
vdcup dcupsrc 0 0
rdcup dcupsrc dcup 1k
vdcupb dcupbsrc 0 0
rdcupb dcupbsrc dcupb 1k
vdcdn dcdnsrc 0 0
rdcdn dcdnsrc dcdn 1k
vdcdnb dcdnbsrc 0 0
rdcdnb dcdnbsrc dcdnb 1k
idcicp sup dcicp 0
xcpdc sup 0 dcup dcupb dcdn dcdnb dcicp sup 0 dcvmid dcvctrl cp
vdcvmid dcvmid 0 0.6
vdcvctrl dcvctrl 0 0.6

* oscillator start-up kick and the charge step for the capacitance reading
ikick outp outn pulse(0 1m 0.1n 10p 10p 100p 1)
istep 0 vctrl pulse(0 0 1 10p 10p 100p 1)

.control
set num_threads=1
set pumpok = 1
let vdd_v = @vdd[dc]
let icpin = 0
let vmid_v = vdd_v/2
let vhalf_v = vdd_v/2
set vdd_s = "$&vdd_v"
set vhalf_s = "$&vhalf_v"
let target = 32*200e6
let vtop = vdd_v - 0.3
let vstep = vtop - 0.3

* results kept across analyses
* Vectors made before the first analysis live in the const plot, which every
* later plot can read and assign.
let vsecond = 0
let nruns = 0
let kvco = 0
let vlock = 0
let iup = 0
let idn = 0
let icp = 0
let mismatch = 0
let iwinmin = 0
let iwinmax = 0
let skew1 = 0
let q1 = 0
let guess = 0
let divstart = 0
let skew2 = 0
let q2 = 0
let ileak = 0
let offset = 0
let amp = 0
let slope = 0
let cvctrl = 0
let dly = 0
let vlock_run = 0
let idd_lock = 0
let w0 = 0
let w1 = 0
let cosc = 0

* band nearest 6.4 GHz and the lock voltage
* Pump off, clocks stopped, vctrl held. Each run reads 10 tank periods after
* 1.8 ns of start-up. Band 16 at vmid and 0.1 V towards the target give the
* gain. A band step of 35 MHz, then the step between the bands run, points to at
* most two more bands at vmid.
let run = 0
let band = 16
let best = 16
let fa = 0
let fbest = 0
let fnow = 0
let step = 35e6
let tried = 16
let b = 0
let v0 = 0
let v1 = 0
let v2 = 0
let v3 = 0
let v4 = 0
let vset = vmid_v
let next = 16
let ta = -1
let tb = -1
while run < 5
  let b = band
  let v0 = vdd_v*(b - 2*floor(b/2))
  let v1 = vdd_v*(floor(b/2) - 2*floor(b/4))
  let v2 = vdd_v*(floor(b/4) - 2*floor(b/8))
  let v3 = vdd_v*(floor(b/8) - 2*floor(b/16))
  let v4 = vdd_v*floor(b/16)
  alter vb0 dc=$&v0
  alter vb1 dc=$&v1
  alter vb2 dc=$&v2
  alter vb3 dc=$&v3
  alter vb4 dc=$&v4
  alter vforce dc=$&vset
  save v(outp) v(outn)
  tran 3p 3.6n 0 3p
  let ta = -1
  let tb = -1
  meas tran ta when v(outp)=v(outn) rise=12
  meas tran tb when v(outp)=v(outn) rise=22
  if ta > 0 and tb > ta
    let fnow = 10/(tb - ta)
  else
    echo "pump bench: no tank period on band $&b at $&vset V"
    set pumpok = 0
    break
  end
  if run = 0
    let fa = fnow
    let fbest = fnow
    let vsecond = vmid_v + 0.1
    if fa > target
      let vsecond = vmid_v - 0.1
    end
    let vset = vsecond
  end
  if run = 1
    let kvco = (fnow - fa)/(vsecond - vmid_v)
    let vset = vmid_v
  end
  if run > 1
    let step = abs(fnow - fa)/abs(band - 16)
    if step < 5e6
      let step = 35e6
    end
    if abs(fnow - target) < abs(fbest - target)
      let best = band
      let fbest = fnow
    end
  end
  let next = best + floor((fbest - target)/step + 0.5)
  if next < 0
    let next = 0
  end
  if next > 31
    let next = 31
  end
  if run > 0 and (next = best or next = tried)
    break
  end
  if run > 0
    let tried = band
    let band = next
  end
  let run = run + 1
end
let band = best
if kvco > 20e6
  let vlock = vmid_v + (target - fbest)/kvco
else
  echo "pump bench: tank frequency does not rise with vctrl"
  set pumpok = 0
end
if vlock < 0.3 or vlock > vdd_v - 0.3
  echo "pump bench: lock voltage $&vlock V outside the vctrl window"
  set pumpok = 0
  let vlock = vmid_v
end
set vlock_s = "$&vlock"
let b = band
let v0 = vdd_v*(b - 2*floor(b/2))
let v1 = vdd_v*(floor(b/2) - 2*floor(b/4))
let v2 = vdd_v*(floor(b/4) - 2*floor(b/8))
let v3 = vdd_v*(floor(b/8) - 2*floor(b/16))
let v4 = vdd_v*floor(b/16)
alter vb0 dc=$&v0
alter vb1 dc=$&v1
alter vb2 dc=$&v2
alter vb3 dc=$&v3
alter vb4 dc=$&v4
let nruns = run + 1

* static currents at the lock voltage
* Each side alone into vctrl, then at both ends of the vctrl window. The tank is
* unpowered here, because its balance point slows every operating point.
alter vddo dc=0
save i(vicp)
op
let icpin = i(vicp)
set icp_s = "$&icpin"
alter vsup dc=$vdd_s
alter idcicp dc=$icp_s
alter vdcvmid dc=$&vmid_v
alter vdcvctrl dc=$vlock_s
alter vdcup dc=$vdd_s
alter vdcupb dc=0
alter vdcdn dc=0
alter vdcdnb dc=$vdd_s
save i(vdcvctrl)
op
let iup = i(vdcvctrl)
dc vdcvctrl 0.3 $&vtop $&vstep
let iwinmin = vecmin(i(vdcvctrl))
let iwinmax = vecmax(i(vdcvctrl))
alter vdcvctrl dc=$vlock_s
alter vdcup dc=0
alter vdcupb dc=$vdd_s
alter vdcdn dc=$vdd_s
alter vdcdnb dc=0
op
let idn = -i(vdcvctrl)
dc vdcvctrl 0.3 $&vtop $&vstep
let imin = vecmin(-i(vdcvctrl))
let imax = vecmax(-i(vdcvctrl))
if imin < iwinmin
  let iwinmin = imin
end
if imax > iwinmax
  let iwinmax = imax
end
let icp = (iup + idn)/2
let mismatch = 100*(iup - idn)/icp
alter vsup dc=0
alter idcicp dc=0
alter vdcdn dc=0
alter vdcdnb dc=0
alter vdcupb dc=0
if icp < 200e-6
  echo "pump bench: pump current below 200 uA"
  set pumpok = 0
  let icp = 400e-6
end

* pump-only run
* Oscillator off, vctrl free from 1 ns on. The div source leads by about the
* buffer's delay, and the net charge of the third cycle gives a first offset
* along the pump current.
alter ven dc=$vdd_s
alter vforce dc=$vlock_s
alter @vhold[pwl] = [ 0 1 1e-9 1 1.01e-9 0 ]
alter @vrefs[pulse] = [ 0 $vdd_s 2e-9 30e-12 30e-12 2.47e-9 5e-9 ]
alter @vdivs[pulse] = [ 0 $vdd_s 1.92e-9 30e-12 30e-12 2.47e-9 5e-9 ]
save v(ref) v(div) i(vpump)
tran 10p 16.6n 0 10p
let tr1 = 0
let td1 = 0
let q1m = 0
meas tran tr1 when v(ref)=$vhalf_s rise=3
meas tran td1 when v(div)=$vhalf_s rise=3
let skew1 = td1 - tr1
let w0 = tr1 - 0.5e-9
let w1 = tr1 + 4.5e-9
meas tran q1m avg i(vpump) from=$&w0 to=$&w1
let q1 = q1m*(w1 - w0)
let guess = skew1 - q1/icp
let divstart = 1.92e-9 + guess - skew1
set divstart_s = "$&divstart"

* lock run
* Oscillator on, vctrl free at the first offset. The fourth cycle is read, then
* the clocks stop and a 20 fC step reads the capacitance on vctrl. The 8 ps step
* is coarse for the tank's frequency but not for the charge that is read here.
* The varactor gates settle for about 15 ns after the tank starts, and pass
* charge into vctrl meanwhile, so an earlier window would read a leak that the
* locked loop never sees. The oscillator's own share of the step gives its
* capacitance, which takes the charge of the drift of vctrl out of the leak.
alter vddo dc=$vdd_s
alter @vrefs[pulse] = [ 0 $vdd_s 2e-9 30e-12 30e-12 2.47e-9 5e-9 4 ]
alter @vdivs[pulse] = [ 0 $vdd_s $divstart_s 30e-12 30e-12 2.47e-9 5e-9 4 ]
alter @istep[pulse] = [ 0 200e-6 22e-9 10e-12 10e-12 90e-12 1 ]
save v(ref) v(div) v(vctrl) v(outp) v(outn) i(vpump) i(vleak) i(vdd)
tran 8p 24.3n 0 8p
let tr2 = 0
let td2 = 0
meas tran tr2 when v(ref)=$vhalf_s rise=4
meas tran td2 when v(div)=$vhalf_s rise=4
let skew2 = td2 - tr2
let w0 = tr2 - 0.5e-9
let w1 = tr2 + 4.5e-9
let c0 = 0
let c1 = 0
meas tran c0 when v(outp)=v(outn) rise=1 td=$&w0
meas tran c1 when v(outp)=v(outn) rise=1 td=$&w1
* Charges are read as averages over the window. meas integ gave charges of the
* tank's fast current on vctrl that were wrong by several fC against the averages.
let q2m = 0
let ql = 0
meas tran q2m avg i(vpump) from=$&w0 to=$&w1
meas tran ql avg i(vleak) from=$&c0 to=$&c1
let va = 0
let vb = 0
let s0 = 0
let s1 = 0
let ja = 0
let jb = 0
let qs = 0
meas tran va find v(vctrl) at=$&c0
meas tran vb find v(vctrl) at=$&c1
meas tran s0 when v(outp)=v(outn) rise=1 td=21.85n
meas tran s1 when v(outp)=v(outn) rise=1 td=22.25n
meas tran ja find v(vctrl) at=$&s0
meas tran jb find v(vctrl) at=$&s1
meas tran qs avg i(vleak) from=$&s0 to=$&s1
let cosc = 0
if jb > ja
  let cosc = qs*(s1 - s0)/(jb - ja)
end
let ileak = ql - cosc*(vb - va)/(c1 - c0)
let q2 = q2m*(w1 - w0)
let offset = skew2 - (q2 - ileak*5e-9)/icp
let vlr = 0
let swing = 0
let iddm = 0
meas tran vlr avg v(vctrl) from=$&w0 to=$&w1
meas tran swing pp v(outp) from=$&w0 to=$&w1
meas tran iddm avg i(vdd) from=$&w0 to=$&w1
let vlock_run = vlr
let idd_lock = iddm
if swing < 0.2
  echo "pump bench: the oscillator is not running in the lock run"
  set pumpok = 0
end

* capacitance from the charge step
let m0 = -1
let m1 = -1
let m2 = -1
meas tran m0 avg v(vctrl) from=21n to=22n
meas tran m1 avg v(vctrl) from=22.3n to=23.3n
meas tran m2 avg v(vctrl) from=23.3n to=24.3n
let cvctrl = 0
if m1 > m0
  let vjump = m1 - m0 - (m2 - m1)*0.75
  let cvctrl = 20e-15/vjump
else
  echo "pump bench: the capacitance step did not measure"
  set pumpok = 0
end

* fundamental at fref over the fourth cycle, drift taken out
linearize v(vctrl)
let tt = time
let x = v(vctrl)
let w = (tt ge w0) and (tt lt w1)
let nw = mean(w)
let mt = mean(w*tt)/nw
let mx = mean(w*x)/nw
let slope = (mean(w*tt*x)/nw - mt*mx)/(mean(w*tt*tt)/nw - mt*mt)
let r = x - mx - slope*(tt - mt)
let wr = 2*pi*200e6
let cc = 2*mean(w*r*cos(wr*tt))/nw
let ss = 2*mean(w*r*sin(wr*tt))/nw
let amp = sqrt(cc*cc + ss*ss)

* reference edge to pump current
* Oscillator off, vctrl held, div 1 ns late.
alter vddo dc=0
alter @vhold[pwl] = [ 0 1 1 1 ]
alter @istep[pulse] = [ 0 0 1 10e-12 10e-12 90e-12 1 ]
alter @vrefs[pulse] = [ 0 $vdd_s 1e-9 30e-12 30e-12 2.47e-9 5e-9 ]
alter @vdivs[pulse] = [ 0 $vdd_s 2e-9 30e-12 30e-12 2.47e-9 5e-9 ]
save v(ref) i(vpump)
tran 5p 7.5n 0 5p
let tref_edge = -1
let tpump = -1
meas tran tref_edge when v(ref)=$vhalf_s rise=2
meas tran tpump when i(vpump)=200e-6 rise=1 td=5.9n
if tref_edge > 0 and tpump > tref_edge
  let dly = (tpump - tref_edge)*1e9
else
  echo "pump bench: the reference-to-pump delay did not measure"
  set pumpok = 0
end

* CPU time of this ngspice process, from /proc through the shell's parent
shell python3 -c "import os; f = open('/proc/%d/stat' % os.getppid()).read().rsplit(')', 1)[1].split(); s = open('/proc/%s/stat' % f[1]).read(); assert 'ngspice' in s.split(')')[0], 'no ngspice process'; t = s.rsplit(')', 1)[1].split(); print('pump_cpu_s', chr(61), round((int(t[11]) + int(t[12]))/os.sysconf('SC_CLK_TCK'), 1))"

* figures
if $pumpok = 0
  echo "pump bench failed, no figures printed"
  quit 1
end
let spur = 20*log10(kvco*amp/(2*200e6))
let cpf = cvctrl*1e12
let mis_abs = abs(mismatch)
let leak_ua = -ileak*1e6
let leak_abs = abs(leak_ua)
let offset_ps = offset*1e12
let offset_abs = abs(offset_ps)
echo "cp_mismatch_pct = $&mis_abs"
echo "vctrl_leak_ua = $&leak_abs"
echo "static_offset_ps = $&offset_abs"
echo "spur_dbc = $&spur"
echo "vctrl_cap_pf = $&cpf"
echo "ref_to_pump_ns = $&dly"
let iup_ua = iup*1e6
let idn_ua = idn*1e6
let kmhz = kvco/1e6
let imin_ua = iwinmin*1e6
let imax_ua = iwinmax*1e6
let first_ps = guess*1e12
let skew2_ps = skew2*1e12
let q2_fc = q2*1e15
let pcpb = -idd_lock*vdd_v*1e3
echo "* band $&band after $&nruns tank runs, lock voltage $vlock_s V, kvco_mhz_per_v = $&kmhz, vctrl $&vlock_run V in the lock run"
echo "* cp_bias_mw = $&pcpb in the lock run"
echo "* cp_mismatch_signed_pct = $&mismatch (up $&iup_ua uA, down $&idn_ua uA at the lock voltage)"
let icpin_ua = icpin*1e6
echo "* pump current over vctrl 0.3 V to vdd - 0.3 V: $&imin_ua to $&imax_ua uA, from $&icpin_ua uA of bias current"
let cosc_pf = cosc*1e12
echo "* vctrl_leak_signed_ua = $&leak_ua (positive flows into vctrl), drift through the oscillator's $&cosc_pf pF taken out"
echo "* static_offset_signed_ps = $&offset_ps (div minus ref at the pfd pins), first estimate $&first_ps ps, lock run at $&skew2_ps ps with $&q2_fc fC a cycle"
.endc
.end
