Divider top frequency at the extreme moduli, fed by the bias

.include ../blocks/bias.spice
.include ../blocks/cml23.spice
.include ../blocks/cml2cmos.spice
.include ../blocks/tspc23.spice
.include ../blocks/platch.spice
.include ../blocks/retime.spice
.include ../blocks/divider.spice
.include bench_drivers.spice
.options method=trap

.param f_low=2.5e9 f_high=3.5e9 steps=2 peak=0.4  $ tank swing per side
.param settle=10 spare=4  $ input cycles before the counted edges and after them

* SUPPLY
Vdd vdd 0 {vdd}

* MODULUS 16
Xbias16 vdd 0 vdd ib_cp16 ib_vco16 ib_cml16 ib_amp16 vset_lo16 vset_mid16 vset_hi16 bias
XMrx_cp16 ib_cp16 ib_cp16 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMrx_vco16 ib_vco16 ib_vco16 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=5
XMrx_amp16 ib_amp16 ib_amp16 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
Vtankp16 tankp_src16 0 SIN({vdd/2} {peak} {f_low})
Vtankn16 tankn_src16 0 SIN({vdd/2} {-peak} {f_low})
Rtankp16 tankp_src16 tankp16 100
Rtankn16 tankn_src16 tankn16 100
Xdiv16 vdd 0 tankp16 tankn16 ib_cml16 0 0 0 0 div_clk16 half16 divider
Xload16 div_clk16 div_load16 vdd bench_inverter
Cw_div_clk16 div_clk16 0 10f

* MODULUS 31
Xbias31 vdd 0 vdd ib_cp31 ib_vco31 ib_cml31 ib_amp31 vset_lo31 vset_mid31 vset_hi31 bias
XMrx_cp31 ib_cp31 ib_cp31 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMrx_vco31 ib_vco31 ib_vco31 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=5
XMrx_amp31 ib_amp31 ib_amp31 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
Vtankp31 tankp_src31 0 SIN({vdd/2} {peak} {f_low})
Vtankn31 tankn_src31 0 SIN({vdd/2} {-peak} {f_low})
Rtankp31 tankp_src31 tankp31 100
Rtankn31 tankn_src31 tankn31 100
Xdiv31 vdd 0 tankp31 tankn31 ib_cml31 vdd vdd vdd vdd div_clk31 half31 divider
Xload31 div_clk31 div_load31 vdd bench_inverter
Cw_div_clk31 div_clk31 0 10f

.csparam vdd={vdd}
.csparam f_low={f_low}
.csparam f_high={f_high}
.csparam steps={steps}
.csparam peak={peak}
.csparam settle={settle}
.csparam spare={spare}

.control
set num_threads=1

* TRIALS
* Trial 0 runs at f_low, where both moduli must count, and the rest bisect up to f_high. Each
* trial counts the input cycles between the first two rising edges of div_clk after the settle
* cycles, so it runs for the settle cycles, twice the larger modulus and the spare cycles.
* Every transient adds the node voltage vdd to its plot, which hides the parameter of that name,
* and loop state is kept in shell variables, because every transient starts a new plot.
let supply = vdd
let middle = vdd/2
let cycles = settle + 2*31 + spare
let trials = 1 + steps
let bound = f_low
set low = "$&bound"
let bound = f_high
set high = "$&bound"
set trial = 0
while $trial < trials
  if $trial = 0
    let frequency_now = f_low
  else
    let frequency_now = ($low + $high)/2
  end
  set frequency = "$&frequency_now"
  let sine = vector(3)
  let sine[0] = middle
  let sine[1] = peak
  let sine[2] = frequency_now
  alter @vtankp16[sin] = sine
  alter @vtankp31[sin] = sine
  let sine[1] = -peak
  alter @vtankn16[sin] = sine
  alter @vtankn31[sin] = sine
  let applied = @vtankn31[sin]
  if abs(applied[2] - frequency_now) > 1 | abs(applied[1] + peak) > 1e-6
    echo "divider bench: the tank sources were not set in trial $trial"
    quit 1
  end
  let step = 1/(50*frequency_now)
  let stop = cycles/frequency_now
  let from = settle/frequency_now

  set last_plot = "$curplot"
  tran $&step $&stop 0 $&step
  strcmp unchanged "$curplot" "$last_plot"
  if $unchanged eq 0
    echo "divider bench: trial $trial did not run"
    quit 1
  end

  let counts = 1
  let modulus = 16
  while modulus < 32
    let edge_a = -1
    let edge_b = -1
    meas tran edge_a WHEN v(div_clk{$&modulus})=$&middle RISE=1 FROM=$&from
    meas tran edge_b WHEN v(div_clk{$&modulus})=$&middle RISE=2 FROM=$&from
    let ratio = (edge_b - edge_a)*$frequency
    echo "trial_{$trial}_ratio_{$&modulus} = $&ratio"
    if edge_a < 0 | edge_b < 0 | abs(ratio - modulus) > 0.25
      let counts = 0
    end
    let modulus = modulus + 15
  end
  echo "trial_{$trial}_hz = $frequency"
  echo "trial_{$trial}_counts = $&counts"

  * BISECTION
  if $trial > 0
    if counts = 1
      set low = "$frequency"
    else
      set high = "$frequency"
    end
  end
  let next = $trial + 1
  set trial = "$&next"
end
quit 0
.endc
.end
