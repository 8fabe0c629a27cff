.subckt pfd vdd vss ref div up upb dn dnb early

* INPUT BUFFERS
Xref_in ref ref_in vdd vss pfd_inv wn=0.84 wp=1.68
Xref_clk ref_in ref_clk vdd vss pfd_inv wn=1.5 wp=3
Xref_clkb ref_clk ref_clkb vdd vss pfd_inv wn=3 wp=6
Xdiv_in div div_in vdd vss pfd_inv wn=0.84 wp=1.68
Xdiv_clk div_in div_clk vdd vss pfd_inv wn=1.5 wp=3
Xdiv_clkb div_clk div_clkb vdd vss pfd_inv wn=3 wp=6

* FLIP-FLOPS
Xflop_up ref_clk ref_clkb rstb set_up q_up qb_up vdd vss pfd_flop
Xflop_dn div_clk div_clkb rstb set_dn q_dn qb_dn vdd vss pfd_flop

* RESET DELAY
* The ramp is discharged by a mirror of the constant-gm bias. The overlap must outlast the turn-on
* of the outputs and of the pump's up side, so that beyond it the pump's charge curve is two lines
* that meet at zero phase error; a step between them is a sign term that the quantizer cannot
* cancel. 261 to 334 ps over tt, ss and ff and 216 to 552 ps over the crossings (pfd_pulse).
XMclear_up ramp set_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclear_dn ramp set_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch_up_first ramp set_up stack_up vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two stacks in swapped order load set_up and set_dn alike
XMswitch_dn_second stack_up set_dn tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMswitch_dn_first ramp set_dn stack_dn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMswitch_up_second stack_dn set_up tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMramp_source tail bias_n vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ same length as the bias diode; narrow, so the overlap (about 270 ps at tt) outlasts the outputs' and the up side's turn-on
XMramp_snap tail trigger vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsharpen ramp trigger vdd vss pfd_inv wn=0.84 wp=7  $ trips high so the ramp need not fall far

* RESET DRIVERS
* The outputs are cleared at their last gates rather than through the flops. Otherwise the reset
* meets stages that are still settling on the later side, which bends the gain at large offsets.
Xkillb trigger killb vdd vss pfd_inv wn=6 wp=8
XMkill_late_n killb vdd killb_late vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48  $ narrow, so the complement outputs lag; see the output drivers
XMkill_late_p killb vss killb_late vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
Xrst trigger rstb vdd vss pfd_inv wn=1.5 wp=0.84
Cw_killb killb vss 2f  $ 15 um to both output drivers
Cw_killb_late killb_late vss 2f
Cw_rstb rstb vss 2f  $ 15 um of met1 across both flops

* CONSTANT-GM BIAS
XMbias_diode bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbias_wide bias_p bias_n bias_source vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRbias bias_source vss vss sky130_fd_pr__res_high_po w=0.69 l=15  $ 29 uA a branch, low enough that the current still rises with temperature
XMbias_mirror bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbias_feed bias_n bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbias_cap vss bias_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ holds bias_n while the ramp source turns on

* START-UP
XMstart_pull start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMstart_sense start bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMstart_kick bias_p start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT DRIVERS
Xdrive_up q_up killb killb_late up upb vdd vss pfd_output
Xdrive_dn q_dn killb killb_late dn dnb vdd vss pfd_output
Cw_up up vss 5f  $ route to the charge pump
Cw_upb upb vss 5f
Cw_dn dn vss 5f
Cw_dnb dnb vss 5f

* ARBITER REQUESTS
* Each request is held in a latch until the decision has been taken and both flops are reset,
* so the mutex is not limited to the reset overlap.
Xrequest_up qb_up request_upb request_up vdd vss pfd_nand2 wn=0.84 wp=0.84
Xrequest_upb clearb request_up request_upb vdd vss pfd_nand2 wn=0.84 wp=0.84
Xrequest_dn qb_dn request_dnb request_dn vdd vss pfd_nand2 wn=0.84 wp=0.84
Xrequest_dnb clearb request_dn request_dnb vdd vss pfd_nand2 wn=0.84 wp=0.84

* MUTEX
Xmutex_up request_up mutex_dn mutex_up vdd vss pfd_nand2 wn=0.84 wp=0.84
Xmutex_dn request_dn mutex_up mutex_dn vdd vss pfd_nand2 wn=0.84 wp=0.84
XMwin_up_p win_up mutex_up mutex_dn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMwin_up_n win_up mutex_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMwin_dn_p win_dn mutex_dn mutex_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMwin_dn_n win_dn mutex_dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DECISION LATCH
* Each side is written only while the losing request is still high. The mutex can hand a short
* grant to the loser as the requests fall, and this gating keeps it out of the latch.
Xtake_early win_up request_dn take_early vdd vss pfd_nand2 wn=0.84 wp=0.84
Xtake_late win_dn request_up take_late vdd vss pfd_nand2 wn=0.84 wp=0.84
Xhold_early take_early late_hold early_hold vdd vss pfd_nand2 wn=0.84 wp=0.84
Xhold_late take_late early_hold late_hold vdd vss pfd_nand2 wn=0.84 wp=0.84
Xearly late_hold early vdd vss pfd_inv wn=0.84 wp=1.68
Cw_early early vss 5f  $ route to the logic

* REQUEST CLEAR
Xundecided win_up early_hold win_dn late_hold undecided vdd vss pfd_aoi22
Xdecided undecided decided vdd vss pfd_inv
Xflops_clear set_up set_dn flops_clear vdd vss pfd_nor2
Xclear decided flops_clear clearb vdd vss pfd_nand2 wn=0.84 wp=0.84

.ends pfd


.subckt pfd_flop clk clkb rstb set q qb vdd vss

* MASTER
Xarmed clk armedb armed vdd vss pfd_nand2 wn=0.84 wp=0.84
Xarmedb rstb armed armedb vdd vss pfd_nand2 wn=0.84 wp=0.84

* SLAVE
Xq clkb armedb qb q vdd vss pfd_oai21 wn=2.4 wp=7 wb=0.84
Xset clkb armedb qb set vdd vss pfd_oai21 wn=1.5 wp=4 wb=0.42  $ copy of q for the reset detector, whose load would slow the later flop
XMqb_reset qb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMqb_hold qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMqb_set qb q stack vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMqb_enable stack rstb vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38

.ends pfd_flop


.subckt pfd_output set killb killb_late out outb vdd vss

* TRUE SIDE
Xlag set lagb vdd vss pfd_inv wn=2 wp=4  $ the lag takes gate delay out of the overlap, which balances ss against ff
Xlagged lagb lagged vdd vss pfd_inv wn=4 wp=8
Xgate lagged killb gate vdd vss pfd_nand2 wn=5 wp=5
Xout gate out vdd vss pfd_inv wn=4 wp=8

* COMPLEMENT SIDE
* The complement lags the true output by about a gate and a half, through narrow pass gates, and
* crosses it near 1.45 V on set. With a mid-rail crossing the pump's net charge at zero phase was
* about -2 fC a cycle, which put its zero-charge phase at +18 ps (tt) and +35 ps (ss).
XMset_late_n lagged vdd set_late vss sky130_fd_pr__nfet_01v8 w=0.57 l=0.15 ad=0.1653 as=0.1653 pd=1.72 ps=1.72  $ sets the complement's lag
XMset_late_p lagged vss set_late vdd sky130_fd_pr__pfet_01v8 w=1.14 l=0.15 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
XMoutb_set_a outb set_late stack vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMoutb_set_b stack killb_late vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMoutb_hold outb set_late vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMoutb_clear outb killb_late vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

.ends pfd_output


.subckt pfd_inv in out vdd vss wn=0.42 wp=0.84
XMn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_inv


.subckt pfd_nand2 a b out vdd vss wn=0.84 wp=0.84
XMna out a stack vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnb stack b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_nand2


.subckt pfd_oai21 a1 a2 b out vdd vss wn=0.84 wp=1.68 wb=0.84
XMna1 out a1 stack_n vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMna2 out a2 stack_n vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnb stack_n b vss vss sky130_fd_pr__nfet_01v8 w={wb} l=0.15 ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XMpa1 stack_p a1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpa2 out a2 stack_p vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wb} l=0.15 ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
.ends pfd_oai21


.subckt pfd_nor2 a b out vdd vss wn=0.42 wp=1.68
XMna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMpa out a stack vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpb stack b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_nor2


.subckt pfd_aoi22 a1 a2 b1 b2 out vdd vss wn=0.84 wp=1.68
XMna1 out a1 stack_a vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMna2 stack_a a2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnb1 out b1 stack_b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnb2 stack_b b2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMpa1 stack_p a1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpa2 stack_p a2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpb1 out b1 stack_p vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpb2 out b2 stack_p vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_aoi22
