* BIAS WITH THE RECEIVERS OF THE BIAS BENCH
Xbias vdd 0 vdd ib_cp ib_vco ib_cml ib_amp vset_lo vset_mid vset_hi bias
XMrx_vco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=5
XMrx_cml ib_cml ib_cml vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=2

* PUMP
* Its codes come from the register levels, and the deck that includes this file loads cp_out.
Xcp vdd 0 vdd up upb dn dnb cp_out ib_cp ib_amp trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 gain3 gain2 gain1 gain0 chargepump

* CLOCKS THROUGH REAL EDGES
* The deck that includes this file drives ref_src and div_src.
Xref1 ref_src ref_b aux bench_inverter
Xref2 ref_b ref_clk aux bench_inverter
Xdiv1 div_src div_b aux bench_inverter
Xdiv2 div_b div_clk aux bench_inverter
Cw_ref_clk ref_clk 0 10f
Cw_div_clk div_clk 0 10f

* PHASE DETECTOR
Xpfd vdd 0 ref_clk div_clk up upb dn dnb early pfd
Cload_early early 0 5f
