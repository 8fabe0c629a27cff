Charge pump up and down currents, mismatch, trim, gain codes and leakage against output voltage

.include ../blocks/chargepump.spice

.param up_state=1 dn_state=0 en_state=1
.param gain_code=6
.param trim4_state=1 trim3_state=0 trim2_state=0 trim1_state=0 trim0_state=0

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iib ib 0 10u
Iibamp ibamp 0 10u

* PHASE DETECTOR LEVELS
Vup up 0 {up_state*vdd}
Vupb upb 0 {(1-up_state)*vdd}
Vdn dn 0 {dn_state*vdd}
Vdnb dnb 0 {(1-dn_state)*vdd}
Ven en 0 {en_state*vdd}

* CODES
Vgain3 gain3 0 {floor(gain_code/8)*vdd}
Vgain2 gain2 0 {(floor(gain_code/4) - 2*floor(gain_code/8))*vdd}
Vgain1 gain1 0 {(floor(gain_code/2) - 2*floor(gain_code/4))*vdd}
Vgain0 gain0 0 {(gain_code - 2*floor(gain_code/2))*vdd}
Vtrim4 trim_up4 0 {trim4_state*vdd}
Vtrim3 trim_up3 0 {trim3_state*vdd}
Vtrim2 trim_up2 0 {trim2_state*vdd}
Vtrim1 trim_up1 0 {trim1_state*vdd}
Vtrim0 trim_up0 0 {trim0_state*vdd}

* FILTER NODE
Vout out 0 dc 0.85 ac 1
Hsense sense 0 Vout 1  $ 1 V per A, so the noise voltage reads as current

Xcp vdd 0 en up upb dn dnb out ib ibamp trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 gain3 gain2 gain1 gain0 chargepump

.control
set num_threads=1

* UP CURRENT
set last_plot = "$curplot"
dc Vout 0.3 1.5 0.01
strcmp unchanged "$curplot" "$last_plot"
if $unchanged eq 0
  echo "up sweep failed"
  quit 1
end
if abs(v(out)[15] - 0.45) + abs(v(out)[55] - 0.85) + abs(v(out)[95] - 1.25) gt 1e-6
  echo "sweep grid moved"
  quit 1
end
let iup = i(Vout)*1e6
let iup_lo = iup[15]
let iup_mid = iup[55]
let iup_hi = iup[95]
let iup_dev = vecmax(abs(iup[15,95]/iup_mid - 1))*100
let up_dummy_error = vecmax(abs(v(xcp.dummy)[15,95] - v(out)[15,95]))*1000
let power = -i(Vdd)[55]*v(vdd)[55]*1000
set up_plot = "$curplot"

* DOWN CURRENT
alterparam up_state=0
alterparam dn_state=1
reset
set last_plot = "$curplot"
dc Vout 0.3 1.5 0.01
strcmp unchanged "$curplot" "$last_plot"
if $unchanged eq 0
  echo "down sweep failed"
  quit 1
end
let idn = -i(Vout)*1e6
let idn_lo = idn[15]
let idn_mid = idn[55]
let idn_hi = idn[95]
let idn_dev = vecmax(abs(idn[15,95]/idn_mid - 1))*100
let down_dummy_error = vecmax(abs(v(xcp.dummy)[15,95] - v(out)[15,95]))*1000
let beta = {$up_plot}.iup/idn
let beta_lo = beta[15]
let beta_mid = beta[55]
let beta_hi = beta[95]
let beta_worst = vecmax(abs(beta[15,95] - 1))
let dummy_error = max({$up_plot}.up_dummy_error, down_dummy_error)
let iup_lo = {$up_plot}.iup_lo
let iup_mid = {$up_plot}.iup_mid
let iup_hi = {$up_plot}.iup_hi
let iup_dev = {$up_plot}.iup_dev
let power = {$up_plot}.power
echo "iup_lo_ua = $&iup_lo"
echo "iup_mid_ua = $&iup_mid"
echo "iup_hi_ua = $&iup_hi"
echo "idn_lo_ua = $&idn_lo"
echo "idn_mid_ua = $&idn_mid"
echo "idn_hi_ua = $&idn_hi"
echo "iup_dev_pct = $&iup_dev"
echo "idn_dev_pct = $&idn_dev"
echo "beta_lo = $&beta_lo"
echo "beta_mid = $&beta_mid"
echo "beta_hi = $&beta_hi"
echo "beta_worst = $&beta_worst"
echo "dummy_error_mv = $&dummy_error"
echo "power_mw = $&power"
let ib_pin = v(ib)[55]
let ibamp_pin = v(ibamp)[55]
echo "ib_pin_v = $&ib_pin"
let nominal = (iup_mid + idn_mid)/2
set nominal = "$&nominal"
echo "ibamp_pin_v = $&ibamp_pin"

* LEAKAGE WITH EN LOW
alterparam en_state=0
reset
set last_plot = "$curplot"
dc Vout 0.3 1.5 0.01
strcmp unchanged "$curplot" "$last_plot"
if $unchanged eq 0
  echo "leakage sweep failed"
  quit 1
end
let leak_down = vecmax(abs(i(Vout)[15,95]))*1e9
set leak_plot = "$curplot"
alterparam up_state=1
alterparam dn_state=0
reset
dc Vout 0.3 1.5 0.01
strcmp unchanged "$curplot" "$leak_plot"
if $unchanged eq 0
  echo "leakage sweep failed"
  quit 1
end
let leak = max(vecmax(abs(i(Vout)[15,95]))*1e9, {$leak_plot}.leak_down)
echo "leak_na = $&leak"

* TRIM STEPS AT 0.85 V
alterparam en_state=1
foreach code 0 12 20 31
  let code_value = $code
  let bit4 = floor(code_value/16)
  let bit3 = floor(code_value/8) - 2*floor(code_value/16)
  let bit2 = floor(code_value/4) - 2*floor(code_value/8)
  let bit1 = floor(code_value/2) - 2*floor(code_value/4)
  let bit0 = code_value - 2*floor(code_value/2)
  alterparam trim4_state=$&bit4
  alterparam trim3_state=$&bit3
  alterparam trim2_state=$&bit2
  alterparam trim1_state=$&bit1
  alterparam trim0_state=$&bit0
  reset
  set last_plot = "$curplot"
  op
  strcmp unchanged "$curplot" "$last_plot"
  if $unchanged eq 0
    echo "trim operating point failed"
    quit 1
  end
  let current = i(Vout)*1e6
  set trim_code{$code} = "$&current"
end
let trim_nominal = {$up_plot}.iup_mid
let trim_step = ($trim_code20 - $trim_code12)/8/trim_nominal*100
let trim_low = ($trim_code0/trim_nominal - 1)*100
let trim_high = ($trim_code31/trim_nominal - 1)*100
echo "trim_step_pct = $&trim_step"
echo "trim_low_pct = $&trim_low"
echo "trim_high_pct = $&trim_high"

* GAIN CODES OVER THE OUTPUT RANGE
* Steps and ratio errors are taken against the mean of the up and down currents at code 6.
alterparam trim4_state=1
alterparam trim3_state=0
alterparam trim2_state=0
alterparam trim1_state=0
alterparam trim0_state=0
set previous = 0
set beta_all = 0
set dummy_all = 0
set step_min = 1e30
set step_max = -1e30
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam gain_code=$code
  alterparam up_state=1
  alterparam dn_state=0
  reset
  set last_plot = "$curplot"
  dc Vout 0.3 1.5 0.01
  strcmp unchanged "$curplot" "$last_plot"
  if $unchanged eq 0
    echo "gain up sweep failed"
    quit 1
  end
  let iup = i(Vout)*1e6
  let up_dummy_error = vecmax(abs(v(xcp.dummy)[15,95] - v(out)[15,95]))*1000
  set code_up_plot = "$curplot"
  alterparam up_state=0
  alterparam dn_state=1
  reset
  set last_plot = "$curplot"
  dc Vout 0.3 1.5 0.01
  strcmp unchanged "$curplot" "$last_plot"
  if $unchanged eq 0
    echo "gain down sweep failed"
    quit 1
  end
  if abs(v(out)[15] - 0.45) + abs(v(out)[55] - 0.85) + abs(v(out)[95] - 1.25) gt 1e-6
    echo "sweep grid moved"
    quit 1
  end
  let iup = {$code_up_plot}.iup
  let idn = -i(Vout)*1e6
  let up_mid = iup[55]
  let up_lo = iup[15]
  let up_hi = iup[95]
  let down_mid = idn[55]
  let down_lo = idn[15]
  let down_hi = idn[95]
  let beta_code = vecmax(abs(iup[15,95]/idn[15,95] - 1))
  let code_dummy_error = max({$code_up_plot}.up_dummy_error, vecmax(abs(v(xcp.dummy)[15,95] - v(out)[15,95]))*1000)
  let mean = (up_mid + down_mid)/2
  let ratio_error = (mean/$nominal/((4 + $code)/10) - 1)*100
  echo "iup_gain{$code}_ua = $&up_mid"
  echo "idn_gain{$code}_ua = $&down_mid"
  echo "iup_gain{$code}_lo_ua = $&up_lo"
  echo "iup_gain{$code}_hi_ua = $&up_hi"
  echo "idn_gain{$code}_lo_ua = $&down_lo"
  echo "idn_gain{$code}_hi_ua = $&down_hi"
  echo "beta_gain{$code}_worst = $&beta_code"
  echo "gain{$code}_ratio_error_pct = $&ratio_error"
  if $code gt 0
    let step = (mean - $previous)/$nominal*100
    echo "gain{$code}_step_pct = $&step"
    let step_min = min($step_min, step)
    let step_max = max($step_max, step)
    set step_min = "$&step_min"
    set step_max = "$&step_max"
  end
  let beta_all = max($beta_all, beta_code)
  set beta_all = "$&beta_all"
  let dummy_all = max($dummy_all, code_dummy_error)
  set dummy_all = "$&dummy_all"
  set previous = "$&mean"
end
echo "gain_step_min_pct = $step_min"
echo "gain_step_max_pct = $step_max"
echo "beta_worst_all_codes = $beta_all"
echo "dummy_error_all_codes_mv = $dummy_all"

* OUTPUT NOISE AT 0.85 V
* Densities are printed in pA/sqrt(Hz).
alterparam gain_code=6
foreach state 1 0
  alterparam up_state=$state
  let other_state = 1 - $state
  alterparam dn_state=$&other_state
  reset
  set last_plot = "$curplot"
  noise v(sense) Vout dec 10 1k 100meg
  strcmp unchanged "$curplot" "$last_plot"
  if $unchanged eq 0
    echo "noise run failed"
    quit 1
  end
  setplot previous
  if abs(frequency[20]/1e5 - 1) + abs(frequency[30]/1e6 - 1) gt 1e-6
    echo "noise grid moved"
    quit 1
  end
  let at_100k = onoise_spectrum[20]*1e12
  let at_1m = onoise_spectrum[30]*1e12
  if $state eq 1
    echo "inoise_up_100k_pa = $&at_100k"
    echo "inoise_up_1m_pa = $&at_1m"
  else
    echo "inoise_down_100k_pa = $&at_100k"
    echo "inoise_down_1m_pa = $&at_1m"
  end
end
.endc
.end
