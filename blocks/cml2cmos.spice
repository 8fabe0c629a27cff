.subckt cml2cmos vdd vss inp inn ib chain retime

* BIAS
XR1 ib nbias vss sky130_fd_pr__res_high_po w=0.35 l=13.5  $ lifts the coupled gates 0.3 V above the mirror gate
XMN1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CHAIN PATH COUPLING
* The CML levels sit too close to vdd for the amplifier output to reach an
* inverter threshold. Coupling through capacitors is the fastest way down,
* but the swallow pattern moves the baseline and with it the delay by about
* 5 ps, so this path only clocks the TSPC cells.
XC1 inp gp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC2 inn gn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XR2 ib gp vss sky130_fd_pr__res_high_po w=0.35 l=20
XR3 ib gn vss sky130_fd_pr__res_high_po w=0.35 l=20

* CHAIN PATH AMPLIFIER
XMN2 mirror gp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN3 amp gn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN4 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2 amp mirror vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN5 mid amp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP3 mid amp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN6 chain mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4 chain mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* RETIME PATH LEVEL SHIFT
* DC-coupled, so its edges do not depend on the modulus. It is slower than
* the chain path, which only adds setup time for the retime flop.
XMN7 vdd inp lp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN8 vdd inn ln vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN9 lp nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN10 ln nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RETIME PATH AMPLIFIER
XMN11 shifted_mirror lp shifted_tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ wide pair keeps the tail out of triode at ss
XMN12 shifted_amp ln shifted_tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN13 shifted_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP5 shifted_mirror shifted_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP6 shifted_amp shifted_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN14 shifted_mid shifted_amp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP7 shifted_mid shifted_amp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN15 retime shifted_mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP8 retime shifted_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
