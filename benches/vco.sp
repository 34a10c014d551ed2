cooqclk vco bench: band map, tuning gain and drift with the divider on the tank

.include spice/coil.sp
.include spice/wires.sp
.options method=trap noinit reltol=2e-3

* time step, read back through vstep (--at tstep=0.75p for the warping check)
.param tstep=3p
vstep step 0 {tstep}

* supplies, the oscillator core alone on vsup
* The divider and its loads power up with the tank. Their flip-flops see a mid-rail clock
* at DC and leave the operating point with no clear solution if they start powered.
vsup vdd 0 {vdd}
vsupdiv vdd_div 0 pwl(0 0 0.5n {vdd})
vsupload vdd_load 0 pwl(0 0 0.5n {vdd})
vsupbias vdd_bias 0 {vdd}
vgnd vss 0 0
vpd pd vss 0

* bias cell, with the pump's reference input on icp
xbias vdd_bias vss pd icp vbp vbn vmid vvar bias
xrpump icp pump_nbias vss rppd w=1e-6 l=5.15e-6 b=0
xmpump2 pump_nbias icp pump_nref vss sg13_lv_nmos w=32u l=0.5u ng=4 ad=5.44p as=8.16p pd=1.36u ps=34.04u
xmpump1 pump_nref pump_nbias vss vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=2.72p as=4.08p pd=1.36u ps=18.04u

* vctrl through the loop filter's series resistor, with C2 on the node
vtune vtune vss pwl(0 0.3 1 0.3)
xrtune vtune vctrl vss rppd w=1e-6 l=3.5e-6 b=0
xcfilter vctrl vss cap_cmim w=22e-6 l=22e-6

* band bits from logic drivers, stepped in time by the control block
vband0 band0_drive vss pwl(0 0 1 0)
vband1 band1_drive vss pwl(0 0 1 0)
vband2 band2_drive vss pwl(0 0 1 0)
vband3 band3_drive vss pwl(0 0 1 0)
vband4 band4_drive vss pwl(0 0 1 0)
rband0 band0_drive band0 200
rband1 band1_drive band1 200
rband2 band2_drive band2 200
rband3 band3_drive band3 200
rband4 band4_drive band4 200

xvco vdd vss outp outn vctrl vvar band0 band1 band2 band3 band4 vbp vco
xcoil outp outn coil

* divider on the tank, trims at mid code
xqdiv vdd_div vss outp outn vbn vss vss vss vss vss vdd_div vss vss vss vss vss vdd_div
+ vss vss vss vss vss vdd_div ck_i ck_q ck_ib ck_qb qdiv

* spine loads, and the clock inputs of the feedback divider's first stage on every phase
* The four tspc_div2 clock devices stand in for the whole stage. They cost a sixth of the
* run's time as full stages and move the tank by under 1 kHz.
.subckt tspc_div2_clock vdd vss clk
xm2 vdd clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.1p pd=1.68u ps=0.4u
xm4 vdd clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xm6 vss clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.2p as=0.34p pd=0.4u ps=2.68u
xm8 vss clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.12p pd=1.88u ps=0.4u
.ends
cspine_i ck_i vss 200f
cspine_q ck_q vss 200f
cspine_ib ck_ib vss 200f
cspine_qb ck_qb vss 200f
xload_i vdd_load vss ck_i tspc_div2_clock
xload_q vdd_load vss ck_q tspc_div2_clock
xload_ib vdd_load vss ck_ib tspc_div2_clock
xload_qb vdd_load vss ck_qb tspc_div2_clock

* wire loads
xwvco vss outp outn vctrl vvar vbp band0 band1 band2 band3 band4 wires_vco
xwpump vss vss vss vss vss vss vss icp vmid vss vss pd wires_pump

* start-up kick
* A transient has no noise, so a 150 fC differential pulse starts the tank.
ikick outn outp pulse(0 5m 20p 10p 10p 30p 1)

.control
set num_threads=1
save outp outn vtune vctrl vmid vvar xvco.vtail xvco.gatep xvco.gaten vsup#branch

let supply = @vsup[dc]
let timestep = @vstep[dc]
let vlow = 0.3
let vhigh = supply - 0.3
let vmid_guess = supply/2
set failures = 0

* map schedule
* Six passes of 16 codes in Gray order, so every step flips one bank bit: codes 0 to 15
* and then 16 to 31, at vlow, vmid and vhigh in turn. A step waits by the bit it flips,
* and its last 0.5 ns are the reading. Turning a bit off takes longer, because its bank
* node climbs back to vdd through its pull, and the larger bits kick the varactor gates
* harder.
* A large bit leaves a tail of several MHz for some nanoseconds after it flips, while the
* varactor gates relax. Every code is reached the same way at all three levels, so the
* tail shifts its three readings alike and the reach from vmid keeps clear of it. The
* steps between neighbouring codes do carry it, so bits 2 to 4 wait 3.5 to 6 ns. With
* waits of 1 to 3.5 ns, the codes just after them read up to 5 MHz off a fit of the bank
* at ss_hot. Codes reached by turning bit 1 off still read 2 to 3 MHz low, and 1.2 ns in
* place of 0.7 ns does not change that.
* vctrl and the varactor gates take about 8 ns to follow a level change to within 1 MHz,
* because the gates relax through their 6 kOhm feeds, so the passes change level only
* twice.
let dwellon = vector(5)
let dwellon[0] = 0.75e-9
let dwellon[1] = 0.75e-9
let dwellon[2] = 3.5e-9
let dwellon[3] = 4e-9
let dwellon[4] = 5e-9
let dwelloff = vector(5)
let dwelloff[0] = 0.7e-9
let dwelloff[1] = 0.7e-9
let dwelloff[2] = 3.5e-9
let dwelloff[3] = 4.5e-9
let dwelloff[4] = 6e-9
let start_time = 5e-9
let level_time = 8e-9
let edge = 50e-12
let passlevel = 0*vector(6)
let passlevel[2] = 1
let passlevel[3] = 1
let passlevel[4] = 2
let passlevel[5] = 2
let passhalf = 0*vector(6)
let passhalf[1] = 1
let passhalf[3] = 1
let passhalf[5] = 1
let mapcode = vector(96)
let maplevel = vector(96)
let mapend = vector(96)
let n = 0
let previous = 0
let previouslevel = 0
let now = 0
while n < 96
  let pass = floor(n/16)
  let j = n - 16*pass
  let k = j
  if pass - 2*floor(pass/2) = 1
    let k = 15 - j
  end
  let b0 = k - 2*floor(k/2)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b2 = floor(k/4) - 2*floor(k/8)
  let b3 = floor(k/8)
  let code = abs(b0 - b1) + 2*abs(b1 - b2) + 4*abs(b2 - b3) + 8*b3
  let code = code + 16*passhalf[pass]
  let level = passlevel[pass]
  let wait = start_time
  if n > 0
    let wait = 0
    if level <> previouslevel
      let wait = level_time
    end
    let bit = 0
    while bit < 5
      let weight = 2^bit
      let newbit = floor(code/weight) - 2*floor(code/(2*weight))
      let oldbit = floor(previous/weight) - 2*floor(previous/(2*weight))
      if newbit > oldbit and dwellon[bit] > wait
        let wait = dwellon[bit]
      end
      if newbit < oldbit and dwelloff[bit] > wait
        let wait = dwelloff[bit]
      end
      let bit = bit + 1
    end
  end
  let now = now + wait
  let mapcode[n] = code
  let maplevel[n] = level
  let mapend[n] = now
  let previous = code
  let previouslevel = level
  let n = n + 1
end
let mapstop = now

* drive waveforms for the map
let levelvolts = vector(3)
let levelvolts[0] = vlow
let levelvolts[1] = vmid_guess
let levelvolts[2] = vhigh
set tunepoints = ( 0 "$&vlow" )
set bitpoints0 = ( 0 0 )
set bitpoints1 = ( 0 0 )
set bitpoints2 = ( 0 0 )
set bitpoints3 = ( 0 0 )
set bitpoints4 = ( 0 0 )
let n = 1
while n < 96
  let change = mapend[n - 1]
  let after = change + edge
  if maplevel[n] <> maplevel[n - 1]
    let before = levelvolts[maplevel[n - 1]]
    let next = levelvolts[maplevel[n]]
    set tunepoints = ( $tunepoints "$&change" "$&before" "$&after" "$&next" )
  end
  let old = mapcode[n - 1]
  let new = mapcode[n]
  let oldbit = old - 2*floor(old/2)
  let newbit = new - 2*floor(new/2)
  if oldbit <> newbit
    let before = oldbit*supply
    let next = newbit*supply
    set bitpoints0 = ( $bitpoints0 "$&change" "$&before" "$&after" "$&next" )
  end
  let oldbit = floor(old/2) - 2*floor(old/4)
  let newbit = floor(new/2) - 2*floor(new/4)
  if oldbit <> newbit
    let before = oldbit*supply
    let next = newbit*supply
    set bitpoints1 = ( $bitpoints1 "$&change" "$&before" "$&after" "$&next" )
  end
  let oldbit = floor(old/4) - 2*floor(old/8)
  let newbit = floor(new/4) - 2*floor(new/8)
  if oldbit <> newbit
    let before = oldbit*supply
    let next = newbit*supply
    set bitpoints2 = ( $bitpoints2 "$&change" "$&before" "$&after" "$&next" )
  end
  let oldbit = floor(old/8) - 2*floor(old/16)
  let newbit = floor(new/8) - 2*floor(new/16)
  if oldbit <> newbit
    let before = oldbit*supply
    let next = newbit*supply
    set bitpoints3 = ( $bitpoints3 "$&change" "$&before" "$&after" "$&next" )
  end
  let oldbit = floor(old/16)
  let newbit = floor(new/16)
  if oldbit <> newbit
    let before = oldbit*supply
    let next = newbit*supply
    set bitpoints4 = ( $bitpoints4 "$&change" "$&before" "$&after" "$&next" )
  end
  let n = n + 1
end
compose tunewave values $tunepoints
compose bitwave0 values $bitpoints0
compose bitwave1 values $bitpoints1
compose bitwave2 values $bitpoints2
compose bitwave3 values $bitpoints3
compose bitwave4 values $bitpoints4
alter @vtune[pwl] = tunewave
alter @vband0[pwl] = bitwave0
alter @vband1[pwl] = bitwave1
alter @vband2[pwl] = bitwave2
alter @vband3[pwl] = bitwave3
alter @vband4[pwl] = bitwave4

* The vmid guess only sets the middle passes. The bias cell's own vmid is read at the
* first stop, and the gain runs after the map use it.
let sweep = 4e-9
let hold = 0.4e-9
let bandwait = 2.5e-9
let span = 0.26
let total = mapstop + 3*(bandwait + 2*sweep + 2*hold)
stop when time > $&mapstop
tran $&timestep $&total 0 $&timestep
delete all
set mainplot = $curplot

* trapezoidal warping
* Trap reads a tank slow by w^2 sum(h^3)/(12 sum(h)) over the steps of the reading's
* window. The sums run over the run's own steps, because ngspice cuts them at every edge.
let last = length(time) - 1
let stepstart = time[0, last - 1]
let stepend = time[1, last]
let stepsize = stepend - stepstart
let stepcube = stepsize*stepsize*stepsize
let warpmost = 0

let midpoint = v(vmid)[length(v(vmid)) - 1]
let varnow = v(vvar)[length(v(vvar)) - 1]
echo "* supply $&supply V, vmid $&midpoint V, vvar $&varnow V, vctrl window $&vlow to $&vhigh V"

* frequency at the end of each map step
* Two periods between interpolated rising zero crossings of the tank. The change from
* the first period to the second shows how far the step had settled.
* meas keeps seven digits of a crossing time, which is 0.1 ps late in the run and 2 MHz
* on two periods, so the periods are taken as trig-targ spans.
let diff = v(outp) - v(outn)
let mapfreq = vector(96)
let mapvctrl = vector(96)
let settle = 0
let n = 0
while n < 96
  let window = mapend[n] - 0.5e-9
  let t1 = -1
  let onespan = -1
  let twospan = -1
  meas tran t1 when diff=0 rise=1 td=$&window
  meas tran onespan trig diff val=0 rise=1 td=$&window targ diff val=0 rise=2 td=$&window
  meas tran twospan trig diff val=0 rise=1 td=$&window targ diff val=0 rise=3 td=$&window
  let t3 = t1 + twospan
  let vc = -1
  if twospan > 0 and t1 > 0
    meas tran vc avg v(vctrl) from=$&t1 to=$&t3
  end
  if t1 > 0 and onespan > 0 and twospan > onespan and t3 < mapend[n]
    let inside = (stepstart ge t1)*(stepend le t3)
    let fread = 2/twospan
    let warp = (2*pi*fread)^2*mean(inside*stepcube)/(12*mean(inside*stepsize))
    let mapfreq[n] = fread/(1 - warp)
    if mapfreq[n] - fread > warpmost
      let warpmost = mapfreq[n] - fread
    end
    let mapvctrl[n] = vc
    let drift = abs(1/(twospan - onespan) - 1/onespan)
    if drift > settle
      let settle = drift
    end
  else
    let mapfreq[n] = -1
    set failures = 1
    let code = mapcode[n]
    echo "* map step $&n, code $&code: no oscillation measured"
  end
  let n = n + 1
end

* band map
* ngspice's vector(n) counts 0 to n - 1, so a missed entry must not pass for a band
let bandlow = 0*vector(32) - 1
let bandmid = 0*vector(32) - 1
let bandhigh = 0*vector(32) - 1
let n = 0
while n < 96
  let code = mapcode[n]
  if maplevel[n] = 0
    let bandlow[code] = mapfreq[n]/1e9
  end
  if maplevel[n] = 1
    let bandmid[code] = mapfreq[n]/1e9
  end
  if maplevel[n] = 2
    let bandhigh[code] = mapfreq[n]/1e9
  end
  let n = n + 1
end
echo "* code  f at vctrl low (GHz)  f at vctrl high (GHz)"
let k = 0
while k < 32
  let low = bandlow[k]
  let high = bandhigh[k]
  echo "* $&k  $&low  $&high"
  let k = k + 1
end
echo "* code  f at vmid (GHz)"
let k = 0
while k < 32
  let middle = bandmid[k]
  echo "* $&k  $&middle"
  let k = k + 1
end
let settlemhz = settle/1e6
echo "* largest change between the two periods of a map step's reading: $&settlemhz MHz"

* overlap, reach of the window from vmid, widest band step
let overlap = 1e9
let reach = 1e9
let widest = 0
let k = 0
while k < 32
  let up = (bandhigh[k] - bandmid[k])*1e3
  let down = (bandmid[k] - bandlow[k])*1e3
  if up < reach
    let reach = up
  end
  if down < reach
    let reach = down
  end
  if k < 31
    let gap = (bandhigh[k + 1] - bandlow[k])*1e3
    if gap < overlap
      let overlap = gap
    end
    let stepsize = abs(bandmid[k] - bandmid[k + 1])*1e3
    if stepsize > widest
      let widest = stepsize
    end
  end
  let k = k + 1
end

* bands nearest 6.24, 6.4 and 6.56 GHz at vmid
let gainband = vector(3)
let targets = vector(3)
let targets[0] = 6.24
let targets[1] = 6.4
let targets[2] = 6.56
let i = 0
while i < 3
  let best = 0
  let k = 0
  while k < 32
    if abs(bandmid[k] - targets[i]) < abs(bandmid[best] - targets[i])
      let best = k
    end
    let k = k + 1
  end
  let gainband[i] = best
  let i = i + 1
end
let lockband = gainband[1]

* gain schedule
* Each gain band is swept up and back down across vmid +- 0.26 V in 4 ns after its bank
* settles for 2.5 ns, with a 0.4 ns hold at each end for the filter's lag. A bit that has
* just turned on still moves the tank by tens of MHz in its first nanosecond.
* vctrl is read where it is, so the filter's lag does not matter. A bank that is still
* settling adds its drift to the slope with opposite signs on the way up and down, and
* the varactor gates' lag shifts the two curves by tens of mV either way, so the gain
* is the mean of the two slopes.
let gainstart = vector(3)
let gainturn = vector(3)
let gainstop = vector(3)
let now = mapstop
let old = mapcode[95]
let begin = midpoint - span
let finish = midpoint + span
let i = 0
while i < 3
  let new = gainband[i]
  let change = now
  let after = now + edge
  if i = 0
    set tunepoints = ( $tunepoints "$&change" "$&vhigh" "$&after" "$&begin" )
  end
  let bit = 0
  while bit < 5
    let weight = 2^bit
    let oldbit = floor(old/weight) - 2*floor(old/(2*weight))
    let newbit = floor(new/weight) - 2*floor(new/(2*weight))
    if oldbit <> newbit
      let before = oldbit*supply
      let next = newbit*supply
      if bit = 0
        set bitpoints0 = ( $bitpoints0 "$&change" "$&before" "$&after" "$&next" )
      end
      if bit = 1
        set bitpoints1 = ( $bitpoints1 "$&change" "$&before" "$&after" "$&next" )
      end
      if bit = 2
        set bitpoints2 = ( $bitpoints2 "$&change" "$&before" "$&after" "$&next" )
      end
      if bit = 3
        set bitpoints3 = ( $bitpoints3 "$&change" "$&before" "$&after" "$&next" )
      end
      if bit = 4
        set bitpoints4 = ( $bitpoints4 "$&change" "$&before" "$&after" "$&next" )
      end
    end
    let bit = bit + 1
  end
  let now = now + bandwait
  let gainstart[i] = now
  let gstart = now
  let now = now + sweep
  let gainturn[i] = now
  let gturn = now
  let held = now + hold
  let now = now + hold + sweep
  let gainstop[i] = now
  let gstop = now
  set tunepoints = ( $tunepoints "$&gstart" "$&begin" "$&gturn" "$&finish" "$&held" "$&finish" "$&gstop" "$&begin" )
  let now = now + hold
  let old = new
  let i = i + 1
end
let gainend = now
compose tunewave values $tunepoints
compose bitwave0 values $bitpoints0
compose bitwave1 values $bitpoints1
compose bitwave2 values $bitpoints2
compose bitwave3 values $bitpoints3
compose bitwave4 values $bitpoints4
alter @vtune[pwl] = tunewave
alter @vband0[pwl] = bitwave0
alter @vband1[pwl] = bitwave1
alter @vband2[pwl] = bitwave2
alter @vband3[pwl] = bitwave3
alter @vband4[pwl] = bitwave4
resume
let last = length(time) - 1
let stepstart = time[0, last - 1]
let stepend = time[1, last]
let stepsize = stepend - stepstart
let stepcube = stepsize*stepsize*stepsize

* local gain at vmid and vmid +- 0.15 V
* Two periods around where the drive crosses 25 mV below and above each point, on the way
* up and on the way down. vctrl itself carries the tank's ripple and crosses a level
* several times.
* The varactor gates follow a sweep through their 6 kOhm feeds and lag it by tens of mV,
* which would read the gain up to a fifth low. At rest the gates sit at their DC level,
* so the slope against vctrl less the gates' mean is the static gain. The up and down
* slopes are averaged for the curve's bend.
let diff = v(outp) - v(outn)
let gains = vector(9)
echo "* code  vctrl (V)  Kvco (MHz/V)  f (GHz)"
let i = 0
while i < 3
  let gstart = gainstart[i]
  let gturn = gainturn[i]
  let gstop = gainstop[i]
  let code = gainband[i]
  let j = 0
  while j < 3
    let centre = midpoint + 0.15*(j - 1)
    let slopes = vector(2)
    let fsum = 0
    let direction = 0
    while direction < 2
      let fpair = vector(2)
      let vpair = vector(2)
      let side = 0
      while side < 2
        let level = centre + 0.05*(side - 0.5)
        let cross = -1
        if direction = 0
          meas tran cross when v(vtune)=$&level rise=1 td=$&gstart
          let limit = gturn + hold
        else
          meas tran cross when v(vtune)=$&level fall=1 td=$&gturn
          let limit = gstop + hold
        end
        let t1 = -1
        let twospan = -1
        let vc = -1
        let gateplus = -1
        let gateminus = -1
        if cross > 0
          let window = cross - 0.2e-9
          meas tran t1 when diff=0 rise=1 td=$&window
          meas tran twospan trig diff val=0 rise=1 td=$&window targ diff val=0 rise=3 td=$&window
          let t3 = t1 + twospan
          if twospan > 0 and t1 > 0
            meas tran vc avg v(vctrl) from=$&t1 to=$&t3
            meas tran gateplus avg v(xvco.gatep) from=$&t1 to=$&t3
            meas tran gateminus avg v(xvco.gaten) from=$&t1 to=$&t3
          end
        end
        if cross > 0 and t1 > 0 and twospan > 0 and t1 + twospan < limit and gateplus > 0 and gateminus > 0
          let inside = (stepstart ge t1)*(stepend le t3)
          let fread = 2/twospan
          let warp = (2*pi*fread)^2*mean(inside*stepcube)/(12*mean(inside*stepsize))
          let fpair[side] = fread/(1 - warp)
          if fpair[side] - fread > warpmost
            let warpmost = fpair[side] - fread
          end
          let vpair[side] = vc - (gateplus + gateminus)/2
        else
          let fpair[side] = 0
          let vpair[side] = side
          set failures = 1
          echo "* gain band $&code, vctrl $&level: no oscillation measured"
        end
        let side = side + 1
      end
      let slopes[direction] = (fpair[1] - fpair[0])/(vpair[1] - vpair[0])/1e6
      let fsum = fsum + (fpair[0] + fpair[1])/4e9
      if i = 1 and j = 1 and direction = 0
        let pick = cross - 1e-9
        let tailmeas = -1
        let imeas = 1
        let cmmeas = -1
        let swingmeas = -1
        meas tran tailmeas avg v(xvco.vtail) from=$&pick to=$&cross
        meas tran imeas avg i(vsup) from=$&pick to=$&cross
        meas tran cmmeas avg v(outp) from=$&pick to=$&cross
        meas tran swingmeas pp v(outp) from=$&pick to=$&cross
      end
      let direction = direction + 1
    end
    let gain = (slopes[0] + slopes[1])/2
    let gains[3*i + j] = gain
    let up = slopes[0]
    let down = slopes[1]
    echo "* $&code  $&centre  $&gain  $&fsum  (up $&up, down $&down)"
    let j = j + 1
  end
  let i = i + 1
end
let tailvds = supply - tailmeas
let corecurrent = -imeas*1e3
let corepower = corecurrent*supply
let tankcm = cmmeas
let tankswing = swingmeas

* drift of the lock band at vmid from -40 to 105 C
* One start at each temperature, on the same band and vctrl, read over eight periods
* from 3.6 ns. Both starts settle alike, so their difference holds to well under 1 MHz.
let lock0 = supply*(lockband - 2*floor(lockband/2))
let lock1 = supply*(floor(lockband/2) - 2*floor(lockband/4))
let lock2 = supply*(floor(lockband/4) - 2*floor(lockband/8))
let lock3 = supply*(floor(lockband/8) - 2*floor(lockband/16))
let lock4 = supply*floor(lockband/16)
compose tunewave values 0 $&midpoint 1 $&midpoint
compose bitwave0 values 0 $&lock0 1 $&lock0
compose bitwave1 values 0 $&lock1 1 $&lock1
compose bitwave2 values 0 $&lock2 1 $&lock2
compose bitwave3 values 0 $&lock3 1 $&lock3
compose bitwave4 values 0 $&lock4 1 $&lock4
alter @vtune[pwl] = tunewave
alter @vband0[pwl] = bitwave0
alter @vband1[pwl] = bitwave1
alter @vband2[pwl] = bitwave2
alter @vband3[pwl] = bitwave3
alter @vband4[pwl] = bitwave4
set lockbandtext = "$&lockband"
set templock = ( )
set tempwarp = ( )
foreach temperature -40 105
  option temp=$temperature
  tran $&timestep 5.1n 0 $&timestep
  let diff = v(outp) - v(outn)
  let t1 = -1
  let eightspan = -1
  meas tran t1 when diff=0 rise=1 td=3.6n
  meas tran eightspan trig diff val=0 rise=1 td=3.6n targ diff val=0 rise=9 td=3.6n
  let fhot = -1
  let correction = 0
  if t1 > 0 and eightspan > 0
    let last = length(time) - 1
    let stepstart = time[0, last - 1]
    let stepend = time[1, last]
    let stepsize = stepend - stepstart
    let t9 = t1 + eightspan
    let inside = (stepstart ge t1)*(stepend le t9)
    let fread = 8/eightspan
    let warp = (2*pi*fread)^2*mean(inside*stepsize*stepsize*stepsize)/(12*mean(inside*stepsize))
    let fhot = fread/(1 - warp)/1e9
    let correction = fhot*1e9 - fread
  else
    set failures = 1
    echo "* drift run at $temperature C: no oscillation measured"
  end
  echo "* band $lockbandtext at vmid, $temperature C: $&fhot GHz"
  set templock = ( $templock "$&fhot" )
  set tempwarp = ( $tempwarp "$&correction" )
  destroy $curplot
end
setplot $mainplot
compose lockfreq values $templock
compose lockwarp values $tempwarp
if vecmax(lockwarp) > warpmost
  let warpmost = vecmax(lockwarp)
end
let drift = (lockfreq[1] - lockfreq[0])*1e3
let margin = reach - widest/2 - 6.25 - abs(drift)
echo "* least reach from vmid $&reach MHz, widest band step $&widest MHz"
let warpmhz = warpmost/1e6
echo "* largest trapezoidal correction at a $&timestep s step: $&warpmhz MHz"

if $failures eq 0
  let flowest = vecmin(bandlow)
  let fhighest = vecmax(bandhigh)
  echo "f_low_ghz = $&flowest"
  echo "f_high_ghz = $&fhighest"
  let fbottom = vecmin(bandmid)
  let ftop = vecmax(bandmid)
  echo "f_bottom_ghz = $&fbottom"
  echo "f_top_ghz = $&ftop"
  echo "overlap_mhz = $&overlap"
  let gainlock = gains[4]
  echo "kvco_mhz_per_v = $&gainlock"
  let gainlowest = vecmin(gains)
  let gainhighest = vecmax(gains)
  echo "kvco_min_mhz_per_v = $&gainlowest"
  echo "kvco_max_mhz_per_v = $&gainhighest"
  echo "drift_mhz = $&drift"
  echo "drift_margin_mhz = $&margin"
  echo "settle_mhz = $&settlemhz"
  echo "tail_vds_v = $&tailvds"
  echo "vco_current_ma = $&corecurrent"
  echo "vco_power_mw = $&corepower"
  echo "tank_cm_v = $&tankcm"
  echo "tank_swing_vpp = $&tankswing"
  echo "warp_max_mhz = $&warpmhz"
end
shell exec python3 -c "import os; t = open('/proc/%d/stat' % os.getppid()).read().rsplit(')', 1)[1].split(); print(); print('vco_cpu_s', '=', (int(t[11]) + int(t[12])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end
