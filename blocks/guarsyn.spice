.subckt guarsyn vdd vss ref_clk clk_out clk_outb bias_en cp_en p3 p2 p1 p0
+ band4 band3 band2 band1 band0 trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 gain3 gain2 gain1 gain0
+ preset1 preset0 fcount_en fcount_clear count11 count10 count9 count8 count7 count6
+ count5 count4 count3 count2 count1 count0 div_clk early

* BIAS
Xbias vdd vss bias_en ib_cp ib_vco ib_cml ib_amp vset_lo vset_mid vset_hi bias

* PHASE DETECTOR AND PUMP
Xpfd vdd vss ref_clk div_clk up upb dn dnb early pfd
Xcp vdd vss cp_en up upb dn dnb cp_out ib_cp ib_amp trim_up4 trim_up3 trim_up2 trim_up1 trim_up0
+ gain3 gain2 gain1 gain0 chargepump

* FILTER
Xlf vdd vss cp_out vctrl preset1 preset0 vset_lo vset_mid vset_hi loopfilter

* OSCILLATOR
Xvco vdd vss vctrl band4 band3 band2 band1 band0 tankp tankn ib_vco vco
Xcoil tankp tankn coil

* DIVIDER AND COUNTER
Xdiv vdd vss tankp tankn ib_cml p3 p2 p1 p0 div_clk half divider
Xfcount vdd vss half fcount_en fcount_clear count11 count10 count9 count8 count7 count6 count5
+ count4 count3 count2 count1 count0 fcount

* OUTPUT
Xbuf vdd vss tankp tankn clk_out clk_outb outbuf

* WIRE LOADS
Cw_tankp tankp vss 20f  $ tank to the divider and the buffer
Cw_tankn tankn vss 20f
Cw_vctrl vctrl vss 8f  $ 40 um from the filter to the varactors
Cw_cp_out cp_out vss 6f
Cw_div_clk div_clk vss 10f  $ divider to the PFD and the logic
Cw_ref_clk ref_clk vss 10f

.ends
