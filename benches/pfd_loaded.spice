Phase detector reset overlap, arbiter offset and arbiter decision delay, loaded by the pump

.include ../blocks/bias.spice
.include ../blocks/chargepump.spice
.include ../blocks/pfd.spice
.include bench_drivers.spice
.include loop_codes.spice
.include pump_detector.spice
.options method=trap

.param band=0 trim=16 gain=6
.param reference=100e6 span=20p steps=7
* The first edge can come early, because the bias and detector start settled from the operating
* point. early settles up to 0.8 ns after the later edge at tt (1.0 ns at ss) and is read from
* 1.5 ns on. A 20 ps step moves the overlap by up to 1.9 ps (ss).
.param t_first=1n t_decide=1.5n t_stop=3n t_edge=40p t_max=10p

* SUPPLIES
Vdd vdd 0 {vdd}
Vaux aux 0 {vdd}
Vout cp_out 0 0.85

* CLOCK SOURCES
* The divider's first edge is moved by each trial's shift in .control.
Vref ref_src 0 PULSE(0 {vdd} {t_first} {t_edge} {t_edge} {0.5/reference - t_edge} {1/reference})
Vdiv div_src 0 PULSE(0 {vdd} {t_first} {t_edge} {t_edge} {0.5/reference - t_edge} {1/reference})

.csparam vdd={vdd}
.csparam reference={reference}
.csparam span={span}
.csparam steps={steps}
.csparam t_first={t_first}
.csparam t_decide={t_decide}
.csparam t_stop={t_stop}
.csparam t_edge={t_edge}
.csparam t_max={t_max}

.control
set num_threads=1

* TIMING
* Every transient adds the node voltage vdd to its plot, which hides the parameter of that name,
* so the supply is copied before the first one.
let supply = vdd
let period = 1/reference
let second = t_first + period
let stop = second + t_stop
let half = supply/2
let pulse_width = period/2 - t_edge
let high_level = 0.8*supply
let low_level = 0.2*supply

* TRIALS
* The second edge of each clock is the one measured. Trial 0 has no shift and gives the reset
* overlap, trials 1 and 2 bracket the arbiter's flip, and the rest bisect it.
* Loop state is kept in shell variables, because every transient starts a new plot.
let trials = 3 + steps
let bound = span
set low = "-$&bound"
set high = "$&bound"
set trial = 0
while $trial < trials
  if $trial = 0
    let shift_now = 0
  end
  if $trial = 1
    let shift_now = $low
  end
  if $trial = 2
    let shift_now = $high
  end
  if $trial > 2
    let shift_now = ($low + $high)/2
  end
  set shift = "$&shift_now"
  let start_div = t_first + shift_now
  let source = vector(7)*0
  let source[1] = supply
  let source[2] = start_div
  let source[3] = t_edge
  let source[4] = t_edge
  let source[5] = pulse_width
  let source[6] = period
  alter @vdiv[pulse] = source
  let applied = @vdiv[pulse]
  if abs(applied[2] - start_div) > 1e-18
    echo "pfd bench: the divider source was not moved in trial $trial"
    quit 1
  end

  set last_plot = "$curplot"
  tran 1p $&stop 0 $&t_max
  strcmp unchanged "$curplot" "$last_plot"
  if $unchanged eq 0
    echo "pfd bench: trial $trial did not run"
    quit 1
  end

  let ref_edge = -1
  let div_edge = -1
  let early_min = -1e3
  let early_max = -1e3
  let early_from = second + t_decide
  meas tran ref_edge WHEN v(ref_clk)=$&half RISE=2
  meas tran div_edge WHEN v(div_clk)=$&half RISE=2
  meas tran early_min MIN v(early) FROM=$&early_from TO=$&stop
  meas tran early_max MAX v(early) FROM=$&early_from TO=$&stop
  if ref_edge < 0 | div_edge < 0 | early_min < -1e2 | early_max < -1e2
    echo "pfd bench: a measure failed in trial $trial"
    quit 1
  end
  let decision = -1
  if early_min > high_level
    let decision = 1
  end
  if early_max < low_level
    let decision = 0
  end
  if decision < 0
    echo "pfd bench: early undecided in trial $trial"
    quit 1
  end
  let pin_delay = ref_edge - div_edge
  echo "trial_{$trial}_shift_s = $shift"
  echo "trial_{$trial}_delay_s = $&pin_delay"
  echo "trial_{$trial}_early = $&decision"

  * RESET OVERLAP
  if $trial = 0
    let up_rise = -1
    let up_fall = -1
    let dn_rise = -1
    let dn_fall = -1
    let overlap_from = second - 1n
    meas tran up_rise WHEN v(up)=$&half RISE=1 TD=$&overlap_from
    meas tran dn_rise WHEN v(dn)=$&half RISE=1 TD=$&overlap_from
    meas tran up_fall WHEN v(up)=$&half FALL=1 TD=$&overlap_from
    meas tran dn_fall WHEN v(dn)=$&half FALL=1 TD=$&overlap_from
    let overlap = min(up_fall, dn_fall) - max(up_rise, dn_rise)
    echo "overlap_s = $&overlap"
    echo "overlap_up_rise_s = $&up_rise"
    echo "overlap_dn_rise_s = $&dn_rise"
  end

  * BISECTION
  if $trial > 2
    if decision = 1
      set high = "$shift"
    else
      set low = "$shift"
    end
  end
  let next = $trial + 1
  set trial = "$&next"
end

* DECISION DELAY
* Each run decides its two pairs of edges opposite ways. The divider's period is stretched or
* shortened so that its second edge crosses the reference edge, and early then changes after that
* pair's later edge. The mutex is slowest at the 3 ps lead, and 300 ps is about the phase spread
* in lock.
set run = 0
foreach lead 3e-12 3e-10
  foreach rising 1 0
    if $rising = 1
      let start_div = t_first - $lead
      let period_div = period + 2*$lead
    else
      let start_div = t_first + $lead
      let period_div = period - 2*$lead
    end
    let source = vector(7)*0
    let source[1] = supply
    let source[2] = start_div
    let source[3] = t_edge
    let source[4] = t_edge
    let source[5] = pulse_width
    let source[6] = period_div
    alter @vdiv[pulse] = source
    let applied = @vdiv[pulse]
    if abs(applied[6] - period_div) > 1e-18
      echo "pfd bench: the divider source was not changed in decision run $run"
      quit 1
    end

    set last_plot = "$curplot"
    tran 1p $&stop 0 $&t_max
    strcmp unchanged "$curplot" "$last_plot"
    if $unchanged eq 0
      echo "pfd bench: decision run $run did not run"
      quit 1
    end

    let ref_edge = -1
    let div_edge = -1
    meas tran ref_edge WHEN v(ref_clk)=$&half RISE=2
    meas tran div_edge WHEN v(div_clk)=$&half RISE=2
    if ref_edge < 0 | div_edge < 0
      echo "pfd bench: an edge was not found in decision run $run"
      quit 1
    end
    let earlier = ref_edge
    let later = div_edge
    if div_edge < ref_edge
      let earlier = div_edge
      let later = ref_edge
    end

    * early must hold the first pair's decision up to the second pair and the other one after it.
    let early_before = -1e3
    let early_min = -1e3
    let early_max = -1e3
    let early_change = -1
    let early_from = later + t_decide
    meas tran early_before FIND v(early) AT=$&earlier
    meas tran early_min MIN v(early) FROM=$&early_from TO=$&stop
    meas tran early_max MAX v(early) FROM=$&early_from TO=$&stop
    if $rising = 1
      meas tran early_change WHEN v(early)=$&half RISE=1 TD=$&earlier
      let flipped = early_before < low_level & early_min > high_level
    else
      meas tran early_change WHEN v(early)=$&half FALL=1 TD=$&earlier
      let flipped = early_before > high_level & early_max < low_level
    end
    if flipped = 0 | early_change < 0
      echo "pfd bench: early did not change after the second pair in decision run $run"
      quit 1
    end
    let decision_delay = early_change - later
    echo "decision_{$run}_lead_s = $lead"
    echo "decision_{$run}_rising = $rising"
    echo "decision_{$run}_delay_s = $&decision_delay"
    let next = $run + 1
    set run = "$&next"
  end
end
echo "decision_runs = $run"
quit 0
.endc
.end
