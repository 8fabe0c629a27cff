.subckt divider vdd vss tankp tankn ib p3 p2 p1 p0 div_clk half

* BIAS
XMP1 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMP2 ib_tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMP3 ib_clock ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMP4 ib_conv ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* FIRST CELL
Xcell0 vdd vss tankp tankn ib_tail ib_clock mod1 pl0 fop fon cml23
Xconv vdd vss fop fon ib_conv clk1 half cml2cmos

* TSPC CELLS
Xcell1 vdd vss clk1 mod2 plb1 out1 mod1 tspc23
Xcell2 vdd vss out1 mod3 plb2 out2 mod2 tspc23
Xcell3 vdd vss out2 vdd plb3 out3 mod3 tspc23

* P LATCH
* Loads on the rising edge of the last cell output. Every read of the ending
* cycle is over by that edge and the first read of the new cycle comes eight
* input periods later. The load leads div_clk by 0.45 to 0.75 ns over the
* corners, so the logic may change p right after the div_clk edge. The word
* must settle N input periods after that edge less 1 ns, where N is the
* modulus of the cycle the edge starts.
Xplatch vdd vss out3 p3 p2 p1 p0 pl3 pl2 pl1 pl0 plb3 plb2 plb1 plb0 platch

* RETIME
Xretime vdd vss half out3 div_clk retime

* WIRE LOADS
Cw_clk1 clk1 vss 5f
Cw_half half vss 5f  $ to the retime flop and the counter
Cw_mod1 mod1 vss 3f
Cw_out1 out1 vss 2f
Cw_out2 out2 vss 2f
Cw_out3 out3 vss 4f  $ to the P latch and the retime flop

.ends
