.options method=trap

* OSCILLATOR WITH ITS LOADS
.subckt fixture vdd tune band4 band3 band2 band1 band0
Ibias ib 0 50u  $ sink of the bias block
Rfilter tune vctrl 10k
Cfilter vctrl 0 1p
Xvco vdd 0 vctrl band4 band3 band2 band1 band0 tankp tankn ib vco
Xcoil tankp tankn coil
Ikick 0 tankp PULSE(0 10u 0.1n 50p 50p 50p 1)  $ 1 fC in place of device noise, which the simulator lacks
* NEXT STAGES
* Both take the tank through 200 fF MIM caps: the divider's first cell onto about 70 fF of clock
* gates, the buffer onto its lvt input pair.
Vgatebias loadbias 0 0.5
XCDP tankp divp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDN tankn divn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMDP loadbias divp loadbias 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=10.44 as=10.44 pd=75.48 ps=75.48
XMDN loadbias divn loadbias 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=10.44 as=10.44 pd=75.48 ps=75.48
XRDP divp loadbias 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRDN divn loadbias 0 sky130_fd_pr__res_high_po w=0.35 l=4
XCBP tankp bufp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCBN tankn bufn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMBP loadbias bufp loadbias 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMBN loadbias bufn loadbias 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XRBP bufp loadbias 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRBN bufn loadbias 0 sky130_fd_pr__res_high_po w=0.35 l=4
Cw_tankp tankp 0 20f  $ wires to the divider and the buffer
Cw_tankn tankn 0 20f
.ends

* SUPPLY AND BAND CODE
Vdd vdd 0 {vdd}
Vband4 band4 0 PWL(0 0 1n 0)
Vband3 band3 0 PWL(0 0 1n 0)
Vband2 band2 0 PWL(0 0 1n 0)
Vband1 band1 0 PWL(0 0 1n 0)
Vband0 band0 0 PWL(0 0 1n 0)
