Charge pump charge per 100 MHz cycle against up to down offset

.include ../blocks/chargepump.spice

.param offset=0 overlap=120p period=10n reset_time=3n gain_code=6
.param up_width={overlap + max(offset, 0)}
.param down_width={overlap + max(-offset, 0)}
.options method=trap

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iib ib 0 10u
Iibamp ibamp 0 10u
Ven en 0 {vdd}
Vgain3 gain3 0 {floor(gain_code/8)*vdd}
Vgain2 gain2 0 {(floor(gain_code/4) - 2*floor(gain_code/8))*vdd}
Vgain1 gain1 0 {(floor(gain_code/2) - 2*floor(gain_code/4))*vdd}
Vgain0 gain0 0 {(gain_code - 2*floor(gain_code/2))*vdd}
Vtrim4 trim_up4 0 {vdd}
Vtrim3 trim_up3 0 0
Vtrim2 trim_up2 0 0
Vtrim1 trim_up1 0 0
Vtrim0 trim_up0 0 0

* PHASE DETECTOR OUTPUTS
* Both pulses end together at the reset, as they do in the phase detector.
Vup_in up_in 0 PULSE({vdd} 0 {reset_time - up_width} 40p 40p {up_width} {period})
Vupb_in upb_in 0 PULSE(0 {vdd} {reset_time - up_width} 40p 40p {up_width} {period})
Vdn_in dn_in 0 PULSE({vdd} 0 {reset_time - down_width} 40p 40p {down_width} {period})
Vdnb_in dnb_in 0 PULSE(0 {vdd} {reset_time - down_width} 40p 40p {down_width} {period})
XMup_drive_p up up_in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMup_drive_n up up_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMupb_drive_p upb upb_in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMupb_drive_n upb upb_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn_drive_p dn dn_in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdn_drive_n dn dn_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdnb_drive_p dnb dnb_in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdnb_drive_n dnb dnb_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_up up 0 5f  $ route from the phase detector
Cw_upb upb 0 5f
Cw_dn dn 0 5f
Cw_dnb dnb 0 5f

* FILTER NODE
Vout out 0 0.85

Xcp vdd 0 en up upb dn dnb out ib ibamp trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 gain3 gain2 gain1 gain0 chargepump

.control
set num_threads=1

* OFFSET SWEEP
set charges = ( )
set swings = ( )
foreach shift 1000 300 0 -300 -1000
  let offset_value = $shift*1e-12
  alterparam offset=$&offset_value
  reset
  set last_plot = "$curplot"
  tran 2p 60n 0 5p
  strcmp unchanged "$curplot" "$last_plot"
  if $unchanged eq 0
    echo "transient failed"
    quit 1
  end
  if time[length(time) - 1] lt 59.99e-9
    echo "transient stopped early"
    quit 1
  end
  let dummy_offset = abs(v(xcp.dummy) - v(out))
  let charge = -1e30
  let dummy_swing = -1e30
  meas tran charge integ i(Vout) from=50n to=60n
  meas tran dummy_swing max dummy_offset from=50n to=60n
  if (charge lt -1e29) or (dummy_swing lt -1e29)
    echo "charge measure failed"
    quit 1
  end
  let charge_fc = charge*1e15
  let swing_mv = dummy_swing*1000
  set charges = ( $charges "$&charge_fc" )
  set swings = ( $swings "$&swing_mv" )
end

* GAIN AND OFFSET
let gain_up = $charges[1] - $charges[3]
let gain_near_up = ($charges[2] - $charges[3])/0.3
let gain_near_down = ($charges[3] - $charges[4])/0.3
let gain_down = $charges[3] - $charges[5]
let zero_charge = $charges[3]
let swing = max(max($swings[1], $swings[3]), $swings[5])
echo "charge_zero_fc = $&zero_charge"
echo "gain_up_ua = $&gain_up"
echo "gain_down_ua = $&gain_down"
echo "gain_near_up_ua = $&gain_near_up"
echo "gain_near_down_ua = $&gain_near_down"
echo "dummy_swing_mv = $&swing"
.endc
.end
