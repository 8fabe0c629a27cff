.subckt chargepump vdd vss en up upb dn dnb out ib ibamp trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 gain3 gain2 gain1 gain0

* CONTROL INVERTERS
XMen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMgain0_p gain0b gain0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgain0_n gain0b gain0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMgain1_p gain1b gain1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgain1_n gain1b gain1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMgain2_p gain2b gain2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgain2_n gain2b gain2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMgain3_p gain3b gain3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgain3_n gain3b gain3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* REFERENCE
XMref_diode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same cell as the trim array, so one cell is 1 % of the up reference
XMref_down vbn ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=100 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref_cascode vcn ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CASCODE BIAS
XMcascode_bias vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the sink devices 0.23 V above ground at tt

* DOWN REFERENCE
XMdown_ref_cascode vbn vcn down_ref vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdown_ref down_ref vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* UP TRIM
XMtrim_fixed vbn_up ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=86 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 86 cells, not 84, for the lower drain voltage of the up units behind their cascode
XMtrim0 trim_cell0 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtrim1 trim_cell1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtrim2 trim_cell2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtrim3 trim_cell3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtrim4 trim_cell4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtrim_switch0 trim_cell0 trim_up0 vbn_up vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtrim_switch1 trim_cell1 trim_up1 vbn_up vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtrim_switch2 trim_cell2 trim_up2 vbn_up vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtrim_switch3 trim_cell3 trim_up3 vbn_up vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtrim_switch4 trim_cell4 trim_up4 vbn_up vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* UP REFERENCE
XMup_ref_n vbn_up vbn_up vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMup_mirror_n vbp_up vbn_up vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMup_ref vbp_up vbp_up vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

* GAIN SELECT
XMgain0_up_pass_n vbp_gain0 gain0 vbp_up vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgain0_up_pass_p vbp_gain0 gain0b vbp_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgain0_up_off vbp_gain0 gain0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgain0_down_pass_n vcn_gain0 gain0 vcn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgain0_down_pass_p vcn_gain0 gain0b vcn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgain0_down_off vcn_gain0 gain0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgain1_up_pass_n vbp_gain1 gain1 vbp_up vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgain1_up_pass_p vbp_gain1 gain1b vbp_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgain1_up_off vbp_gain1 gain1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgain1_down_pass_n vcn_gain1 gain1 vcn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgain1_down_pass_p vcn_gain1 gain1b vcn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgain1_down_off vcn_gain1 gain1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgain2_up_pass_n vbp_gain2 gain2 vbp_up vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgain2_up_pass_p vbp_gain2 gain2b vbp_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgain2_up_off vbp_gain2 gain2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgain2_down_pass_n vcn_gain2 gain2 vcn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgain2_down_pass_p vcn_gain2 gain2b vcn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgain2_down_off vcn_gain2 gain2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgain3_up_pass_n vbp_gain3 gain3 vbp_up vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgain3_up_pass_p vbp_gain3 gain3b vbp_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgain3_up_off vbp_gain3 gain3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgain3_down_pass_n vcn_gain3 gain3 vcn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgain3_down_pass_p vcn_gain3 gain3b vcn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgain3_down_off vcn_gain3 gain3b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* UP SOURCE
XMup_base up_tail vbp_up vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 40 uA at code 0, so codes 0 to 15 give 40 to 190 uA in 10 uA steps
XMup_gain0 up_tail vbp_gain0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 4 cells a 10 uA step
XMup_gain1 up_tail vbp_gain1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMup_gain2 up_tail vbp_gain2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMup_gain3 up_tail vbp_gain3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58

* UP CASCODE
* The drains of the 76 up units load up_tail with a few hundred fF. Behind the cascode they no longer
* sit on the switched node, whose turn-on transient otherwise outlasted the reset overlap.
XMup_cascode_sink vcp_up vbn_up vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 10 uA, follows the trim
XMup_cascode_bias vcp_up vcp_up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ up_tail 0.29 V under vdd at ss and 1.25 V, where w=2 cost 3.7 % of the pump current at 150 uA
XMup_cascode up_source vcp_up up_tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DOWN SINK
XMdown_base down_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 40 uA at code 0; the calibration asks for 68 to 165 uA over corners and crossings, so two codes stay spare at each end
XMdown_base_cascode down_source vcn down_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascodes are switched for the gain code so the sinks carry no series switch
XMdown_gain0 down_tail0 vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 2 cells a 10 uA step
XMdown_gain0_cascode down_source vcn_gain0 down_tail0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdown_gain1 down_tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdown_gain1_cascode down_source vcn_gain1 down_tail1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdown_gain2 down_tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdown_gain2_cascode down_source vcn_gain2 down_tail2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdown_gain3 down_tail3 vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdown_gain3_cascode down_source vcn_gain3 down_tail3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DUMMY SWITCH DELAY
* The dummy switch opens two gate delays after up rises, once upb has closed the output switch. With
* both open while up leads upb, up_source rose by 0.2 V and charged up_tail, which the filter then
* got back over half a nanosecond.
XMup_late_n1 up_delay up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMup_late_p1 up_delay up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMup_late_n2 up_late up_delay vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMup_late_p2 up_late up_delay vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* UP STEERING
XMup_out up_switch upb up_source vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ low threshold keeps the drop small at the top of the range. Four times wider loaded upb and bent the PFD's widths.
XMup_dummy up_dummy_switch up_late up_source vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMup_idle dummy en up_source vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMup_enable_p out enb up_switch vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ static, so it is made wide for a small drop
XMup_enable_n out en up_switch vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMup_replica_p dummy vss up_dummy_switch vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ copies the enable switch so that up_source sits at the same voltage in both states
XMup_replica_n dummy vdd up_dummy_switch vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* DOWN STEERING
XMdown_out down_switch dn down_source vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdown_dummy down_dummy_switch dnb down_source vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdown_idle dummy enb down_source vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdown_enable_n out en down_switch vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMdown_enable_p out enb down_switch vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMdown_replica_n dummy vdd down_dummy_switch vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMdown_replica_p dummy vss down_dummy_switch vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* AMPLIFIER BIAS
XMamp_diode ibamp ibamp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMamp_feed amp_vbn ibamp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMamp_bias amp_vbn amp_vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMamp_cascode_p amp_vcp amp_vcp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMamp_cascode_p_sink amp_vcp amp_vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMamp_cascode_n_feed amp_vcn ibamp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMamp_cascode_n amp_vcn amp_vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CLASS AB BIAS
XMab_out_p_replica vabp_mid vabp_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ low threshold leaves room for the class AB bias at 1.71 V
XMab_float_p_replica vabp vabp vabp_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMab_p_sink vabp amp_vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMab_n_feed vabn ibamp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMab_float_n_replica vabn vabn vabn_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMab_out_n_replica vabn_mid vabn_mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR
XMamp_tail amp_tail amp_vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMamp_minus fold_left dummy amp_tail vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.8 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ native pair keeps the input range down to 0.3 V
XMamp_plus fold_right out amp_tail vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* FOLDED CASCODE
XMfold_left fold_left ibamp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 m=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMfold_right fold_right ibamp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 m=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMfold_cascode_left ab_left amp_vcp fold_left vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMfold_cascode_right gate_p amp_vcp fold_right vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMfloat_left_p ab_left vabp mirror_gate vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfloat_left_n ab_left vabn mirror_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfloat_right_p gate_p vabp gate_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfloat_right_n gate_p vabn gate_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsink_cascode_left mirror_gate amp_vcn sink_left vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMsink_cascode_right gate_n amp_vcn sink_right vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMsink_left sink_left mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMsink_right sink_right mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* OUTPUT STAGE
XMamp_out_p dummy gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMamp_out_n dummy gate_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCmiller_p gate_p dummy sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCmiller_n gate_n dummy sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCdummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ holds the dummy through a lone up or down pulse, which the amplifier is too slow to follow

* WIRE LOADS
Cw_out out vss 15f  $ 80 um of met2 to the filter
Cw_dummy dummy vss 5f  $ local route to the amplifier

.ends
