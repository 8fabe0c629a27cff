.subckt outbuf vdd vss inp inn clk_out clk_outb

* TAIL BIAS
XRref vdd tailbias vss sky130_fd_pr__res_high_po w=0.69 l=18
XMref tailbias tailbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtail tail tailbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8  $ 10:1, about 0.9 mA

* REFERENCE LADDER
* Six equal units put gatebias at two thirds of vdd and midrail at exactly half.
XRladder1 vdd ladder1 vss sky130_fd_pr__res_high_po w=0.69 l=12
XRladder2 ladder1 gatebias vss sky130_fd_pr__res_high_po w=0.69 l=12
XRladder3 gatebias midrail vss sky130_fd_pr__res_high_po w=0.69 l=12
XRladder4 midrail ladder4 vss sky130_fd_pr__res_high_po w=0.69 l=12
XRladder5 ladder4 ladder5 vss sky130_fd_pr__res_high_po w=0.69 l=12
XRladder6 ladder5 vss vss sky130_fd_pr__res_high_po w=0.69 l=12

* INPUT COUPLING
XCinp inp gatep sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ AC coupled, so the tank common mode sets no headroom
XCinn inn gaten sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRgatep gatebias gatep vss sky130_fd_pr__res_high_po w=0.35 l=20
XRgaten gatebias gaten vss sky130_fd_pr__res_high_po w=0.35 l=20

* CML STAGE
XMinp cmln gatep tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16  $ 3 um fingers, the lvt model fails its parameter check at ff with 2 um
XMinn cmlp gaten tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XRloadn vdd cmln vss sky130_fd_pr__res_high_po w=1.41 l=1.8
XRloadp vdd cmlp vss sky130_fd_pr__res_high_po w=1.41 l=1.8

* SELF-BIASED INVERTERS
* These are lvt because regular devices biased at mid-rail sit at threshold at ss, 1.71 V and -40 C, where the stage then drops edges.
XCout cmln restore_out sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCoutb cmlp restore_outb sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRfbout first_out restore_out vss sky130_fd_pr__res_high_po w=0.35 l=50
XRfboutb first_outb restore_outb vss sky130_fd_pr__res_high_po w=0.35 l=50
XMn1out first_out restore_out vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp1out first_out restore_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn1outb first_outb restore_outb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp1outb first_outb restore_outb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* PREDRIVERS
XMn2out second_out first_out vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2out second_out first_out vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
XMn2outb second_outb first_outb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2outb second_outb first_outb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16

* DRIVERS
XMn3out clk_out second_out vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMp3out clk_out second_out vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMn3outb clk_outb second_outb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMp3outb clk_outb second_outb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32

* CROSS-COUPLED PAIR
XMnxout clk_outb clk_out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpxout clk_outb clk_out vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMnxoutb clk_out clk_outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpxoutb clk_out clk_outb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* DUTY-CYCLE SENSE
XRmeanout clk_out mean_out vss sky130_fd_pr__res_high_po w=0.35 l=40  $ 16 ns with 0.4 pF, the dominant pole of the trim loop
XRmeanoutb clk_outb mean_outb vss sky130_fd_pr__res_high_po w=0.35 l=40
XCmeanout mean_out vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCmeanoutb mean_outb vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* Each output has its own loop that pulls its average to midrail. A single differential loop would miss the case where both outputs stretch their high time together.
* With no input the loops relax at about 200 MHz, so the outputs toggle while the oscillator is stopped.

* CLK_OUT TRIM
XMtrimtail_out trimtail_out tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsense_out mirror_out mean_out trimtail_out vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMref_out restore_out midrail trimtail_out vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMmirror_out mirror_out mirror_out vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ wide, to bring the diode closer to restore_out and cut the systematic offset
XMsource_out restore_out mirror_out vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* CLK_OUTB TRIM
XMtrimtail_outb trimtail_outb tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsense_outb mirror_outb mean_outb trimtail_outb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMref_outb restore_outb midrail trimtail_outb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMmirror_outb mirror_outb mirror_outb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMsource_outb restore_outb mirror_outb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* WIRE LOADS
Cw_cmln cmln vss 5f  $ 30 um of met1 to the coupling capacitor
Cw_cmlp cmlp vss 5f
Cw_second_out second_out vss 3f
Cw_second_outb second_outb vss 3f
Cw_clk_out clk_out vss 4f  $ 25 um of met1 to the sense resistor
Cw_clk_outb clk_outb vss 4f

.ends
