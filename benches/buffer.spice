Output buffer duty cycle and edges at 2.4 GHz, loaded by its next stage

.include ../blocks/outbuf.spice

.param freq=2.4g amplitude=0.45 common=0.9

* SUPPLIES
Vdd vdd 0 {vdd}
Vnext vnext 0 {vdd}  $ next stage on its own supply, so idd is the buffer alone

* TANK
Vtankp tankp 0 SIN({common} {amplitude} {freq} 0 0 0)
Vtankn tankn 0 SIN({common} {amplitude} {freq} 0 0 180)
Rtankp tankp inp 100
Rtankn tankn inn 100

* BUFFER
Xbuffer vdd 0 inp inn clk_out clk_outb outbuf

* NEXT STAGE
XMnout nextout clk_out 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpout nextout clk_out vnext vnext sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnoutb nextoutb clk_outb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpoutb nextoutb clk_outb vnext vnext sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cw_clk_out clk_out 0 50f
Cw_clk_outb clk_outb 0 50f

.control
set num_threads=1
option method=trap

* Measures print to /dev/null so that only the figures appear as name = value.

* The duty-cycle trim loops settle in about 25 ns, so the count starts at 30 ns.
tran 1p 36n 0 2p

* LEVELS AND WINDOW
let vhalf = v(vdd)[0]/2
let vlow = 0.1*v(vdd)[0]
let vhigh = 0.9*v(vdd)[0]
let settle = 30n
let cycles = 12

* INPUT PERIOD
let tankdiff = v(tankp) - v(tankn)
let first = -1
let last = -1
meas tran first when tankdiff=0 rise=1 td=$&settle > /dev/null
meas tran last when tankdiff=0 rise=$&cycles td=$&settle > /dev/null
if first < 0 or last < 0
  echo "buffer: no input crossings"
  quit 1
end
let period = (last - first)/(cycles - 1)

* DUTY CYCLE
foreach node clk_out clk_outb
  let start = -1
  meas tran start when v($node)=$&vhalf rise=1 td=$&settle > /dev/null
  if start < 0
    echo "buffer: no rising edge on $node"
    quit 1
  end

  * HIGH TIME OVER THE WINDOW
  let high = 0
  let previous = start
  let k = 1
  while k <= cycles
    let next = k + 1
    let fall = -1
    let rise = -1
    meas tran fall when v($node)=$&vhalf fall=$&k td=$&start > /dev/null
    meas tran rise when v($node)=$&vhalf rise=$&next td=$&settle > /dev/null
    if fall < 0 or rise < 0
      echo "buffer: $node stops toggling"
      quit 1
    end
    if k = 1
      let firstfall = fall
    end
    let high = high + fall - previous
    let previous = rise
    let k = k + 1
  end

  * An extra or missing edge would otherwise pass as a duty-cycle error.
  let span = previous - start
  if abs(span/cycles - period) > 0.01*period
    echo "buffer: $node period differs from the input"
    quit 1
  end
  let duty_$node = 100*high/span

  * 10 TO 90 PERCENT EDGES
  let risetime = -1
  let falltime = -1
  meas tran risetime trig v($node) val=$&vlow rise=1 td=$&firstfall targ v($node) val=$&vhigh rise=1 td=$&firstfall > /dev/null
  meas tran falltime trig v($node) val=$&vhigh fall=1 td=$&start targ v($node) val=$&vlow fall=1 td=$&start > /dev/null
  if risetime < 0 or falltime < 0
    echo "buffer: $node edges not measured"
    quit 1
  end
  let rise_$node = 1e12*risetime
  let fall_$node = 1e12*falltime
end

* SUPPLY CURRENT
let current = 1
meas tran current avg i(Vdd) from=$&first to=$&last > /dev/null
if current > 0
  echo "buffer: supply current not measured"
  quit 1
end
let idd = -1e3*current

* FIGURES
echo "duty_pct = $&duty_clk_out"
echo "duty_b_pct = $&duty_clk_outb"
echo "idd_ma = $&idd"
echo "rise_ps = $&rise_clk_out"
echo "fall_ps = $&fall_clk_out"
echo "rise_b_ps = $&rise_clk_outb"
echo "fall_b_ps = $&fall_clk_outb"
.endc
.end
