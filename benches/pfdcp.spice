PFD and charge pump from the bias into the loop filter: trim null, zero-charge phase, arbiter flip and untrimmed beta

.include ../blocks/bias.spice
.include ../blocks/chargepump.spice
.include ../blocks/loopfilter.spice
.include ../blocks/pfd.spice
.include bench_drivers.spice
.include pump_detector.spice
* Tighter than the default tolerance, because each cycle's net charge is the small difference of two
* pulses of about 27 fC. At 10 ps steps and the default reltol the charge near zero phase moved by
* 0.1 fC (1 ps of phase) against 2.5 ps steps. At reltol=1e-4 and 200 ps steps it sits 0.035 to
* 0.05 fC high in every cycle.
.options method=trap reltol=1e-4

.param gain=6 trim_reset=16
.param period=10n t_edge=40p t_max=200p t_release=5n t_first=10n
.param sweep_step=8 sweep_settle=30n  $ trim sweep: codes 0, 8, 16, 24 and 31 at zero phase error
.param zero_below=3 zero_above=4 zero_phase=8p zero_settle=30n  $ zero-charge run: codes around its centre
.param kink_phase=30p near_phase=350p far_phase=900p  $ last code: kink, then the curve's outer lines
.param steps=6 span=40p t_decide=1.5n trial_first=2n trial_read=3n  $ arbiter bisection
* Run 2 is centred where the lock phase meets the arbiter's flip. The lock phase moves about 4.2 ps a
* code at tt, each code adds about 0.97 % of up current, and lock_lead is the period times the mean of
* the quantizer's (t - b)+, by which a pump with beta off 1 moves the lock phase from the zero-charge one.
.param lock_step=4.2p trim_share=0.0097 lock_lead=154p
.param beta_low_v=0.45 beta_high_v=1.25 probe_hz=100meg

* SUPPLIES
Vdd vdd 0 {vdd}
Vaux aux 0 {vdd}

* CODES
Vgain3 gain3 0 {vdd*(floor(gain/8)-2*floor(gain/16))}
Vgain2 gain2 0 {vdd*(floor(gain/4)-2*floor(gain/8))}
Vgain1 gain1 0 {vdd*(floor(gain/2)-2*floor(gain/4))}
Vgain0 gain0 0 {vdd*(gain-2*floor(gain/2))}
* The trim bits are written in .control for each run.
Vtrim_up4 trim_up4 0 PWL(0 {vdd*(floor(trim_reset/16)-2*floor(trim_reset/32))} 1n {vdd*(floor(trim_reset/16)-2*floor(trim_reset/32))})
Vtrim_up3 trim_up3 0 PWL(0 {vdd*(floor(trim_reset/8)-2*floor(trim_reset/16))} 1n {vdd*(floor(trim_reset/8)-2*floor(trim_reset/16))})
Vtrim_up2 trim_up2 0 PWL(0 {vdd*(floor(trim_reset/4)-2*floor(trim_reset/8))} 1n {vdd*(floor(trim_reset/4)-2*floor(trim_reset/8))})
Vtrim_up1 trim_up1 0 PWL(0 {vdd*(floor(trim_reset/2)-2*floor(trim_reset/4))} 1n {vdd*(floor(trim_reset/2)-2*floor(trim_reset/4))})
Vtrim_up0 trim_up0 0 PWL(0 {vdd*(trim_reset-2*floor(trim_reset/2))} 1n {vdd*(trim_reset-2*floor(trim_reset/2))})

* FILTER
* Held at the middle tap through the operating point and let go before the first edge. The pump's
* charge is counted in the zero-volt source in front of it.
Vcharge cp_out lf_in 0
Iprobe 0 cp_out DC 0 AC 1
Xlf vdd 0 lf_in vctrl preset1 preset0 vset_lo vset_mid vset_hi loopfilter
Vpreset1 preset1 0 PWL(0 {vdd} {t_release} {vdd} {t_release+50p} 0)
Vpreset0 preset0 0 0

* DC FIXTURE
* Open except in the current operating points, where it holds the filter's input and sets the pump's
* switches over the PFD's own drivers.
Vhold hold 0 0.85
Rhold hold lf_in 1e12
Vforce_up force_up 0 0
Vforce_upb force_upb 0 {vdd}
Vforce_dn force_dn 0 0
Vforce_dnb force_dnb 0 {vdd}
Rforce_up force_up up 1e12
Rforce_upb force_upb upb 1e12
Rforce_dn force_dn dn 1e12
Rforce_dnb force_dnb dnb 1e12

* CLOCK SOURCES
* Both trains are written in .control. A phase error is positive when the divider edge comes late.
Vref ref_src 0 PWL(0 0 1n 0)
Vdiv div_src 0 PWL(0 0 1n 0)

.csparam vdd={vdd}
.csparam trim_reset={trim_reset}
.csparam period={period}
.csparam t_edge={t_edge}
.csparam t_max={t_max}
.csparam t_first={t_first}
.csparam t_release={t_release}
.csparam sweep_step={sweep_step}
.csparam sweep_settle={sweep_settle}
.csparam zero_below={zero_below}
.csparam zero_above={zero_above}
.csparam zero_phase={zero_phase}
.csparam zero_settle={zero_settle}
.csparam kink_phase={kink_phase}
.csparam near_phase={near_phase}
.csparam far_phase={far_phase}
.csparam steps={steps}
.csparam span={span}
.csparam lock_step={lock_step}
.csparam trim_share={trim_share}
.csparam lock_lead={lock_lead}
.csparam t_decide={t_decide}
.csparam trial_first={trial_first}
.csparam trial_read={trial_read}
.csparam beta_low_v={beta_low_v}
.csparam beta_high_v={beta_high_v}
.csparam probe_hz={probe_hz}

.control
set num_threads=1

* CONSTANTS
* Every analysis adds the node voltage vdd to its plot, which hides the parameter of that name, and
* a vector made after an analysis lives in that analysis's plot. So vectors that later runs read are
* made in the constants plot, and figures pass between runs in shell variables.
let supply = vdd
let half = supply/2
let high_level = 0.8*supply
let low_level = 0.2*supply
let codes_top = 31
let sweep_count = floor((codes_top - 1)/sweep_step) + 2
let sweep_codes = vector(sweep_count)*sweep_step
let sweep_codes[sweep_count - 1] = codes_top
let zero_count = zero_below + zero_above + 1
let bit_weight = vector(5)
let bit_weight = 2^bit_weight

* UNTRIMMED BETA
* The filter's input is held and the pump's switches are set over the PFD's drivers, at the reset code.
* The preset is open, because through it the hold would pull the bias block's ladder.
alter @vpreset1[pwl] = [ 0 0 1n 0 ]
alter rhold = 10m
alter rforce_up = 10m
alter rforce_upb = 10m
alter rforce_dn = 10m
alter rforce_dnb = 10m
foreach up_on 1 0
  if $up_on = 1
    alter vforce_up dc = $&supply
    alter vforce_upb dc = 0
    alter vforce_dn dc = 0
    alter vforce_dnb dc = $&supply
  else
    alter vforce_up dc = 0
    alter vforce_upb dc = $&supply
    alter vforce_dn dc = $&supply
    alter vforce_dnb dc = 0
  end
  foreach high_end 0 1
    let held = beta_low_v + $high_end*(beta_high_v - beta_low_v)
    alter vhold dc = $&held
    set last_plot = "$curplot"
    op
    strcmp unchanged "$curplot" "$last_plot"
    if $unchanged eq 0
      echo "pfdcp: current operating point did not run"
      quit 1
    end
    let current = (2*$up_on - 1)*i(vcharge)*1e6
    set current_{$up_on}_{$high_end} = "$&current"
  end
end
echo "iup_low_ua = $current_1_0"
echo "iup_high_ua = $current_1_1"
echo "idn_low_ua = $current_0_0"
echo "idn_high_ua = $current_0_1"
let beta_low = $current_1_0/$current_0_0
let beta_high = $current_1_1/$current_0_1
echo "beta_low = $&beta_low"
echo "beta_high = $&beta_high"
let beta_mean = (beta_low + beta_high)/2
set beta_mean = "$&beta_mean"
alter rhold = 1e12
alter rforce_up = 1e12
alter rforce_upb = 1e12
alter rforce_dn = 1e12
alter rforce_dnb = 1e12
let preset_wave = vector(6)*0
let preset_wave[1] = supply
let preset_wave[2] = t_release
let preset_wave[3] = supply
let preset_wave[4] = t_release + 50p
alter @vpreset1[pwl] = preset_wave

* PUMP OUTPUT CAPACITANCE
* The pump's own output node keeps part of each pulse's charge at the end of a cycle. It is taken
* from the idle pump and added back to each cycle's charge.
set last_plot = "$curplot"
ac lin 1 $&probe_hz $&probe_hz
strcmp unchanged "$curplot" "$last_plot"
if $unchanged eq 0
  echo "pfdcp: ac analysis did not run"
  quit 1
end
let admittance = (1 - i(vcharge))/v(cp_out)
let pump_c = imag(admittance)/(2*pi*probe_hz)
if pump_c <= 0
  echo "pfdcp: the pump's output capacitance is not positive"
  quit 1
end
let pump_ff = pump_c*1e15
echo "pump_out_ff = $&pump_ff"
set pump_farad = "$&pump_c"

* TRIM SWEEP AND ZERO-CHARGE RUN
* Run 1 steps the trim through sweep_codes at zero phase error. The arbiter's flip is found between
* the runs. Run 2 steps the trim through the codes around the one where the lock phase should meet
* the flip, with a cycle at minus and at plus zero_phase. At its last code it goes on to minus and
* plus kink_phase, for the reset's delay on each side of the pump's kink, and to the outer lines of
* the charge curve. The near phase runs twice around its opposite, which gives the pump's one-cycle
* memory. A code change is followed by a spell without edges, because the up mirror takes about
* 30 ns to settle. Run 2's spell leaves about 0.15 % of the up current. The first edge of each run,
* from rest, is not counted.
set null_code = -1
foreach stage 1 2
  if $stage = 2
    * ARBITER FLIP
    * Each trial runs two pairs of edges from rest at the null code, both moved by the trial's shift,
    * and reads early after the second pair. The bracket's open ends run first, and the rest bisect
    * the flip.
    setplot const
    let edge_one = trial_first
    let edge_two = trial_first + period
    let t_stop = edge_two + trial_read
    let bit = 0
    while bit < 5
      let level = supply*(floor($null_code/bit_weight[bit]) - 2*floor($null_code/(2*bit_weight[bit])))
      if bit = 0
        alter @vtrim_up0[pwl] = [ 0 $&level 1n $&level ]
      end
      if bit = 1
        alter @vtrim_up1[pwl] = [ 0 $&level 1n $&level ]
      end
      if bit = 2
        alter @vtrim_up2[pwl] = [ 0 $&level 1n $&level ]
      end
      if bit = 3
        alter @vtrim_up3[pwl] = [ 0 $&level 1n $&level ]
      end
      if bit = 4
        alter @vtrim_up4[pwl] = [ 0 $&level 1n $&level ]
      end
      let bit = bit + 1
    end
    let ref_wave = vector(18)*0
    let ref_wave[2] = edge_one - t_edge/2
    let ref_wave[4] = edge_one + t_edge/2
    let ref_wave[5] = supply
    let ref_wave[6] = edge_one + period/2 - t_edge/2
    let ref_wave[7] = supply
    let ref_wave[8] = edge_one + period/2 + t_edge/2
    let ref_wave[10] = edge_two - t_edge/2
    let ref_wave[12] = edge_two + t_edge/2
    let ref_wave[13] = supply
    let ref_wave[14] = edge_two + period/2 - t_edge/2
    let ref_wave[15] = supply
    let ref_wave[16] = edge_two + period
    let ref_wave[17] = supply
    alter @vref[pwl] = ref_wave
    let moved = vector(18)*0
    let index = 2
    while index < 16
      let moved[index] = 1
      let index = index + 2
    end
    let trial_count = steps + run_low + run_high
    set trial_last = "$&trial_count"
    set trial = 1
    while $trial <= $trial_last
      setplot const
      let shift_now = ($low + $high)/2
      let end_trial = ($trial le run_low + run_high)
      if end_trial & $trial <= run_low
        let shift_now = $low
      end
      if end_trial & $trial > run_low
        let shift_now = $high
      end
      set shift = "$&shift_now"
      let div_wave = ref_wave + shift_now*moved
      alter @vdiv[pwl] = div_wave

      set last_plot = "$curplot"
      tran 1p $&t_stop 0 $&t_max
      strcmp unchanged "$curplot" "$last_plot"
      if $unchanged eq 0
        echo "pfdcp: arbiter trial $trial did not run"
        quit 1
      end

      let t_pin = edge_two - 1n
      let ref_pin = -1
      let div_pin = -1
      meas tran ref_pin WHEN v(ref_clk)=$&half RISE=1 TD=$&t_pin
      meas tran div_pin WHEN v(div_clk)=$&half RISE=1 TD=$&t_pin
      if ref_pin < 0 | div_pin < 0
        echo "pfdcp: an edge was not found in arbiter trial $trial"
        quit 1
      end
      let early_from = max(ref_pin, div_pin) + t_decide
      let early_min = -1e3
      let early_max = -1e3
      meas tran early_min MIN v(early) FROM=$&early_from TO=$&t_stop
      meas tran early_max MAX v(early) FROM=$&early_from TO=$&t_stop
      if early_min < -1e2 | early_max < -1e2
        echo "pfdcp: early was not measured in arbiter trial $trial"
        quit 1
      end
      let decision = -1
      if early_min > high_level
        let decision = 1
      end
      if early_max < low_level
        let decision = 0
      end
      let pin_phase = (div_pin - ref_pin)*1e12
      echo "trial_{$trial}_phase_ps = $&pin_phase"
      echo "trial_{$trial}_early = $&decision"

      * BISECTION
      * An undecided trial sits on the flip itself, so the search ends there.
      if end_trial
        if decision ne (shift_now > 0)
          echo "pfdcp: early does not flip within plus and minus span"
          quit 1
        end
      else
        if decision = 1
          set high = "$shift"
        end
        if decision = 0
          set low = "$shift"
        end
        if decision < 0
          set trial_last = "$trial"
        end
      end
      let next = $trial + 1
      set trial = "$&next"
    end
    let trials_run = $trial - 1
    echo "trials = $&trials_run"
    setplot const
    let flip_shift = ($low + $high)/2
    let beta_null = $beta_mean*(1 + trim_share*(null_value - trim_reset))
    let centre = null_value + (-(beta_null - 1)*lock_lead - flip_shift)/lock_step
    let centre_code = floor(centre + 0.5)
    set centre_code = "$&centre_code"
  end

  * SCHEDULE
  setplot const
  if $stage = 1
    let stage_codes = sweep_codes
    let phase_count = 1
    let settle = sweep_settle
    let extra = 0
  else
    let first_code = $centre_code - zero_below
    if first_code < 0
      let first_code = 0
    end
    if first_code + zero_count - 1 > codes_top
      let first_code = codes_top - zero_count + 1
    end
    let stage_codes = first_code + vector(zero_count)
    let phase_count = 2
    let settle = zero_settle
    let extra = 7
  end
  let code_count = length(stage_codes)
  let edges = 1 + code_count*phase_count + extra
  let edge_time = vector(edges)*0
  let edge_phase = vector(edges)*0
  let edge_code = vector(edges)*0
  let edge_charge = vector(edges)*0
  let edge_decision = vector(edges)*0
  let change_time = vector(code_count)*0
  let edge_time[0] = t_first
  let edge_code[0] = stage_codes[0]
  let next = t_first + period
  let edge = 1
  let code_index = 0
  while code_index < code_count
    if code_index > 0
      let change_time[code_index] = next - period/2 + 1n
      let next = change_time[code_index] + settle
    end
    let phase_index = 0
    while phase_index < phase_count
      let edge_time[edge] = next
      if phase_count = 2
        let edge_phase[edge] = (2*phase_index - 1)*zero_phase
      end
      let edge_code[edge] = stage_codes[code_index]
      let next = next + period
      let edge = edge + 1
      let phase_index = phase_index + 1
    end
    let code_index = code_index + 1
  end
  if extra > 0
    let outer = vector(extra)
    let outer[0] = -kink_phase
    let outer[1] = kink_phase
    let outer[2] = near_phase
    let outer[3] = -near_phase
    let outer[4] = near_phase
    let outer[5] = far_phase
    let outer[6] = -far_phase
    let index = 0
    while edge < edges
      let edge_time[edge] = next
      let edge_phase[edge] = outer[index]
      let edge_code[edge] = stage_codes[code_count - 1]
      let next = next + period
      let edge = edge + 1
      let index = index + 1
    end
  end
  let t_stop = next - period/2 + 1n

  * EDGE TRAINS
  let ref_wave = vector(2 + 8*edges)*0
  let div_wave = vector(2 + 8*edges)*0
  let edge = 0
  while edge < edges
    let base = 2 + 8*edge
    let ref_wave[base] = edge_time[edge] - t_edge/2
    let ref_wave[base + 2] = edge_time[edge] + t_edge/2
    let ref_wave[base + 3] = supply
    let ref_wave[base + 4] = edge_time[edge] + period/2 - t_edge/2
    let ref_wave[base + 5] = supply
    let ref_wave[base + 6] = edge_time[edge] + period/2 + t_edge/2
    let div_wave[base] = ref_wave[base] + edge_phase[edge]
    let div_wave[base + 2] = ref_wave[base + 2] + edge_phase[edge]
    let div_wave[base + 3] = supply
    let div_wave[base + 4] = ref_wave[base + 4] + edge_phase[edge]
    let div_wave[base + 5] = supply
    let div_wave[base + 6] = ref_wave[base + 6] + edge_phase[edge]
    let edge = edge + 1
  end
  alter @vref[pwl] = ref_wave
  alter @vdiv[pwl] = div_wave

  * TRIM BITS
  let bit = 0
  while bit < 5
    let bit_wave = vector(2 + 4*code_count)*0
    let level = floor(stage_codes[0]/bit_weight[bit]) - 2*floor(stage_codes[0]/(2*bit_weight[bit]))
    let bit_wave[1] = supply*level
    let code_index = 1
    while code_index < code_count
      let base = 4*code_index - 2
      let bit_wave[base] = change_time[code_index]
      let bit_wave[base + 1] = supply*level
      let level = floor(stage_codes[code_index]/bit_weight[bit]) - 2*floor(stage_codes[code_index]/(2*bit_weight[bit]))
      let bit_wave[base + 2] = change_time[code_index] + 50p
      let bit_wave[base + 3] = supply*level
      let code_index = code_index + 1
    end
    let base = 4*code_count - 2
    let bit_wave[base] = t_stop + 1n
    let bit_wave[base + 1] = supply*level
    let bit_wave[base + 2] = t_stop + 2n
    let bit_wave[base + 3] = supply*level
    if bit = 0
      alter @vtrim_up0[pwl] = bit_wave
    end
    if bit = 1
      alter @vtrim_up1[pwl] = bit_wave
    end
    if bit = 2
      alter @vtrim_up2[pwl] = bit_wave
    end
    if bit = 3
      alter @vtrim_up3[pwl] = bit_wave
    end
    if bit = 4
      alter @vtrim_up4[pwl] = bit_wave
    end
    let bit = bit + 1
  end

  * TRANSIENT
  set last_plot = "$curplot"
  tran 1p $&t_stop 0 $&t_max
  strcmp unchanged "$curplot" "$last_plot"
  if $unchanged eq 0
    echo "pfdcp: run $stage did not run"
    quit 1
  end

  * EACH CYCLE
  * Charge over one period around the reference edge, with what stayed on the pump's output; the
  * phase error at the PFD's pins; the arbiter's decision; the reset's delay after the later edge,
  * at the up output.
  let cycles = edges - 1
  echo "run_{$stage}_cycles = $&cycles"
  let edge = 1
  while edge < edges
    let t_from = edge_time[edge] - period/2
    let t_to = t_from + period
    let t_pin = edge_time[edge] - 1n
    let charge = 1
    let out_mean = -1
    let out_from = -1
    let out_to = -1
    let ref_pin = -1
    let div_pin = -1
    meas tran charge INTEG i(vcharge) FROM=$&t_from TO=$&t_to
    meas tran out_mean AVG v(cp_out) FROM=$&t_from TO=$&t_to
    meas tran out_from FIND v(cp_out) AT=$&t_from
    meas tran out_to FIND v(cp_out) AT=$&t_to
    meas tran ref_pin WHEN v(ref_clk)=$&half RISE=1 TD=$&t_pin
    meas tran div_pin WHEN v(div_clk)=$&half RISE=1 TD=$&t_pin
    if abs(charge) >= 1 | out_mean < 0 | out_from < 0 | out_to < 0 | ref_pin < 0 | div_pin < 0
      echo "pfdcp: a measure failed in run $stage cycle $&edge"
      quit 1
    end
    let later = max(ref_pin, div_pin)
    let early_from = later + t_decide
    let early_to = later + period/2 - 1n
    let early_min = -1e3
    let early_max = -1e3
    let up_end = -1
    meas tran early_min MIN v(early) FROM=$&early_from TO=$&early_to
    meas tran early_max MAX v(early) FROM=$&early_from TO=$&early_to
    meas tran up_end WHEN v(up)=$&half FALL=1 TD=$&later
    if early_min < -1e2 | early_max < -1e2 | up_end < 0
      echo "pfdcp: a measure failed in run $stage cycle $&edge"
      quit 1
    end
    let decision = -1
    if early_min > high_level
      let decision = 1
    end
    if early_max < low_level
      let decision = 0
    end
    let charge = charge + $pump_farad*(out_to - out_from)
    let code_now = edge_code[edge]
    let pin_phase = (div_pin - ref_pin)*1e12
    let reset_delay = (up_end - later)*1e12
    let charge_fc = charge*1e15
    echo "run_{$stage}_{$&edge}_code = $&code_now"
    echo "run_{$stage}_{$&edge}_phase_ps = $&pin_phase"
    echo "run_{$stage}_{$&edge}_charge_fc = $&charge_fc"
    echo "run_{$stage}_{$&edge}_out_v = $&out_mean"
    echo "run_{$stage}_{$&edge}_early = $&decision"
    echo "run_{$stage}_{$&edge}_reset_ps = $&reset_delay"
    let edge_charge[edge] = charge
    let edge_decision[edge] = decision
    let edge = edge + 1
  end

  * NULL CODE
  * The charge at zero phase error rises with the code. The null is where it first changes sign, and
  * with no change of sign the end code nearer zero stands in for it; run 2 shows how far off that is.
  if $stage = 1
    setplot const
    let null_value = -1
    let code_index = 0
    while code_index < code_count - 1
      let low_charge = edge_charge[code_index + 1]
      let high_charge = edge_charge[code_index + 2]
      if null_value < 0 & low_charge <= 0 & high_charge > 0
        let share = -low_charge/(high_charge - low_charge)
        let null_value = stage_codes[code_index] + share*(stage_codes[code_index + 1] - stage_codes[code_index])
      end
      let code_index = code_index + 1
    end
    if null_value < 0
      if edge_charge[1] > 0
        let null_value = 0
      else
        let null_value = codes_top
      end
    end
    let null_rounded = floor(null_value + 0.5)
    echo "null_code = $&null_value"
    set null_code = "$&null_rounded"
  end

  * ARBITER BRACKET
  * Run 1's cycles, all at zero phase error, put the flip above zero when they left early low and
  * below it when they left it high, so one end of plus or minus span closes the bracket. Where they
  * disagree, both ends run.
  if $stage = 1
    setplot const
    let high_count = 0
    let edge = 1
    while edge < edges
      if edge_decision[edge] = 1
        let high_count = high_count + 1
      end
      let edge = edge + 1
    end
    let low_shift = -span*(high_count gt 0)
    let high_shift = span*(high_count lt edges - 1)
    let run_low = (high_count gt 0)
    let run_high = (high_count lt edges - 1)
    set low = "$&low_shift"
    set high = "$&high_shift"
  else
    let out_v = mean(v(cp_out))
    set run_volts = "$&out_v"
  end
end

* TRIMMED CURRENTS
* Up current at the ends of run 2's codes and the down current, with the filter's input held at the
* mean voltage of run 2.
setplot const
alter @vpreset1[pwl] = [ 0 0 1n 0 ]
alter rhold = 10m
alter rforce_up = 10m
alter rforce_upb = 10m
alter rforce_dn = 10m
alter rforce_dnb = 10m
alter vhold dc = $run_volts
echo "run_out_v = $run_volts"
alter vforce_up dc = 0
alter vforce_upb dc = $&supply
alter vforce_dn dc = $&supply
alter vforce_dnb dc = 0
set last_plot = "$curplot"
op
strcmp unchanged "$curplot" "$last_plot"
if $unchanged eq 0
  echo "pfdcp: down current operating point did not run"
  quit 1
end
let current = -i(vcharge)*1e6
echo "idn_run_ua = $&current"
alter vforce_up dc = $&supply
alter vforce_upb dc = 0
alter vforce_dn dc = 0
alter vforce_dnb dc = $&supply
foreach end_index 0 1
  setplot const
  let code_now = stage_codes[$end_index*(zero_count - 1)]
  let bit = 0
  while bit < 5
    let level = supply*(floor(code_now/bit_weight[bit]) - 2*floor(code_now/(2*bit_weight[bit])))
    if bit = 0
      alter @vtrim_up0[pwl] = [ 0 $&level 1n $&level ]
    end
    if bit = 1
      alter @vtrim_up1[pwl] = [ 0 $&level 1n $&level ]
    end
    if bit = 2
      alter @vtrim_up2[pwl] = [ 0 $&level 1n $&level ]
    end
    if bit = 3
      alter @vtrim_up3[pwl] = [ 0 $&level 1n $&level ]
    end
    if bit = 4
      alter @vtrim_up4[pwl] = [ 0 $&level 1n $&level ]
    end
    let bit = bit + 1
  end
  set last_plot = "$curplot"
  op
  strcmp unchanged "$curplot" "$last_plot"
  if $unchanged eq 0
    echo "pfdcp: up current operating point did not run"
    quit 1
  end
  let current = i(vcharge)*1e6
  echo "iup_code_{$&code_now}_ua = $&current"
end
quit 0
.endc
.end
