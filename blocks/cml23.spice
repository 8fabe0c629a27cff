.subckt cml23 vdd vss clkp clkn ibt ibc modin p outp outn

* CLOCK COUPLING
* The oscillator sets the tank common mode, so the clock is AC-coupled and
* rebiased from a replica that puts the tail nodes about 0.35 V above ground.
XC1 clkp ckp sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 200 fF against about 70 fF of clock gates
XC2 clkn ckn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XR1 ibc ckp vss sky130_fd_pr__res_high_po w=0.35 l=20  $ 20 kOhm, corner near 30 MHz
XR2 ibc ckn vss sky130_fd_pr__res_high_po w=0.35 l=20

* BIAS
XMN1 ibc ibc rep vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clock switch replica at its current density
XR3 rep vss vss sky130_fd_pr__res_high_po w=0.35 l=15.5
XMN2 ibt ibt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRESCALER MASTER
* Transparent while the clock is low, samples NOR(q, s) and drives the output.
XR4 vdd outp vss sky130_fd_pr__res_high_po w=0.69 l=3.2
XR5 vdd outn vss sky130_fd_pr__res_high_po w=0.69 l=3.2
XMN3 outp qp a1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN4 outp sp a1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN5 outn qn x1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ series pair twice as wide as the parallel side
XMN6 x1 sn a1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN7 outp outn h1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN8 outn outp h1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN9 a1 ckn t1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN10 h1 ckp t1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN11 t1 ibt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=24 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRESCALER SLAVE
XR6 vdd qp vss sky130_fd_pr__res_high_po w=0.69 l=3.2
XR7 vdd qn vss sky130_fd_pr__res_high_po w=0.69 l=3.2
XMN12 qn outp a2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN13 qp outn a2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN14 qp qn h2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN15 qn qp h2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN16 a2 ckp t2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN17 h2 ckn t2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN18 t2 ibt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=24 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ARMING GATE
XMN19 arm_stack modin vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN20 armb p arm_stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 armb modin vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ armb drives 24 um of steal gate
XMP2 armb p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* SWALLOW LATCH
* Transparent while the clock is high, it samples NOR(Fo, sl) in the half
* period before each output rise, so modin from cell 1 has two input periods
* to arrive. Unless modin and p are both high, armb steals the tail current
* on the reset side. A series switch in the set branch would be slower, since
* its stack nodes charge up while it is off.
XR8 vdd sp vss sky130_fd_pr__res_high_po w=0.69 l=3.2
XR9 vdd sn vss sky130_fd_pr__res_high_po w=0.69 l=3.2
XMN21 sp outp a3 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN22 sp slp a3 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN23 sn outn y3 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN24 y3 sln a3 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN25 sp armb a3 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ outweighs the series set branch about four to one
XMN26 sp sn h3 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN27 sn sp h3 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN28 a3 ckp t3 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN29 h3 ckn t3 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN30 t3 ibt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=24 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SWALLOW MEMORY
* Copies s while the clock is low, so that s clears itself one half period
* after it has held the output low.
XR10 vdd slp vss sky130_fd_pr__res_high_po w=0.69 l=3.2
XR11 vdd sln vss sky130_fd_pr__res_high_po w=0.69 l=3.2
XMN31 sln sp a4 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN32 slp sn a4 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN33 slp sln h4 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN34 sln slp h4 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN35 a4 ckn t4 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN36 h4 ckp t4 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN37 t4 ibt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=24 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
Cw_outp outp vss 3f  $ 20 um to the converter
Cw_outn outn vss 3f

.ends
