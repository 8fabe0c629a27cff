Ten reference cycles of the whole loop on transistors, started in lock

.include ../blocks/divider.spice
.include ../blocks/guarsyn.spice
.include bench_drivers.spice
.include loop_codes.spice

.param band=13 trim=16 gain=6 preset=0.85
.param modulus=24 reference=100meg reference_delay=75p
.param preroll=30n preroll_only=0 cycles=10
.param fcount_clear_after=2.5n fcount_start=0.75 fcount_periods=8
.csparam vdd={vdd}
.csparam modulus={modulus}
.csparam reference={reference}
.csparam reference_delay={reference_delay}
.csparam preroll={preroll}
.csparam preroll_only={preroll_only}
.csparam cycles={cycles}
.csparam fcount_clear_after={fcount_clear_after}
.csparam fcount_start={fcount_start}
.csparam fcount_periods={fcount_periods}

.options method=trap

* SUPPLIES
Vdd vdd 0 {vdd}
Vaux aux 0 {vdd}

* REFERENCE, HELD LOW UNTIL ALIGNED
Vref ref_src 0 PULSE(0 {vdd} 1 40p 40p 4.96n 10n)
Xref1 ref_src ref_b aux bench_inverter
Xref2 ref_b ref_clk aux bench_inverter

* REGISTER LEVELS
Vpreset1 preset1 0 0
Vpreset0 preset0 0 0
Vcp_en cp_en 0 PWL(0 0 1 0)
Vrst rst_src 0 PWL(0 0 1 0)

* COUNTER CONTROLS
* Each goes through one bench inverter, so its source is the inverse of the pin: clear is held
* high and en low until the control section moves them after the alignment.
Vfcount_en_source fcount_en_source 0 PWL(0 {vdd} 1 {vdd})
Xfcount_en fcount_en_source fcount_en aux bench_inverter
Vfcount_clear_source fcount_clear_source 0 PWL(0 0 1 0)
Xfcount_clear fcount_clear_source fcount_clear aux bench_inverter

* LOGIC
* One threshold on the bridges into the logic: a band between two would pass an unknown state,
* which the logic takes as a second clock edge.
.model logic d_cosim simulation="ivlng" sim_args=["logic_forced.vvp"]
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
abridge_in [ref_clk div_clk rst_src] [ref_d div_d rst_d] to_logic
alogic [ref_d div_d rst_d] [p3_d p2_d p1_d p0_d locked_d lost_d] logic
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
abridge_out [p3_d p2_d p1_d p0_d] [p3 p2 p1 p0] from_logic

* SYNTHESIZER
Xtop vdd 0 ref_clk clk_out clk_outb bias_en cp_en p3 p2 p1 p0 band4 band3 band2 band1 band0
+ trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 gain3 gain2 gain1 gain0 preset1 preset0 fcount_en fcount_clear
+ count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 div_clk early guarsyn
Xload_out clk_out aux next_stage
Xload_outb clk_outb aux next_stage
Cload_early early 0 5f

* START FROM THE BLOCKS' OWN OPERATING POINTS
* Every node but the coil's is held at its block's value, so the operating point only solves the
* devices' inner nodes; the whole deck finds no DC solution of its own at ff. uic is not used
* because it leaves the kit's inner MOS body nodes at 0 V, and the first time step then fails.
* The tank starts balanced, with no current in the coil, and opposite offsets on the varactor
* gates give it a small differential kick.
.ic v(xtop.vctrl)={preset} v(xtop.cp_out)={preset} v(xtop.xlf.c1_top)={preset}
.include loop_start.spice

.control
set num_threads=1
save time xtop.tankp xtop.tankn div_clk ref_clk xtop.cp_out xtop.vctrl xtop.xlf.c1_top vdd#branch
save xtop.upb xtop.dn xtop.xcp.up_switch xtop.xcp.down_switch
save @m.xtop.xcp.xmup_out.msky130_fd_pr__pfet_01v8_lvt[id] @m.xtop.xcp.xmdown_out.msky130_fd_pr__nfet_01v8[id]
save @m.xtop.xcp.xmup_enable_p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xtop.xcp.xmup_enable_n.msky130_fd_pr__nfet_01v8[id]
save @m.xtop.xcp.xmdown_enable_n.msky130_fd_pr__nfet_01v8[id] @m.xtop.xcp.xmdown_enable_p.msky130_fd_pr__pfet_01v8_lvt[id]
save xtop.half fcount_en count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0

* PRE-ROLL
let stop_at = preroll
if preroll_only eq 0
  let stop_at = preroll + (cycles + 3)/reference
  stop when time = $&preroll
end
tran 1p $&stop_at 0 5p

* OSCILLATOR AFTER THE PRE-ROLL
let vd = v(xtop.tankp) - v(xtop.tankn)
let window_start = preroll - 6n
meas tran crossing_first WHEN vd=0 RISE=1 FROM=$&window_start
meas tran crossing_last WHEN vd=0 RISE=11 FROM=$&window_start
let vco_period = (crossing_last - crossing_first)/10
let vco_hz = 1/vco_period
meas tran vctrl_end AVG v(xtop.vctrl) FROM=$&window_start TO=$&preroll
* print keeps ten digits where echo keeps six, which would resolve the gain pair's 1.3 MHz
* difference only to about 1 %
set numdgt=10
let preroll_vco_hz = vco_hz
print preroll_vco_hz
echo "preroll_vctrl_v = $&vctrl_end"
if preroll_only > 0
  quit 0
end

* ALIGN THE REFERENCE WITH THE DIVIDER
let half_vdd = vdd/2
let divider_from = preroll - 12n
meas tran divider_edge WHEN v(div_clk)=$&half_vdd RISE=1 FROM=$&divider_from
let divider_period = modulus*vco_period
let reference_period = 1/reference
let aligned = divider_edge + ceil((preroll + 2n - divider_edge)/divider_period)*divider_period
let high_time = reference_period/2 - 40p
let source_edge = aligned - reference_delay
alter @vref[pulse] = [ 0 $&vdd $&source_edge 40p 40p $&high_time $&reference_period ]
let release = aligned - 3n
let release_end = release + 50p
alter @vrst[pwl] = [ 0 0 $&release 0 $&release_end $&vdd ]
* The down flop has been set since the pre-roll, which held the reference low, so the pump is
* enabled only after the first aligned edge has reset the phase detector.
let enable = aligned + 1n
let enable_end = enable + 50p
alter @vcp_en[pwl] = [ 0 0 $&enable 0 $&enable_end $&vdd ]

* COUNTER WINDOW
* en is not timed to half, so either end of the window can gain or lose one edge.
let clear_at = aligned + fcount_clear_after
let clear_end = clear_at + 50p
alter @vfcount_clear_source[pwl] = [ 0 0 $&clear_at 0 $&clear_end $&vdd ]
let count_on = aligned + fcount_start*reference_period
let count_on_end = count_on + 50p
let count_off = count_on + fcount_periods*reference_period
let count_off_end = count_off + 50p
alter @vfcount_en_source[pwl] = [ 0 $&vdd $&count_on $&vdd $&count_on_end 0 $&count_off 0 $&count_off_end $&vdd ]

* TEN CYCLES
let finish = aligned + (cycles + 0.6)*reference_period
echo "ten-cycle start $&aligned s, reference period $&reference_period s"
stop when time = $&finish
resume

* WAVES
let up_gates = @m.xtop.xcp.xmup_enable_p.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xtop.xcp.xmup_enable_n.msky130_fd_pr__nfet_01v8[id]
let down_gates = @m.xtop.xcp.xmdown_enable_n.msky130_fd_pr__nfet_01v8[id] + @m.xtop.xcp.xmdown_enable_p.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata tencycle.txt v(xtop.tankp,xtop.tankn) v(div_clk) v(ref_clk) v(xtop.cp_out) v(xtop.vctrl) v(xtop.xlf.c1_top) i(vdd)
+ v(xtop.upb) v(xtop.dn) @m.xtop.xcp.xmup_out.msky130_fd_pr__pfet_01v8_lvt[id] @m.xtop.xcp.xmdown_out.msky130_fd_pr__nfet_01v8[id]
+ up_gates down_gates v(xtop.xcp.up_switch) v(xtop.xcp.down_switch) v(xtop.half) v(fcount_en)
echo "aligned_s = $&aligned"
echo "reference_period_s = $&reference_period"

* COUNT AFTER THE WINDOW
let last = length(time) - 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
  let level = v(count$bit)[last]
  echo "fcount_level_$bit = $&level"
end
.endc
.end
