.subckt bias vdd vss en ib_cp ib_vco ib_cml ib_amp vset_lo vset_mid vset_hi

* ENABLE
XMen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BETA MULTIPLIER
XM1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ low current density keeps nb near the receiver nodes
XM2 pb nb src vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ K = 4
XM3 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRb src vss vss sky130_fd_pr__res_high_po w=1.41 l=27.97

* START-UP
XMsu1 kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 0.7 uA. Longer bins fail the model check at ss.
XMsu2 kick nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2  $ copy of XM1 that releases the kick above a tenth of the core current
XMsu3 pb kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ kicks pb to vss. A kick from pb into nb held a diode-stack state at ss and -40 C.
XMsu4 kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DISABLE
XMoff_n nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff_p pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff_a amp_out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT MIRRORS
XMvco ib_vco nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMamp ib_amp nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* LADDER
XRl1 vdd vset_hi vss sky130_fd_pr__res_high_po w=2.85 l=55.81
XRl2 vset_hi vset_mid vss sky130_fd_pr__res_high_po w=2.85 l=25.08
XRl3 vset_mid vset_lo vss sky130_fd_pr__res_high_po w=2.85 l=25.08
XRl4 vset_lo vref vss sky130_fd_pr__res_high_po w=2.85 l=20.69
XRl5 vref ladder_low vss sky130_fd_pr__res_high_po w=2.85 l=25.08
XMlad ladder_low en vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64  $ 12 ohm, 1 mV at the taps

* PUMP REFERENCE AMPLIFIER
XMtail tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMin_p amp_mirror vref tail tail sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMin_n amp_out cp_source tail tail sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMload_p amp_mirror amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_n amp_out amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCc amp_out vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* PUMP REFERENCE
XMcp ib_cp amp_out cp_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32  $ weak inversion, saturated with 0.15 V across it
XRcp cp_source vss vss sky130_fd_pr__res_high_po w=1.41 l=129.05  $ same geometry as the filter's R1

* DIVIDER CURRENT
* Taken from the pump reference rather than from nb, because the CML loads are res_high_po and
* 2 vref/R holds their swing. A mirror of nb goes as 1/R^2 and starved the first cell at high resistance.
XMcml ib_cml amp_out cml_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 m=2 ad=5.8 as=5.8 pd=42.32 ps=42.32  $ two copies of XMcp on half its resistor put cml_source at cp_source
XRcml1 cml_source vss vss sky130_fd_pr__res_high_po w=1.41 l=129.05
XRcml2 cml_source vss vss sky130_fd_pr__res_high_po w=1.41 l=129.05

.ends
