Oscillator frequency in every band at nine control voltages

.include ../blocks/vco.spice
.include ../blocks/coil.spice

.param band_first=0 band_last=31
.param t_start=70n t_settle=4n t_release=5n t_window=6n t_edge=50p t_max=7p swing_min=0.5
.csparam vdd={vdd}
.csparam band_first={band_first}
.csparam band_last={band_last}
.csparam t_start={t_start}
.csparam t_settle={t_settle}
.csparam t_release={t_release}
.csparam t_window={t_window}
.csparam t_edge={t_edge}
.csparam t_max={t_max}
.csparam swing_min={swing_min}
.options method=trap

* OSCILLATOR WITH ITS LOADS
.subckt fixture vdd tune band4 band3 band2 band1 band0
Ibias ib 0 50u  $ sink of the bias block
Rfilter tune vctrl 10k
Cfilter vctrl 0 1p
Xvco vdd 0 vctrl band4 band3 band2 band1 band0 tankp tankn ib vco
Xcoil tankp tankn coil
Ikick 0 tankp PULSE(0 10u 0.1n 50p 50p 50p 1)  $ 1 fC in place of device noise, which the simulator lacks
* NEXT STAGES
* Both take the tank through 200 fF MIM caps: the divider's first cell onto about 70 fF of clock
* gates, the buffer onto its lvt input pair.
Vgatebias loadbias 0 0.5
XCDP tankp divp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDN tankn divn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMDP loadbias divp loadbias 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=10.44 as=10.44 pd=75.48 ps=75.48
XMDN loadbias divn loadbias 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=10.44 as=10.44 pd=75.48 ps=75.48
XRDP divp loadbias 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRDN divn loadbias 0 sky130_fd_pr__res_high_po w=0.35 l=4
XCBP tankp bufp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCBN tankn bufn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMBP loadbias bufp loadbias 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMBN loadbias bufn loadbias 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XRBP bufp loadbias 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRBN bufn loadbias 0 sky130_fd_pr__res_high_po w=0.35 l=4
Cw_tankp tankp 0 20f  $ wires to the divider and the buffer
Cw_tankn tankn 0 20f
.ends

* SUPPLY AND BAND CODE
Vdd vdd 0 {vdd}
Vband4 band4 0 PWL(0 0 1n 0)
Vband3 band3 0 PWL(0 0 1n 0)
Vband2 band2 0 PWL(0 0 1n 0)
Vband1 band1 0 PWL(0 0 1n 0)
Vband0 band0 0 PWL(0 0 1n 0)

* ONE OSCILLATOR PER CONTROL VOLTAGE
Vtune0 tune0 0 0.45
Vtune1 tune1 0 0.55
Vtune2 tune2 0 0.65
Vtune3 tune3 0 0.75
Vtune4 tune4 0 0.85
Vtune5 tune5 0 0.95
Vtune6 tune6 0 1.05
Vtune7 tune7 0 1.15
Vtune8 tune8 0 1.25
X0 vdd tune0 band4 band3 band2 band1 band0 fixture
X1 vdd tune1 band4 band3 band2 band1 band0 fixture
X2 vdd tune2 band4 band3 band2 band1 band0 fixture
X3 vdd tune3 band4 band3 band2 band1 band0 fixture
X4 vdd tune4 band4 band3 band2 band1 band0 fixture
X5 vdd tune5 band4 band3 band2 band1 band0 fixture
X6 vdd tune6 band4 band3 band2 band1 band0 fixture
X7 vdd tune7 band4 band3 band2 band1 band0 fixture
X8 vdd tune8 band4 band3 band2 band1 band0 fixture

.control
set num_threads=1

* BAND SCHEDULE
* Each band is held until its measurement window closes. A change that turns cells off is given
* longer, because the released switch nodes charge through their bias resistors and pull the
* frequency for several nanoseconds.
let count = band_last - band_first + 1
if band_first < 0 | band_last > 31 | count < 1
  echo "vco bench: bad band range $&band_first to $&band_last"
  quit 1
end
let slot_end = vector(count + 1)
let level = vector(5*count + 5)
let t = t_start
let j = 0
while j < count
  let code = band_first + j
  let released = 0
  let k = 0
  while k < 5
    let bit = floor(code/2^k) - 2*floor(code/2^(k+1))
    let level[5*j+k] = bit*vdd
    if j > 0
      let released = released + 2^k*(level[5*j+k-5]/vdd)*(1 - bit)
    end
    let k = k + 1
  end
  if j > 0
    let t = t + t_settle + t_release*ln(1 + released)/ln(2) + t_window
  end
  let slot_end[j] = t
  let j = j + 1
end
let t_stop = t

* BAND BIT WAVEFORMS
let n = 4*count
let k = 0
while k < 5
  let wave = vector(n)
  let wave[1] = level[k]
  let j = 1
  while j < count
    let wave[4*j-2] = slot_end[j-1]
    let wave[4*j-1] = level[5*j+k-5]
    let wave[4*j] = slot_end[j-1] + t_edge
    let wave[4*j+1] = level[5*j+k]
    let j = j + 1
  end
  let wave[n-2] = t_stop + 1n
  let wave[n-1] = level[5*count+k-5]
  alter @vband{$&k}[pwl] = wave
  let k = k + 1
end

* TRANSIENT
save x0.tankp x0.tankn x1.tankp x1.tankn x2.tankp x2.tankn x3.tankp x3.tankn x4.tankp x4.tankn
save x5.tankp x5.tankn x6.tankp x6.tankn x7.tankp x7.tankn x8.tankp x8.tankn vdd#branch
tran $&t_max $&t_stop 0 $&t_max

* FREQUENCY AT EVERY POINT
* Ten periods from the first rising zero crossing in the window. The window holds eleven
* periods down to 1.83 GHz, so the last crossing never reaches into the next band.
let f = vector(9*count + 9)
let f_limit = 1/(50*t_max)/1e9
let j = 0
while j < count
  let code = band_first + j
  let t_to = slot_end[j]
  let t_from = t_to - t_window
  let k = 0
  while k < 9
    let vd = v(x{$&k}.tankp) - v(x{$&k}.tankn)
    let period = -1
    let swing = -1
    meas tran period TRIG vd VAL=0 RISE=1 TD=$&t_from TARG vd VAL=0 RISE=11 TD=$&t_from
    meas tran swing PP vd FROM=$&t_from TO=$&t_to
    if period <= 0 | swing < swing_min
      echo "vco bench: band $&code point $&k does not oscillate (swing $&swing V)"
      quit 1
    end
    if 1.1*period > t_window
      echo "vco bench: band $&code point $&k is too slow for the window"
      quit 1
    end
    let fk = 10/period/1e9
    if fk > f_limit
      echo "vco bench: band $&code point $&k at $&fk GHz has fewer than 50 steps a cycle"
      quit 1
    end
    let f[9*j+k] = fk
    if code < 10
      echo "f_b0{$&code}_p{$&k}_ghz = $&fk"
    else
      echo "f_b{$&code}_p{$&k}_ghz = $&fk"
    end
    let k = k + 1
  end
  let j = j + 1
end

* SUPPLY AND TANK IN THE FIRST BAND
let t_from = slot_end[0] - t_window
let t_to = slot_end[0]
let tank_mid = (v(x4.tankp) + v(x4.tankn))/2
let vd = v(x4.tankp) - v(x4.tankn)
let supply_avg = 1
let tank_cm = -1
let tank_swing = -1
meas tran supply_avg AVG vdd#branch FROM=$&t_from TO=$&t_to
meas tran tank_cm AVG tank_mid FROM=$&t_from TO=$&t_to
meas tran tank_swing PP vd FROM=$&t_from TO=$&t_to
if supply_avg >= 0 | tank_cm < 0 | tank_swing < 0
  echo "vco bench: supply or tank measure failed"
  quit 1
end
let supply = -supply_avg/9*1e3
echo "supply_ma = $&supply"
echo "tank_cm_v = $&tank_cm"
echo "tank_diff_vpp = $&tank_swing"

* RANGE AND GAIN
let last = 9*count - 1
let fmin = vecmin(f[0,last])
let fmax = vecmax(f[0,last])
let slope = vector(8*count)
let j = 0
while j < count
  let k = 0
  while k < 8
    let slope[8*j+k] = (f[9*j+k+1] - f[9*j+k])/0.1*1e3
    let k = k + 1
  end
  let j = j + 1
end
let kvco_min = vecmin(slope)
let kvco_max = vecmax(slope)
echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "kvco_min_mhz_v = $&kvco_min"
echo "kvco_max_mhz_v = $&kvco_max"

* OVERLAP AND STEP OF ADJACENT BANDS
if count > 1
  let overlap = vector(count)
  let step = vector(9*count - 9)
  let j = 0
  while j < count - 1
    let low_a = vecmin(f[9*j,9*j+8])
    let high_a = vecmax(f[9*j,9*j+8])
    let low_b = vecmin(f[9*j+9,9*j+17])
    let high_b = vecmax(f[9*j+9,9*j+17])
    let top = high_a
    if high_b < top
      let top = high_b
    end
    let bottom = low_a
    if low_b > bottom
      let bottom = low_b
    end
    let narrow = high_a - low_a
    if high_b - low_b < narrow
      let narrow = high_b - low_b
    end
    let overlap[j] = 100*(top - bottom)/narrow
    let k = 0
    while k < 9
      let step[9*j+k] = 100*(f[9*j+k] - f[9*j+k+9])/f[9*j+k]
      let k = k + 1
    end
    let j = j + 1
  end
  let overlap_min = vecmin(overlap[0,count-2])
  let band_step = mean(step)
  echo "overlap_min_pct = $&overlap_min"
  echo "band_step_pct = $&band_step"
end
.endc
.end
