Pump charge into the loop filter, driven by the phase detector with one phase error a cycle

.include ../blocks/bias.spice
.include ../blocks/chargepump.spice
.include ../blocks/loopfilter.spice
.include ../blocks/pfd.spice
.include bench_drivers.spice
.include loop_codes.spice
.include pump_detector.spice
.options method=trap

.param band=0 trim=16 gain=6
.param preset1=1 preset0=0  $ filter tap held until the release
.param period=10n
.param t_release=5n t_first=10n t_edge=40p t_max=10p probe_hz=100meg
.param c_hold=0  $ extra capacitance on the filter's input: 1u holds the pump node still, for the memory check
.include pump_charge_errors.spice  $ cycles and error_1 to error_<cycles>, with their .csparam lines

* SUPPLIES
Vdd vdd 0 {vdd}
Vaux aux 0 {vdd}

* FILTER
* It is held at the preset tap through the operating point and let go before the first edge. The
* pump's charge is counted in the zero-volt source in front of it.
Vcharge cp_out lf_in 0
Iprobe 0 cp_out DC 0 AC 1
Xlf vdd 0 lf_in vctrl preset1 preset0 vset_lo vset_mid vset_hi loopfilter
Chold lf_in 0 {c_hold}
Vpreset1 preset1 0 PWL(0 {vdd*preset1} {t_release} {vdd*preset1} {t_release+50p} 0)
Vpreset0 preset0 0 PWL(0 {vdd*preset0} {t_release} {vdd*preset0} {t_release+50p} 0)

* CLOCK SOURCES
* Both trains are written in .control, each divider edge moved from its reference edge by the
* cycle's phase error.
Vref ref_src 0 PWL(0 0 1n 0)
Vdiv div_src 0 PWL(0 0 1n 0)

.csparam vdd={vdd}
.csparam period={period}
.csparam t_first={t_first}
.csparam t_edge={t_edge}
.csparam t_max={t_max}
.csparam probe_hz={probe_hz}

.control
set num_threads=1

* EDGE TRAINS
* Edge 0 has no error, because the detector's first decision from rest is not counted. Edge k
* carries error_k, positive when the divider edge comes late, so that the up side leads.
let n = 2 + 8*(cycles + 1)
let ref_wave = vector(n)*0
let shift = vector(n)*0
let k = 0
while k <= cycles
  let error = 0
  if k > 0
    let error = error_{$&k}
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

* PUMP OUTPUT CAPACITANCE
* The pump's own output node holds part of each pulse's charge at the end of a cycle, and the filter
* fit counts that capacitance in C2. It is taken from the idle pump at the tap and added back below.
set last_plot = "$curplot"
ac lin 1 $&probe_hz $&probe_hz
strcmp unchanged "$curplot" "$last_plot"
if $unchanged eq 0
  echo "pump charge bench: ac analysis did not run"
  quit 1
end
let admittance = (1 - i(vcharge))/v(cp_out)
let pump_c = imag(admittance)/(2*pi*probe_hz)
echo "pump_out_f = $&pump_c"
if pump_c <= 0
  echo "pump charge bench: the pump's output capacitance is not positive"
  quit 1
end
set pump_farad = "$&pump_c"

* TRANSIENT
save cp_out i(vcharge)
let t_stop = t_first + (cycles + 0.5)*period
set last_plot = "$curplot"
tran 1p $&t_stop 0 $&t_max
strcmp unchanged "$curplot" "$last_plot"
if $unchanged eq 0
  echo "pump charge bench: transient did not run"
  quit 1
end

* CHARGE IN EACH CYCLE
* A cycle spans one period around its reference edge, which holds both pulses and the reset. Its
* charge is what went into the filter and what stayed on the pump's output.
echo "cycles = $&cycles"
let cycle = 1
while cycle <= cycles
  let t_from = t_first + (cycle - 0.5)*period
  let t_to = t_from + period
  let charge = 1
  let out_mean = -1
  let out_from = -1
  let out_to = -1
  meas tran charge INTEG i(vcharge) FROM=$&t_from TO=$&t_to
  meas tran out_mean AVG v(cp_out) FROM=$&t_from TO=$&t_to
  meas tran out_from FIND v(cp_out) AT=$&t_from
  meas tran out_to FIND v(cp_out) AT=$&t_to
  if abs(charge) >= 1 | out_mean < 0 | out_from < 0 | out_to < 0
    echo "pump charge bench: a measure failed in cycle $&cycle"
    quit 1
  end
  let error = error_{$&cycle}
  let charge = charge + $pump_farad*(out_to - out_from)
  echo "cycle_{$&cycle}_error_s = $&error"
  echo "cycle_{$&cycle}_charge_c = $&charge"
  echo "cycle_{$&cycle}_out_v = $&out_mean"
  let cycle = cycle + 1
end
quit 0
.endc
.end
