Settling of the loop from the vset_mid preset, with transistor PFD, pump, filter and bias, and a phase-domain oscillator and divider

.include bench_drivers.spice
.include loop_codes.spice
.include loop_settling_curve.spice

* band, trim and gain set the register levels of loop_codes.spice; the curve file holds the
* oscillator's fitted frequency over vctrl in that band, and vset_mid the preset tap's voltage.
.param band=13 trim=16 gain=6 vset_mid=0.851
* The bits of the modulus the divider starts at, 24 (NINT) less 16, as plain integers: the event
* simulator's flops read an expression's result as 0.
.param start3=1 start2=0 start1=0 start0=0
* The reference's first edge comes first_ref after time 0, step_pulses edges before the phase step.
.param reference=100meg first_ref=6.009e-9 step_pulses=500 step=200p
* Preset released and pump enabled at release, before the first divider edge. A run that never
* locks ends at settle_limit; one that locks runs settled_span more, for the windows that judge it.
.param release=3n settle_limit=30u settled_span=6.5u settle_step=1n
.csparam settle_limit={settle_limit}
.csparam settled_span={settled_span}
.csparam settle_step={settle_step}

.options method=trap klu

* SUPPLIES
Vdd vdd 0 {vdd}
Vaux aux 0 {vdd}

* REFERENCE WITH AN INITIAL PHASE ERROR AND A LATER STEP
* The first source gives the edges before the step, and the second one in series the rest, delayed.
Vref ref_early 0 PULSE(0 {vdd} {first_ref} 40p 40p {0.5/reference-40p} {1/reference} {step_pulses})
Vref_step ref_src ref_early PULSE(0 {vdd} {first_ref+step_pulses/reference+step} 40p 40p {0.5/reference-40p} {1/reference})
Xref1 ref_src ref_b aux bench_inverter
Xref2 ref_b ref_clk aux bench_inverter

* RESET
Vrst rst_src 0 PWL(0 0 2n 0 2.05n {vdd})

* PRESET AT VSET_MID, THEN RELEASED
* The pump stays off while the preset holds, as in the start-up sequence, so it cannot pull the tap.
Vpreset1 preset1 0 PWL(0 {vdd} {release} {vdd} {release+50p} 0)
Vpreset0 preset0 0 0
Vcp_en cp_en 0 PWL(0 0 {release} 0 {release+50p} {vdd})

* BLOCKS ON TRANSISTORS
Xbias vdd 0 bias_en ib_cp ib_vco ib_cml ib_amp vset_lo vset_mid vset_hi bias
Xpfd vdd 0 ref_clk div_clk up upb dn dnb early pfd
Xcp vdd 0 cp_en up upb dn dnb cp_out ib_cp ib_amp trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 gain3 gain2 gain1 gain0 chargepump
Xlf vdd 0 cp_out vctrl preset1 preset0 vset_lo vset_mid vset_hi loopfilter
Cw_cp_out cp_out 0 6f
Cw_vctrl vctrl 0 8f
Cload_early early 0 5f

* BIAS RECEIVERS
* Diode loads for the bias outputs that feed blocks outside this run.
XMrx_vco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 m=5 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMrx_cml ib_cml ib_cml vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 m=2 ad=1.16 as=1.16 pd=5.16 ps=5.16

* VARACTOR LOAD
* The oscillator block is placed with no tail current and its tank held at mid-rail, so vctrl
* carries the varactors' small-signal load of the band in use while the phase-domain model stands
* in for the tank.
Vtank_mid tank_mid 0 {vdd/2}
Vvco_off vco_off 0 {vdd}
Xvco_load vdd 0 vctrl band4 band3 band2 band1 band0 tank_mid tank_mid vco_off vco

* PHASE-DOMAIN OSCILLATOR AND DIVIDER
* Bfreq in the curve file gives the divider's output frequency, the fitted oscillator frequency
* over the modulus in force.
.model phase_domain d_osc cntl_array=[0 1e12] freq_array=[0 1e12] duty_cycle=0.5 init_phase=0 rise_delay=1e-13 fall_delay=1e-13
aosc divider_rate div_model phase_domain
* The modulus changes on the model's own edge. A flop of the event simulator does this with no
* delay; the logic's outputs arrive later, as from real flops, and are settled by then.
.model modulus_flop3 d_dff clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 ic={start3}
aflop3 p3_d div_model null null m3_d m3_n modulus_flop3
.model modulus_flop2 d_dff clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 ic={start2}
aflop2 p2_d div_model null null m2_d m2_n modulus_flop2
.model modulus_flop1 d_dff clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 ic={start1}
aflop1 p1_d div_model null null m1_d m1_n modulus_flop1
.model modulus_flop0 d_dff clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 ic={start0}
aflop0 p0_d div_model null null m0_d m0_n modulus_flop0
.model model_bits dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
abits [m3_d m2_d m1_d m0_d] [m3 m2 m1 m0] model_bits
.model divider_edge dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
aedge [div_model] [div_drive] divider_edge
Xdiv1 div_drive div_b vdd bench_inverter
Xdiv2 div_b div_clk vdd bench_inverter
Cw_div_clk div_clk 0 10f

* LOGIC
* The quantizer and lock detector, built by Icarus into the run folder. One threshold on the
* bridges into the logic: a band between two would pass an unknown state, which the logic takes as
* a second clock edge.
.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"]
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
abridge_in [ref_clk div_clk rst_src] [ref_d div_d rst_d] to_logic
alogic [ref_d div_d rst_d] [p3_d p2_d p1_d p0_d locked_d lost_d] logic
.model lock_level dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p
alock [locked_d lost_d] [locked lost] lock_level

.ic v(vctrl)={vset_mid} v(cp_out)={vset_mid} v(xlf.c1_top)={vset_mid}

.control
set num_threads=1
* XSPICE would force trtol to 1 and double the time points; the analog default serves here.
set xtrtol=7
save time vctrl ref_clk div_clk locked lost m3 m2 m1 m0

* UNTIL LOCK, THEN THE SETTLED SPAN
stop when v(locked) > 0.5
tran 10p $&settle_limit 0 $&settle_step
let now = time[length(time) - 1]
let last_lock = settle_limit - settled_span
if now < last_lock
  delete all
  let finish = now + settled_span
  stop when time = $&finish
  resume
end
wrdata settling.txt v(vctrl) v(ref_clk) v(div_clk) v(locked) v(lost) v(m3) v(m2) v(m1) v(m0)
.endc
.end
