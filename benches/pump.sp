cooqclk pump bench: pfd, cp, lpf and bias with the oscillator on vctrl
.include spice/coil.sp
.include spice/wires.sp

.param fref=200e6 tref={1/fref} tedge=30p
.param band=16
.param tmax=3p
.option method=trap

* supplies: cp and bias alone on vdd, so their power reads apart; the
* oscillator's own source lets the pump-only runs stop it
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vddc vddc 0 {vdd}
vddo vddo 0 {vdd}

* bench clocks, 30 ps edges through 50 Ohm into kit buffers
vrefs refsrc 0 pulse(0 {vdd} 1n {tedge} {tedge} {tref/2-tedge} {tref})
rrefs refsrc refin 50
xbref ref refin vddc 0 sg13g2_buf_4
vdivs divsrc 0 pulse(0 {vdd} 1n {tedge} {tedge} {tref/2-tedge} {tref})
rdivs divsrc divin 50
xbdiv div divin vddc 0 sg13g2_buf_4

* control pins
vpd pd 0 0
ven en 0 {vdd}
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

* vctrl is held through rforce only in the Kvco and static-current runs
vforce force 0 pwl(0 {vdd/2} 1 {vdd/2})
rforce force vctrl 1e12

* oscillator start-up kick and the charge-step source for the capacitance run
ikick outp outn pulse(0 1m 0.1n 10p 10p 100p 1)
istep 0 vctrl pulse(0 0 1 10p 10p 100p 1)

.control
set num_threads=1
set pumpok = 1

* spur run: free vctrl, clocks aligned; the first edges clear the pfd while preset
* still holds the pump off, and ten cycles are read once the pump bias has settled
save v(vctrl) v(outp) v(outn) v(vdd) i(vdd) i(vpump)
tran 3p 91n 0 3p
let vdd_v = v(vdd)[0]
let vmid_v = vdd_v/2
let vlo_v = 0.3
let vhi_v = vdd_v - 0.3
set vdd_s = "$&vdd_v"
set vmid_s = "$&vmid_v"
set vlo_s = "$&vlo_v"
set vhi_s = "$&vhi_v"
let swing = -1
let vlock = -1
meas tran vlock avg v(vctrl) from=40n to=90n
meas tran swing pp v(outp) from=40n to=90n
meas tran idd_spur avg i(vdd) from=40n to=90n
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

* fundamental of vctrl at fref over whole cycles, after a straight-line fit is taken out
linearize v(vctrl)
let tt = time
let x = v(vctrl)
let w = (tt ge 40n) and (tt lt 90n)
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

* Kvco from two short oscillator runs 25 mV either side of the lock voltage, pump off
alter ven dc=0
alter rforce resistance=1
alter @vforce[pwl] = [ 0 $vplus_s 1 $vplus_s ]
save v(outp) v(outn)
tran 3p 10n 0 3p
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
tran 3p 10n 0 3p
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

* vctrl capacitance: 20 fC into the free node, clocks stopped, read back before R lets it into C1
alter rforce resistance=1e12
alter @vrefs[pulse] = [ 0 0 1e-9 30e-12 30e-12 1e-6 2e-6 ]
alter @vdivs[pulse] = [ 0 0 1e-9 30e-12 30e-12 1e-6 2e-6 ]
alter @vpre[pwl] = [ 0 $vdd_s 4e-9 $vdd_s 4.1e-9 0 ]
alter @istep[pulse] = [ 0 200e-6 6e-9 10e-12 10e-12 90e-12 1 ]
save v(vctrl)
tran 3p 9n 0 3p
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

* reference edge to pump current: div 1 ns late, vctrl held at vmid, oscillator off
alter @istep[pulse] = [ 0 0 1 10e-12 10e-12 90e-12 1 ]
alter @vpre[pwl] = [ 0 0 1 0 ]
alter vddo dc=0
alter ven dc=$vdd_s
alter rforce resistance=1
alter @vforce[pwl] = [ 0 $vmid_s 1 $vmid_s ]
alter @vrefs[pulse] = [ 0 $vdd_s 5e-9 30e-12 30e-12 2.47e-9 5e-9 ]
alter @vdivs[pulse] = [ 0 $vdd_s 6e-9 30e-12 30e-12 2.47e-9 5e-9 ]
save v(ref) i(vpump)
tran 3p 14n 0 3p
let tref_edge = -1
let tpump = -1
meas tran tref_edge when v(ref)=$vmid_s rise=1 td=9n
meas tran tpump when i(vpump)=200e-6 rise=1 td=9n
let dly = 0
if tref_edge > 0 and tpump > tref_edge
  let dly = (tpump - tref_edge)*1e9
else
  echo "pump bench: the reference-to-pump delay did not measure"
  set pumpok = 0
end
set dly_s = "$&dly"

* static currents at 0.3 V, vmid and vdd - 0.3 V; both clocks clear the pfd at 1 ns, then one keeps pumping.
* The idle side drags the dummy node to a rail, which upsets the shared bias for about 20 ns, so the first step dwells longer.
alter @vforce[pwl] = [ 0 $vlo_s 30e-9 $vlo_s 30.5e-9 $vmid_s 45e-9 $vmid_s 45.5e-9 $vhi_s 60e-9 $vhi_s ]
alter @vrefs[pulse] = [ 0 $vdd_s 1e-9 30e-12 30e-12 0.97e-9 2e-9 ]
alter @vdivs[pulse] = [ 0 $vdd_s 1e-9 30e-12 30e-12 0.5e-6 1e-6 ]
save i(vpump)
tran 10p 60n 0 20p
let iup_lo = 0
let iup_mid = 0
let iup_hi = 0
meas tran iup_lo avg i(vpump) from=28n to=30n
meas tran iup_mid avg i(vpump) from=43n to=45n
meas tran iup_hi avg i(vpump) from=58n to=60n
let u0 = 1e6*iup_lo
let u1 = 1e6*iup_mid
let u2 = 1e6*iup_hi
set u0_s = "$&u0"
set u1_s = "$&u1"
set u2_s = "$&u2"
alter @vrefs[pulse] = [ 0 $vdd_s 1e-9 30e-12 30e-12 0.5e-6 1e-6 ]
alter @vdivs[pulse] = [ 0 $vdd_s 1e-9 30e-12 30e-12 0.97e-9 2e-9 ]
tran 10p 60n 0 20p
let idn_lo = 0
let idn_mid = 0
let idn_hi = 0
meas tran idn_lo avg i(vpump) from=28n to=30n
meas tran idn_mid avg i(vpump) from=43n to=45n
meas tran idn_hi avg i(vpump) from=58n to=60n
let d0 = -1e6*idn_lo
let d1 = -1e6*idn_mid
let d2 = -1e6*idn_hi
if $u0_s < 100 or $u1_s < 100 or $u2_s < 100 or d0 < 100 or d1 < 100 or d2 < 100
  echo "pump bench: static pump currents missing or far below 400 uA"
  set pumpok = 0
end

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
echo "* icp_up_ua = $u0_s $u1_s $u2_s at vctrl $vlo_s $vmid_s $vhi_s V"
echo "* icp_dn_ua = $&d0 $&d1 $&d2 at vctrl $vlo_s $vmid_s $vhi_s V"
echo "* cp_bias_mw = $pcpb_s in the spur run"
.endc
.end
