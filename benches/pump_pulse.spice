Pump into the loop filter, driven by the phase detector with the ten-cycle run's phase errors

.include ../blocks/bias.spice
.include ../blocks/chargepump.spice
.include ../blocks/loopfilter.spice
.include ../blocks/pfd.spice
.include bench_drivers.spice
.include loop_codes.spice
.include pump_detector.spice
.options method=trap

.param band=0 trim=16 gain=2
.param preset1=1 preset0=1  $ filter tap held until the release
.param reference=100e6 modulus_integer=24 modulus_fraction=1024
.param modulus_1=24 modulus_2=24 modulus_3=19 modulus_4=29 modulus_5=29 modulus_6=19 modulus_7=24 modulus_8=23 modulus_9=28
.param t_release=5n t_first=10n t_edge=40p t_max=10p

* SUPPLIES
Vdd vdd 0 {vdd}
Vaux aux 0 {vdd}

* FILTER
* It is held at the preset tap through the operating point and let go before the first edge.
Xlf vdd 0 cp_out vctrl preset1 preset0 vset_lo vset_mid vset_hi loopfilter
Vpreset1 preset1 0 PWL(0 {vdd*preset1} {t_release} {vdd*preset1} {t_release+50p} 0)
Vpreset0 preset0 0 PWL(0 {vdd*preset0} {t_release} {vdd*preset0} {t_release+50p} 0)

* CLOCK SOURCES
* Both trains are written in .control, the divider's edges moved by the running phase error.
Vref ref_src 0 PWL(0 0 1n 0)
Vdiv div_src 0 PWL(0 0 1n 0)

.csparam vdd={vdd}
.csparam reference={reference}
.csparam modulus_integer={modulus_integer}
.csparam modulus_fraction={modulus_fraction}
.csparam modulus_1={modulus_1}
.csparam modulus_2={modulus_2}
.csparam modulus_3={modulus_3}
.csparam modulus_4={modulus_4}
.csparam modulus_5={modulus_5}
.csparam modulus_6={modulus_6}
.csparam modulus_7={modulus_7}
.csparam modulus_8={modulus_8}
.csparam modulus_9={modulus_9}
.csparam t_first={t_first}
.csparam t_edge={t_edge}
.csparam t_max={t_max}

.control
set num_threads=1

* EDGE TRAINS
* Ten reference edges. After edge k the divider has run k of the ten-cycle run's moduli, so its
* edge lies off by the running sum of (modulus - modulus_integer) oscillator periods.
let windows = 9
let period = 1/reference
let t_vco = 1/((modulus_integer + modulus_fraction/2^24)*reference)
let half = vdd/2
let n = 2 + 8*(windows + 1)
let ref_wave = vector(n)*0
let shift = vector(n)*0
let error = 0
let k = 0
while k <= windows
  if k > 0
    let error = error + (modulus_{$&k} - modulus_integer)*t_vco
  end
  let edge = t_first + k*period
  let base = 2 + 8*k
  let ref_wave[base] = edge - t_edge/2
  let ref_wave[base + 2] = edge + t_edge/2
  let ref_wave[base + 3] = vdd
  let ref_wave[base + 4] = edge + period/2 - t_edge/2
  let ref_wave[base + 5] = vdd
  let ref_wave[base + 6] = edge + period/2 + t_edge/2
  let j = 0
  while j < 4
    let shift[base + 2*j] = error
    let j = j + 1
  end
  let k = k + 1
end
let div_wave = ref_wave + shift
alter @vref[pwl] = ref_wave
alter @vdiv[pwl] = div_wave

* TRANSIENT
save cp_out upb dn @m.xcp.xmup_out.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcp.xmdown_out.msky130_fd_pr__nfet_01v8[id]
let t_stop = t_first + (windows + 0.5)*period
set last_plot = "$curplot"
tran 1p $&t_stop 0 $&t_max
strcmp unchanged "$curplot" "$last_plot"
if $unchanged eq 0
  echo "pump pulse bench: transient did not run"
  quit 1
end

* PULSES AND CHARGE IN EACH WINDOW
* A window spans one reference period around its edge. The first edge is the detector's first
* decision from rest, so the windows start at the second, as in the ten-cycle run.
let window = 1
while window <= windows
  let t_from = t_first + (window - 0.5)*period
  let t_to = t_from + period
  let up_fall = -1
  let up_rise = -1
  let dn_rise = -1
  let dn_fall = -1
  let up_q = 1
  let dn_q = 1
  let out_mean = -1
  meas tran up_fall WHEN v(upb)=$&half FALL=1 FROM=$&t_from
  meas tran up_rise WHEN v(upb)=$&half RISE=1 FROM=$&t_from
  meas tran dn_rise WHEN v(dn)=$&half RISE=1 FROM=$&t_from
  meas tran dn_fall WHEN v(dn)=$&half FALL=1 FROM=$&t_from
  meas tran up_q INTEG @m.xcp.xmup_out.msky130_fd_pr__pfet_01v8_lvt[id] FROM=$&t_from TO=$&t_to
  meas tran dn_q INTEG @m.xcp.xmdown_out.msky130_fd_pr__nfet_01v8[id] FROM=$&t_from TO=$&t_to
  meas tran out_mean AVG v(cp_out) FROM=$&t_from TO=$&t_to
  if up_fall < t_from | up_rise < t_from | dn_rise < t_from | dn_fall < t_from | abs(up_q) >= 1 | abs(dn_q) >= 1 | out_mean < 0
    echo "pump pulse bench: a measure failed in window $&window"
    quit 1
  end
  let up_width = up_rise - up_fall
  let dn_width = dn_fall - dn_rise
  echo "pulse_{$&window}_up_s = $&up_width"
  echo "pulse_{$&window}_up_c = $&up_q"
  echo "pulse_{$&window}_down_s = $&dn_width"
  echo "pulse_{$&window}_down_c = $&dn_q"
  echo "pulse_{$&window}_out_v = $&out_mean"
  let window = window + 1
end
quit 0
.endc
.end
