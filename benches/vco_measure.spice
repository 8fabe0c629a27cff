.csparam vdd={vdd}
.csparam band_first={band_first}
.csparam band_last={band_last}
.csparam band_step={band_step}
.csparam points={points}
.csparam t_start={t_start}
.csparam t_settle={t_settle}
.csparam t_release={t_release}
.csparam t_window={t_window}
.csparam t_edge={t_edge}
.csparam t_max={t_max}
.csparam swing_min={swing_min}

.control
set num_threads=1

* BAND SCHEDULE
* Each band is held until its measurement window closes. A change that turns cells off is given
* longer, because the released switch nodes charge through their bias resistors and pull the
* frequency for several nanoseconds.
* A negative step runs the codes downwards, so that a run of the two end bands can start with
* every cell on and then release them all.
let count = 0
if band_step ne 0
  let count = floor((band_last - band_first)/band_step) + 1
end
if band_first < 0 | band_first > 31 | band_last < 0 | band_last > 31 | count < 1
  echo "vco bench: bad band range $&band_first to $&band_last by $&band_step"
  quit 1
end

* OSCILLATORS OF THE DECK
* The bench has nine; a model fit may run the ends and the middle (points = 3) or the middle alone.
if points ne 1 & points ne 3 & points ne 9
  echo "vco bench: points is $&points, not 1, 3 or 9"
  quit 1
end
let used = vector(9)*0
let used[4] = 1
if points >= 3
  let used[0] = 1
  let used[8] = 1
end
if points = 9
  let used = used*0 + 1
end
let slot_end = vector(count + 1)
let level = vector(5*count + 5)
let t = t_start
let j = 0
while j < count
  let code = band_first + j*band_step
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
save x4.tankp x4.tankn vdd#branch
if points >= 3
  save x0.tankp x0.tankn x8.tankp x8.tankn
end
if points = 9
  save x1.tankp x1.tankn x2.tankp x2.tankn x3.tankp x3.tankn x5.tankp x5.tankn x6.tankp x6.tankn x7.tankp x7.tankn
end
tran $&t_max $&t_stop 0 $&t_max

* FREQUENCY AT EVERY POINT
* Ten periods from the first rising zero crossing in the window. The window holds eleven
* periods down to 1.83 GHz, so the last crossing never reaches into the next band.
let f = vector(9*count + 9)
let f_limit = 1/(50*t_max)/1e9
let j = 0
while j < count
  let code = band_first + j*band_step
  let t_to = slot_end[j]
  let t_from = t_to - t_window
  let k = 0
  while k < 9
    if used[k] > 0.5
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
let supply = -supply_avg/(9*mean(used))*1e3
echo "supply_ma = $&supply"
echo "tank_cm_v = $&tank_cm"
echo "tank_diff_vpp = $&tank_swing"

* RANGE AND GAIN
* Only the nine points of a run give the slopes and the overlap.
if points < 9
  quit 0
end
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
if count > 1 & band_step = 1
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
  let step_mean = mean(step)
  echo "overlap_min_pct = $&overlap_min"
  echo "band_step_pct = $&step_mean"
end
.endc
