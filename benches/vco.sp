cooqclk vco bench: band map, tuning range and local gain

.include spice/coil.sp
.options method=trap noinit

* supplies
vsup vdd 0 {vdd}
vsupbias vddbias 0 {vdd}
vgnd vss 0 0
vmidsrc vmid 0 {vdd/2}

* tail bias, a 1:10 copy of the tail
xbias vbp vbp vddbias vddbias sg13_lv_pmos w=36u l=0.3u ng=4 ad=6.84p as=9.54p pd=37.52u ps=56.12u
ibias vbp vss 280u

* vvar a fixed 0.5 V above vmid, which centres the varactor's large-signal C-V
* curve on vmid at all three corners
vvarsrc vvar vmid 0.5

* vctrl through the loop filter's series resistor, with C2 on the node
vtune vtune vss 0.6
xrtune vtune vctrl vss rppd w=1e-6 l=3.5e-6 b=0
xcfilter vctrl vss cap_cmim w=22e-6 l=22e-6

* band code
vband0 band0 vss 0
vband1 band1 vss 0
vband2 band2 vss 0
vband3 band3 vss 0
vband4 band4 vss 0

xvco vdd vss outp outn vctrl vvar band0 band1 band2 band3 band4 vbp vco
xcoil outp outn coil

* qdiv clock load stand-in, 100 fF of sg13_lv gate per side
* It stays until xschem/qdiv.sch can be hung on the tank.
xloadp vss outp vss vss sg13_lv_nmos w=17u l=0.5u ng=5 ad=3.74p as=3.74p pd=22.6u ps=22.6u
xloadn vss outn vss vss sg13_lv_nmos w=17u l=0.5u ng=5 ad=3.74p as=3.74p pd=22.6u ps=22.6u

* start-up kick
* A transient has no noise, so a 150 fC differential pulse starts the tank.
ikick outn outp pulse(0 5m 20p 10p 10p 30p 1)

.control
set num_threads=1
save outp outn vdd vmid vvar vctrl xvco.vtail vsup#branch

op
let supply = v(vdd)
let vmidpoint = v(vmid)
set supply = "$&supply"
set vmidpoint = "$&vmidpoint"
let vlow = 0.3
let vhigh = supply - 0.3
set vlow = "$&vlow"
set vhigh = "$&vhigh"
echo "* supply $supply V, vvar $&v(vvar) V, vctrl window $vlow to $vhigh V"
destroy all

* frequency over 20 cycles after 3 ns of start-up
* The sentinels stay negative when a measure fails. A run also fails below 0.3 V of
* differential swing, because a dead tank still rings at its own frequency after the kick.
set failures = 0
set flow = ( )
set fhigh = ( )
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let c = $code
  let bit0 = c - 2*floor(c/2)
  let bit1 = floor(c/2) - 2*floor(c/4)
  let bit2 = floor(c/4) - 2*floor(c/8)
  let bit3 = floor(c/8) - 2*floor(c/16)
  let bit4 = floor(c/16)
  let v0 = bit0*$supply
  let v1 = bit1*$supply
  let v2 = bit2*$supply
  let v3 = bit3*$supply
  let v4 = bit4*$supply
  alter vband0 dc = $&v0
  alter vband1 dc = $&v1
  alter vband2 dc = $&v2
  alter vband3 dc = $&v3
  alter vband4 dc = $&v4
  foreach side 0 1
    if $side eq 0
      alter vtune dc = $vlow
    else
      alter vtune dc = $vhigh
    end
    tran 3p 6.9n 0 3p
    let diff = v(outp) - v(outn)
    let tstart = -1
    let tstop = -1
    meas tran tstart when diff=0 rise=1 td=3n
    meas tran tstop when diff=0 rise=21 td=3n
    let swing = -1
    meas tran swing pp diff from=3n to=6.9n
    if tstart > 0 and tstop > tstart and swing > 0.3
      let f = 20/(tstop - tstart)/1e9
    else
      let f = -1
      set failures = 1
      echo "* code $code, window end $side: no oscillation measured"
    end
    if $side eq 0
      set flow = ( $flow "$&f" )
    else
      set fhigh = ( $fhigh "$&f" )
    end
    destroy all
  end
end

* band map and coverage
compose bandlow values $flow
compose bandhigh values $fhigh
echo "* code  f at vctrl low (GHz)  f at vctrl high (GHz)"
let k = 0
while k < 32
  let low = bandlow[k]
  let high = bandhigh[k]
  echo "* $&k  $&low  $&high"
  let k = k + 1
end
let overlap = 1e9
let k = 0
while k < 31
  let gap = (bandhigh[k + 1] - bandlow[k])*1e3
  if gap < overlap
    let overlap = gap
  end
  let k = k + 1
end

* bands nearest 6.24, 6.4 and 6.56 GHz at mid window
let centre = (bandlow + bandhigh)/2
set kvcobands = ( )
foreach target 6.24 6.4 6.56
  let best = 0
  let k = 0
  while k < 32
    if abs(centre[k] - $target) < abs(centre[best] - $target)
      let best = k
    end
    let k = k + 1
  end
  set kvcobands = ( $kvcobands "$&best" )
end
if $failures eq 0
  let flowest = vecmin(bandlow)
  let fhighest = vecmax(bandhigh)
  echo "f_low_ghz = $&flowest"
  echo "f_high_ghz = $&fhighest"
  echo "overlap_mhz = $&overlap"
end
destroy all

* local gain from two points 25 mV either side
set kvcolist = ( )
echo "* code  vctrl (V)  Kvco (MHz/V)  f (GHz)"
foreach code $kvcobands
  let c = $code
  let bit0 = c - 2*floor(c/2)
  let bit1 = floor(c/2) - 2*floor(c/4)
  let bit2 = floor(c/4) - 2*floor(c/8)
  let bit3 = floor(c/8) - 2*floor(c/16)
  let bit4 = floor(c/16)
  let v0 = bit0*$supply
  let v1 = bit1*$supply
  let v2 = bit2*$supply
  let v3 = bit3*$supply
  let v4 = bit4*$supply
  alter vband0 dc = $&v0
  alter vband1 dc = $&v1
  alter vband2 dc = $&v2
  alter vband3 dc = $&v3
  alter vband4 dc = $&v4
  foreach offset -0.15 0 0.15
    set fpair = ( )
    foreach step -0.025 0.025
      let vc = $vmidpoint + $offset + $step
      alter vtune dc = $&vc
      tran 3p 6.9n 0 3p
      let diff = v(outp) - v(outn)
      let tstart = -1
      let tstop = -1
      meas tran tstart when diff=0 rise=1 td=3n
      meas tran tstop when diff=0 rise=21 td=3n
      let swing = -1
      meas tran swing pp diff from=3n to=6.9n
      if tstart > 0 and tstop > tstart and swing > 0.3
        let f = 20/(tstop - tstart)/1e9
      else
        let f = -1
        set failures = 1
        echo "* code $code, vctrl $&vc: no oscillation measured"
      end
      if $offset eq 0 and $step eq 0.025
        let vdsmeas = -1
        let imeas = 1
        meas tran vdsmeas avg v(xvco.vtail) from=3n to=6.9n
        meas tran imeas avg i(vsup) from=3n to=6.9n
        let cmmeas = -1
        let swingmeas = -1
        meas tran cmmeas avg v(outp) from=3n to=6.9n
        meas tran swingmeas pp v(outp) from=3n to=6.9n
        let vdstail = $supply - vdsmeas
        let icore = -imeas*1e3
        set tailvds = "$&vdstail"
        set corecurrent = "$&icore"
        let pcore = icore*$supply
        set corepower = "$&pcore"
        set tankcm = "$&cmmeas"
        set tankswing = "$&swingmeas"
      end
      set fpair = ( $fpair "$&f" )
      destroy all
    end
    compose pair values $fpair
    let kvco = (pair[1] - pair[0])/0.05*1e3
    let fcentre = (pair[0] + pair[1])/2
    let vcentre = $vmidpoint + $offset
    echo "* $code  $&vcentre  $&kvco  $&fcentre"
    set kvcolist = ( $kvcolist "$&kvco" )
    destroy all
  end
end

compose gains values $kvcolist
if $failures eq 0
  let kvcolock = gains[4]
  echo "kvco_mhz_per_v = $&kvcolock"
  let kvcolowest = vecmin(gains)
  let kvcohighest = vecmax(gains)
  echo "kvco_min_mhz_per_v = $&kvcolowest"
  echo "kvco_max_mhz_per_v = $&kvcohighest"
  echo "tail_vds_v = $tailvds"
  echo "vco_current_ma = $corecurrent"
  echo "vco_power_mw = $corepower"
  echo "tank_cm_v = $tankcm"
  echo "tank_swing_vpp = $tankswing"
end
shell exec python3 -c "import os; t = open('/proc/%d/stat' % os.getppid()).read().rsplit(')', 1)[1].split(); print(); print('vco_cpu_s', '=', (int(t[11]) + int(t[12])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end
