Divider counts through the modulus sequence 19 29 19 24 23 24 with p updated after each div_clk edge

.include ../blocks/cml23.spice
.include ../blocks/cml2cmos.spice
.include ../blocks/tspc23.spice
.include ../blocks/platch.spice
.include ../blocks/retime.spice
.include ../blocks/divider.spice

.param fin=2.4e9
.param tank_cm=0.9
.param tank_peak=0.4
.param period={1/fin}
.param ramp=50p
.param lag=50p  $ the new word starts to move 50 ps after the div_clk edge
.param start=1  $ set from the first run to the third div_clk rising edge
.param write1={start+lag}
.param write2={start+19*period+lag}
.param write3={start+48*period+lag}
.param write4={start+67*period+lag}
.param write5={start+91*period+lag}
.csparam fin={fin}
.csparam vmid={vdd/2}
.options method=trap
.options rshunt=1e10  $ gives the floating TSPC nodes a DC path for the operating point

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iib ib 0 20u

* TANK
Vtankp tankp_src 0 SIN({tank_cm} {tank_peak} {fin})
Vtankn tankn_src 0 SIN({tank_cm} {-tank_peak} {fin})
Rtankp tankp_src tankp 100
Rtankn tankn_src tankn 100

* MODULUS WORDS
* The sources carry the complement of each bit, which a kit inverter restores.
* Words in order: 19 (from the start), 29, 19, 24, 23, 24.
Vb3 b3 0 PWL(0 {vdd} {write1} {vdd} {write1+ramp} 0 {write2} 0 {write2+ramp} {vdd} {write3} {vdd} {write3+ramp} 0 {write4} 0 {write4+ramp} {vdd} {write5} {vdd} {write5+ramp} 0)
Vb2 b2 0 PWL(0 {vdd} {write1} {vdd} {write1+ramp} 0 {write2} 0 {write2+ramp} {vdd} {write4} {vdd} {write4+ramp} 0 {write5} 0 {write5+ramp} {vdd})
Vb1 b1 0 PWL(0 0 {write1} 0 {write1+ramp} {vdd} {write2} {vdd} {write2+ramp} 0 {write3} 0 {write3+ramp} {vdd} {write4} {vdd} {write4+ramp} 0 {write5} 0 {write5+ramp} {vdd})
Vb0 b0 0 PWL(0 0 {write3} 0 {write3+ramp} {vdd} {write4} {vdd} {write4+ramp} 0 {write5} 0 {write5+ramp} {vdd})
XMN3 p3 b3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 p3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 p2 b2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 p2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN1 p1 b1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 p1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN0 p0 b0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP0 p0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DIVIDER
Xdiv vdd 0 tankp tankn ib p3 p2 p1 p0 div_clk half divider

* LOADS
XMNpfd pfd_in div_clk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPpfd pfd_in div_clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_pfd div_clk 0 10f
Cw_logic div_clk 0 5f
XMNcount count_in half 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPcount count_in half vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_count half 0 5f

.control
set num_threads=1
let tstep = 1/(50*fin)

* FIND THE THIRD EDGE WITH THE FIRST WORD HELD
let tstop = 100/fin
tran $&tstep $&tstop 0 $&tstep
let reference = -1
meas tran reference when v(div_clk)=vmid rise=3
if reference < 0
  echo "divider_sequence: no third div_clk edge in the first run"
  quit 1
end

* SEQUENCE RUN
set reference_time = $&reference
alterparam start=$reference_time
reset
let tstop = $reference_time + 145/fin
tran $&tstep $&tstop 0 $&tstep

let edges = vector(7)
let index = 0
while index < 7
  let edge = -1
  let number = index + 3
  meas tran edge when v(div_clk)=vmid rise=$&number
  if edge < 0
    echo "divider_sequence: div_clk edge $&number missing"
    quit 1
  end
  let edges[index] = edge
  let index = index + 1
end

* The PWL times assume the second run repeats the first up to that edge.
let offset = abs(edges[0]-$reference_time)
if offset > 1e-12
  echo "divider_sequence: third edge moved by $&offset s between runs"
  quit 1
end

let index = 0
while index < 6
  let count = (edges[index+1]-edges[index])*fin
  let number = index + 1
  echo "count_$&number = $&count"
  let index = index + 1
end

* LOAD INSTANT AGAINST DIV_CLK
let load = -1
let edge_last = edges[6]
meas tran load when v(xdiv.xplatch.loadt)=vmid rise=LAST to=$&edge_last
if load < 0
  echo "divider_sequence: P latch load edge missing"
  quit 1
end
let load_lead_ps = (edge_last-load)*1e12
echo "load_lead_ps = $&load_lead_ps"
quit 0
.endc
.end
