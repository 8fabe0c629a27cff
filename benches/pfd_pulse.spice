PFD reset overlap, up-minus-down width and arbiter decision against phase offset at 100 MHz

.include ../blocks/pfd.spice
.option method=trap

* SUPPLIES
Vdd vdd 0 {vdd}
Vdrive drive 0 {vdd}
Vpump pump 0 0.9  $ charge pump output near mid-rail

* CLOCK SOURCES
* Both sources are inverted by their drivers, so a falling source edge is a rising clock edge.
* The divider source is rebuilt in .control with its edges moved by each phase offset in turn.
Vref ref_source 0 PULSE({vdd} 0 5n 40p 40p 4.96n 10n)
Vdiv div_source 0 PWL(0 {vdd} 1n {vdd})

* REFERENCE BUFFER AND RETIME FLOP OUTPUTS
XMref_p ref ref_source drive drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMref_n ref ref_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiv_p div div_source drive drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdiv_n div div_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

Xpfd vdd 0 ref div up upb dn dnb early pfd

* CHARGE PUMP SWITCH GATES
* About 8 fF each over a full swing with source and drain near mid-rail.
XMload_up pump up pump vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMload_upb pump upb pump vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMload_dn pump dn pump 0 sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMload_dnb pump dnb pump 0 sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58

* LOGIC INPUT
XMlogic_p sample early drive drive sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMlogic_n sample early 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

.control
set num_threads=1

* OFFSET SEQUENCE
* An offset is the divider edge time less the reference edge time, so a positive offset means ref leads.
compose offsets values (-1e-9) (-1e-10) (-1e-11) (-2e-12) (-1e-12) 0 1e-12 2e-12 1e-11 1e-10 1e-9
set names = ( m1000 m100 m10 m2 m1 0 p1 p2 p10 p100 p1000 )
let segments = length(offsets)
let cycles = 3
let period = 10n
let start = 5n
let edge = 40p

op
let supply = v(vdd)

* DIVIDER EDGES
let total = segments*cycles
let points = vector(2 + 8*total)
let points[1] = supply
let cycle = 0
while cycle < total
  let shift = offsets[floor(cycle/cycles)]
  let fall = start + cycle*period + shift
  let base = 2 + 8*cycle
  let points[$&base] = fall
  let points[$&base + 1] = supply
  let points[$&base + 2] = fall + edge
  let points[$&base + 3] = 0
  let points[$&base + 4] = fall + period/2
  let points[$&base + 5] = 0
  let points[$&base + 6] = fall + period/2 + edge
  let points[$&base + 7] = supply
  let cycle = cycle + 1
end
alter @Vdiv[pwl] = points

let stop = start + total*period
tran 1p $&stop 0 10p

* CHECKS
let supply = v(vdd)[0]
let threshold = 0.5*supply
let low_level = 0.2*supply
let high_level = 0.8*supply

let failures = 0
let shortest_overlap = 1
let worst_error = 0
let segment = 0
foreach name $names
  let shift = offsets[segment]

  * NET WIDTH IN THE LAST CYCLE
  let cycle = segment*cycles + cycles - 1
  let window = start + cycle*period - 1.5n
  let up_rise = -1
  let up_fall = -1
  let dn_rise = -1
  let dn_fall = -1
  meas tran up_rise when v(up)=$&threshold rise=1 td=$&window
  meas tran dn_rise when v(dn)=$&threshold rise=1 td=$&window
  if up_rise < 0 or dn_rise < 0
    echo "pfd_pulse: no up or dn pulse at offset $name"
    let failures = failures + 1
  else
    meas tran up_fall when v(up)=$&threshold fall=1 td=$&up_rise
    meas tran dn_fall when v(dn)=$&threshold fall=1 td=$&dn_rise
    if up_fall < 0 or dn_fall < 0
      echo "pfd_pulse: up or dn never falls at offset $name"
      let failures = failures + 1
    else
      let net_ps = floor(1e14*((up_fall - up_rise) - (dn_fall - dn_rise)) + 0.5)/100
      echo "net_{$name}_ps = $&net_ps"
      if abs(shift) <= 100p
        let error = abs(net_ps - 1e12*shift)
        if error > worst_error
          let worst_error = error
        end
      end
    end
  end

  * DECISION
  * The decision must hold from 1.5 ns after the later edge until the next pair of edges.
  let later = start + cycle*period + shift*(shift gt 0)
  let settled = later + 1.5n
  let next_pair = start + (cycle + 1)*period - 1.2n
  let early_max = -100
  let early_min = -100
  meas tran early_max max v(early) from=$&settled to=$&next_pair
  meas tran early_min min v(early) from=$&settled to=$&next_pair
  if early_max < -99 or early_min < -99
    echo "pfd_pulse: early not measured at offset $name"
    let failures = failures + 1
  else
    if early_min > high_level
      echo "early_{$name} = 1"
    else
      if early_max < low_level
        echo "early_{$name} = 0"
      else
        echo "pfd_pulse: early not settled at offset $name ($&early_min to $&early_max V)"
        let failures = failures + 1
      end
    end
  end

  * OVERLAP, CROSSINGS AND CURRENT AT ZERO OFFSET
  if shift = 0
    let first = segment*cycles
    let count = 0
    while count < cycles
      let window = start + (first + count)*period - 1.5n
      let up_rise = -1
      let up_fall = -1
      let dn_rise = -1
      let dn_fall = -1
      meas tran up_rise when v(up)=$&threshold rise=1 td=$&window
      meas tran dn_rise when v(dn)=$&threshold rise=1 td=$&window
      meas tran up_fall when v(up)=$&threshold fall=1 td=$&window
      meas tran dn_fall when v(dn)=$&threshold fall=1 td=$&window
      if up_rise < 0 or dn_rise < 0 or up_fall < 0 or dn_fall < 0
        echo "pfd_pulse: overlap not measured in cycle $&count of the zero-offset segment"
        let failures = failures + 1
      else
        let first_fall = up_fall*(up_fall lt dn_fall) + dn_fall*(up_fall ge dn_fall)
        let last_rise = up_rise*(up_rise gt dn_rise) + dn_rise*(up_rise le dn_rise)
        let overlap = first_fall - last_rise
        if overlap < shortest_overlap
          let shortest_overlap = overlap
        end
      end
      let count = count + 1
    end
    let window = start + (first + cycles - 1)*period - 1.5n
    foreach side up dn
      let set_cross = -1
      let reset_cross = -1
      meas tran set_cross when v($side)=v({$side}b) cross=1 td=$&window
      meas tran reset_cross when v($side)=v({$side}b) cross=2 td=$&window
      if set_cross < 0 or reset_cross < 0
        echo "pfd_pulse: $side crossing not measured"
        let failures = failures + 1
      else
        let set_level = -1
        let reset_level = -1
        meas tran set_level find v($side) at=$&set_cross
        meas tran reset_level find v($side) at=$&reset_cross
        if set_level < 0 or reset_level < 0
          echo "pfd_pulse: $side crossing level not measured"
          let failures = failures + 1
        else
          let set_mv = 1000*set_level
          let reset_mv = 1000*reset_level
          echo "cross_{$side}_set_mv = $&set_mv"
          echo "cross_{$side}_reset_mv = $&reset_mv"
        end
      end
    end
    let from_time = start + first*period - 2n
    let to_time = from_time + cycles*period
    let supply_current = 1
    meas tran supply_current avg i(Vdd) from=$&from_time to=$&to_time
    if supply_current > 0
      echo "pfd_pulse: supply current not measured"
      let failures = failures + 1
    else
      let idd_ua = -1e6*supply_current
      echo "idd_ua = $&idd_ua"
    end
    let quiet_from = start + first*period + 2.5n
    let quiet_to = quiet_from + 2n
    let quiet_current = 1
    meas tran quiet_current avg i(Vdd) from=$&quiet_from to=$&quiet_to
    if quiet_current > 0
      echo "pfd_pulse: quiet current not measured"
      let failures = failures + 1
    else
      let idd_static_ua = -1e6*quiet_current
      echo "idd_static_ua = $&idd_static_ua"
    end
  end

  let segment = segment + 1
end

let reset_delay_ps = floor(1e14*shortest_overlap + 0.5)/100
let worst_error = floor(100*worst_error + 0.5)/100
echo "reset_delay_ps = $&reset_delay_ps"
echo "net_error_max_ps = $&worst_error"

if failures > 0
  echo "pfd_pulse: $&failures checks failed"
  quit 1
end
quit 0
.endc
.end
