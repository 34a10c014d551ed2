cooqclk qdet bench: detector gain, chop offsets and reading against the logic clock phase

.options method=trap noinit reltol=2e-3 trtol=10

* supplies, one for each measured block
vsup vdd 0 {vdd}
vdet vdd_det 0 {vdd}
vcmp vdd_cmp 0 {vdd}

* four phases at 3.2 GHz
* The skew moves q, ib and qb by 3, 4 and 3 times late, which makes B late by exactly
* late against the midpoint of A and C for all three selections at once.
.param late=0 period=312.5p edge=20p start=100p
.param degree={period/360}
vph_i src_i 0 pulse(0 {vdd} {start} {edge} {edge} {period/2 - edge} {period})
vph_q src_q 0 pulse(0 {vdd} {start + (90 + 3*late)*degree} {edge} {edge} {period/2 - edge} {period})
vph_ib src_ib 0 pulse(0 {vdd} {start + (180 + 4*late)*degree} {edge} {edge} {period/2 - edge} {period})
vph_qb src_qb 0 pulse(0 {vdd} {start + (270 + 3*late)*degree} {edge} {edge} {period/2 - edge} {period})

* last two stages of a qdiv phase buffer
.subckt phase_drive in out vdd
xp3 mid in vdd vdd sg13_lv_pmos w=19.8u l=0.13u ng=9 ad=4.092p as=4.092p pd=25.72u ps=25.72u
xn3 mid in 0 0 sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
xp4 out mid vdd vdd sg13_lv_pmos w=57.6u l=0.13u ng=26 ad=10.94p as=11.61p pd=67.48u ps=72.51u
xn4 out mid 0 0 sg13_lv_nmos w=32u l=0.13u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u
.ends

rsrc_i src_i drive_i 50
rsrc_q src_q drive_q 50
rsrc_ib src_ib drive_ib 50
rsrc_qb src_qb drive_qb 50
xdrive_i drive_i ck_i vdd phase_drive
xdrive_q drive_q ck_q vdd phase_drive
xdrive_ib drive_ib ck_ib vdd phase_drive
xdrive_qb drive_qb ck_qb vdd phase_drive
cspine_i ck_i 0 200f
cspine_q ck_q 0 200f
cspine_ib ck_ib 0 200f
cspine_qb ck_qb 0 200f

* logic clock, 100 MHz
* Windows 0 to 5 run sel 1, 2, 3 with chop low then high. Windows 6 to 8 repeat
* sel 1 with chop low, the logic clock moved by a quarter, a half and three quarters
* of an output period.
vlclk lclk_src 0 pwl(0 0 1.975n 0 2.025n {vdd} 6.975n {vdd} 7.025n 0
+ 11.975n 0 12.025n {vdd} 16.975n {vdd} 17.025n 0 21.975n 0 22.025n {vdd} 26.975n {vdd} 27.025n 0
+ 31.975n 0 32.025n {vdd} 36.975n {vdd} 37.025n 0 41.975n 0 42.025n {vdd} 46.975n {vdd} 47.025n 0
+ 51.975n 0 52.025n {vdd} 56.975n {vdd} 57.025n 0 62.0531n 0 62.1031n {vdd} 67.0531n {vdd} 67.1031n 0
+ 72.1312n 0 72.1813n {vdd} 77.1312n {vdd} 77.1813n 0 82.2094n 0 82.2594n {vdd} 87.2094n {vdd} 87.2594n 0)
xlclk lclk lclk_src vdd 0 sg13g2_buf_4

* selection and chop, changed while the capacitors are being reset
vsel0 sel0_src 0 pwl(0 {vdd} 18.975n {vdd} 19.025n 0 38.975n 0 39.025n {vdd})
vsel1 sel1_src 0 pwl(0 0 18.975n 0 19.025n {vdd} 58.975n {vdd} 59.025n 0)
vchop chop_src 0 pwl(0 0 8.975n 0 9.025n {vdd} 18.975n {vdd} 19.025n 0 28.975n 0 29.025n {vdd}
+ 38.975n {vdd} 39.025n 0 48.975n 0 49.025n {vdd} 58.975n {vdd} 59.025n 0)
rsel0 sel0_src sel0 1k
rsel1 sel1_src sel1 1k
rchop chop_src chop 1k

* detector and comparator; a kit inverter stands in for the logic's input gate
xdut vdd_det 0 lclk ck_i ck_q ck_ib ck_qb sel0 sel1 chop outp outn qdet
xcmp vdd_cmp 0 lclk outp outn cmp latch_cmp
xcapture cmp_load cmp vdd 0 sg13g2_inv_1

.control
set num_threads=1
save vdd outp outn cmp xdut.en vdet#branch vcmp#branch

op
let supply = v(vdd)
set supply = "$&supply"
destroy all

compose starts values 2n 12n 22n 32n 42n 52n 62.078125n 72.15625n 82.234375n
compose chops values 0 1 0 1 0 1 0 0 0
let readings = vector(27)
let commons = vector(27)
let decisions = vector(27)
set failures = 0
set skews = ( -0.5 0.5 0 )
let k = 0
foreach skew $skews
  alterparam late=$skew
  reset
  if $skew eq 0
    let windows = 9
    tran 10p 89.5n
    let detectorcurrent = 1
    let comparatorcurrent = 1
    meas tran detectorcurrent avg i(vdet) from=2n to=62n
    meas tran comparatorcurrent avg i(vcmp) from=2n to=62n
  else
    let windows = 6
    tran 10p 59.2n
  end
  let diff = v(outp) - v(outn)
  let w = 0
  while w < windows
    let index = k*9 + w
    let tfrom = starts[w] + 4.9e-9
    let tend = -1
    meas tran tend when v(xdut.en)=0.6 fall=1 td=$&tfrom
    if tend < 0
      set failures = 1
      echo "* skew $skew window $&w: the window never closed"
    else
      let tread = tend + 20e-12
      let tdecide = starts[w] + 7e-9
      let vread = -10
      let vcommon = -10
      let vdecide = -10
      meas tran vread find diff at=$&tread
      meas tran vcommon find v(outn) at=$&tread
      meas tran vdecide find v(cmp) at=$&tdecide
      let readings[index] = vread*(1 - 2*chops[w])
      let commons[index] = vcommon
      let decisions[index] = vdecide > $supply/2
      if vread < -5 or vdecide < -5
        set failures = 1
        echo "* skew $skew window $&w: reading missing"
      end
    end
    let w = w + 1
  end
  let k = k + 1
  destroy all
end

* gain and balance point of each selection and chop
* A least-squares line through the readings at -0.5, 0 and +0.5 deg.
let gains = vector(6)
let offsets = vector(6)
echo "* sel chop  gain (mV/deg)  balance (deg)  reading at -0.5, 0, +0.5 (mV)  outn at window end (V)"
let m = 0
while m < 6
  let early = readings[m]
  let late = readings[9 + m]
  let middle = readings[18 + m]
  let gains[m] = late - early
  let offsets[m] = -(early + late + middle)/3/gains[m]
  let selection = floor(m/2) + 1
  let c = m - 2*floor(m/2)
  let gmv = gains[m]*1e3
  let off = offsets[m]
  let e = early*1e3
  let n = middle*1e3
  let l = late*1e3
  let cm = commons[18 + m]
  echo "* $&selection $&c  $&gmv  $&off  $&e $&n $&l  $&cm"
  let m = m + 1
end

* chop low and chop high kept apart; the figure is the largest in size, with its sign
let worstlow = 0
let worsthigh = 0
let worstresidual = 0
echo "* sel  balance chop low  balance chop high  residual (deg)"
let s = 0
while s < 3
  let low = offsets[2*s]
  let high = offsets[2*s + 1]
  let residual = (low + high)/2
  if abs(low) > abs(worstlow)
    let worstlow = low
  end
  if abs(high) > abs(worsthigh)
    let worsthigh = high
  end
  if abs(residual) > abs(worstresidual)
    let worstresidual = residual
  end
  let selection = s + 1
  echo "* $&selection  $&low  $&high  $&residual"
  let s = s + 1
end

* reading against the logic clock phase, sel 1 with chop low, in degrees
let phases = vector(4)
let phases[0] = readings[18]/gains[0]
let phases[1] = readings[24]/gains[0]
let phases[2] = readings[25]/gains[0]
let phases[3] = readings[26]/gains[0]
echo "* reading at 0, 1/4, 1/2, 3/4 of an output period (deg): $&phases[0] $&phases[1] $&phases[2] $&phases[3]"
let sensitivity = vecmax(phases) - vecmin(phases)

* decisions at -0.5 and +0.5 deg; late = cmp xor chop
let errors = 0
let m = 0
while m < 6
  let c = m - 2*floor(m/2)
  let lateearly = abs(decisions[m] - c)
  let latelate = abs(decisions[9 + m] - c)
  let errors = errors + (lateearly > 0.5) + (latelate < 0.5)
  let m = m + 1
end
echo "* decisions, late = cmp xor chop, at -0.5 deg: $&decisions[0] $&decisions[1] $&decisions[2] $&decisions[3] $&decisions[4] $&decisions[5]"
echo "* decisions at +0.5 deg: $&decisions[9] $&decisions[10] $&decisions[11] $&decisions[12] $&decisions[13] $&decisions[14]"

let gainmin = vecmin(gains)*1e3
let detectorpower = -detectorcurrent*$supply*1e6
let comparatorpower = -comparatorcurrent*$supply*1e6
echo "* power: qdet $&detectorpower uW, latch_cmp $&comparatorpower uW"
let totalpower = detectorpower + comparatorpower
if $failures eq 0
  echo "qdet_gain_mv_per_deg = $&gainmin"
  echo "qdet_offset_low_deg = $&worstlow"
  echo "qdet_offset_high_deg = $&worsthigh"
  echo "qdet_residual_deg = $&worstresidual"
  echo "qdet_phase_sensitivity_deg = $&sensitivity"
  echo "qdet_decision_errors = $&errors"
  echo "qdet_power_uw = $&totalpower"
end
shell exec python3 -c "import os; t = open('/proc/%d/stat' % os.getppid()).read().rsplit(')', 1)[1].split(); print(); print('qdet_cpu_s', '=', (int(t[11]) + int(t[12])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end
