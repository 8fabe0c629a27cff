Pump currents at DC over the pump node for every gain code, with the trim ratios and the leak, fed by the bias block

.include ../blocks/bias.spice
.include ../blocks/chargepump.spice
.include loop_codes.spice

.param band=0 trim=16 gain=6
* The gain code of the trim sweep, and the sweep of the pump node: beyond the usable vctrl
* (0.45 to 1.25 V) too, so that the model can take the sources' compliance from it, and under
* the lowest corner's supply (1.71 V).
.param trim_gain=7
.param sweep_start=0.05 sweep_stop=1.66 sweep_step=0.1
.csparam vdd={vdd}
.csparam trim={trim}
.csparam gain={gain}
.csparam trim_gain={trim_gain}
.csparam sweep_start={sweep_start}
.csparam sweep_stop={sweep_stop}
.csparam sweep_step={sweep_step}

* SUPPLY
Vdd vdd 0 {vdd}

* BIAS
Xbias vdd 0 vdd ib_cp ib_vco ib_cml ib_amp vset_lo vset_mid vset_hi bias
Vm_cp ib_cp_pump ib_cp 0
Vm_amp ib_amp_pump ib_amp 0
Vm_vco rx_vco ib_vco 0
Vm_cml rx_cml ib_cml 0
XMrx_vco rx_vco rx_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=5
XMrx_cml rx_cml rx_cml vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=2
Cw_lo vset_lo 0 0.2p
Cw_mid vset_mid 0 0.2p
Cw_hi vset_hi 0 0.2p

* PUMP
Xcp vdd 0 en up upb dn dnb out ib_cp_pump ib_amp_pump trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 gain3 gain2 gain1 gain0 chargepump
Ven en 0 {vdd}
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vout out 0 0.85

.control
set num_threads=1

* OPERATING POINT
set last_plot = "$curplot"
op
strcmp unchanged "$curplot" "$last_plot"
if $unchanged eq 0
  echo "fit: operating point did not run"
  quit 1
end
let value = i(vm_cp)
echo "ib_cp_a = $&value"
let value = i(vm_amp)
echo "ib_amp_a = $&value"
let value = i(vm_vco)
echo "ib_vco_a = $&value"
let value = i(vm_cml)
echo "ib_cml_a = $&value"
let value = v(vset_lo)
echo "vset_lo_v = $&value"
let value = v(vset_mid)
echo "vset_mid_v = $&value"
set mid_volts = "$&value"
let value = v(vset_hi)
echo "vset_hi_v = $&value"

* PUMP SWEEPS
* One sweep a side and gain code. The up source alone, then the down source alone.
foreach setting 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = vdd*(floor($setting/8) - 2*floor($setting/16))
  alter vgain3 dc = $&level
  let level = vdd*(floor($setting/4) - 2*floor($setting/8))
  alter vgain2 dc = $&level
  let level = vdd*(floor($setting/2) - 2*floor($setting/4))
  alter vgain1 dc = $&level
  let level = vdd*($setting - 2*floor($setting/2))
  alter vgain0 dc = $&level

  alter vup dc = $&vdd
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $&vdd
  set last_plot = "$curplot"
  dc vout $&sweep_start $&sweep_stop $&sweep_step
  strcmp unchanged "$curplot" "$last_plot"
  if $unchanged eq 0
    echo "fit: up sweep at gain $setting did not run"
    quit 1
  end
  let count = length(v(out))
  echo "up_g{$setting}_points = $&count"
  let k = 0
  while k < count
    let current = i(vout)[k]
    let point = v(out)[k]
    echo "up_g{$setting}_p{$&k}_a = $&current"
    echo "up_g{$setting}_p{$&k}_v = $&point"
    let k = k + 1
  end

  alter vup dc = 0
  alter vupb dc = $&vdd
  alter vdn dc = $&vdd
  alter vdnb dc = 0
  set last_plot = "$curplot"
  dc vout $&sweep_start $&sweep_stop $&sweep_step
  strcmp unchanged "$curplot" "$last_plot"
  if $unchanged eq 0
    echo "fit: down sweep at gain $setting did not run"
    quit 1
  end
  let count = length(v(out))
  echo "down_g{$setting}_points = $&count"
  let k = 0
  while k < count
    let current = i(vout)[k]
    let point = v(out)[k]
    echo "down_g{$setting}_p{$&k}_a = $&current"
    echo "down_g{$setting}_p{$&k}_v = $&point"
    let k = k + 1
  end
end

* TRIM AT VSET_MID
let level = vdd*(floor(trim_gain/8) - 2*floor(trim_gain/16))
alter vgain3 dc = $&level
let level = vdd*(floor(trim_gain/4) - 2*floor(trim_gain/8))
alter vgain2 dc = $&level
let level = vdd*(floor(trim_gain/2) - 2*floor(trim_gain/4))
alter vgain1 dc = $&level
let level = vdd*(trim_gain - 2*floor(trim_gain/2))
alter vgain0 dc = $&level
alter vup dc = $&vdd
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $&vdd
alter vout dc = $mid_volts
foreach setting 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let level = vdd*(floor($setting/16) - 2*floor($setting/32))
  alter vtrim_up4 dc = $&level
  let level = vdd*(floor($setting/8) - 2*floor($setting/16))
  alter vtrim_up3 dc = $&level
  let level = vdd*(floor($setting/4) - 2*floor($setting/8))
  alter vtrim_up2 dc = $&level
  let level = vdd*(floor($setting/2) - 2*floor($setting/4))
  alter vtrim_up1 dc = $&level
  let level = vdd*($setting - 2*floor($setting/2))
  alter vtrim_up0 dc = $&level
  set last_plot = "$curplot"
  op
  strcmp unchanged "$curplot" "$last_plot"
  if $unchanged eq 0
    echo "fit: trim code $setting did not run"
    quit 1
  end
  let current = i(vout)
  echo "trim_{$setting}_a = $&current"
end

* LEAK WITH THE PUMP DISABLED
let level = vdd*(floor(trim/16) - 2*floor(trim/32))
alter vtrim_up4 dc = $&level
let level = vdd*(floor(trim/8) - 2*floor(trim/16))
alter vtrim_up3 dc = $&level
let level = vdd*(floor(trim/4) - 2*floor(trim/8))
alter vtrim_up2 dc = $&level
let level = vdd*(floor(trim/2) - 2*floor(trim/4))
alter vtrim_up1 dc = $&level
let level = vdd*(trim - 2*floor(trim/2))
alter vtrim_up0 dc = $&level
let level = vdd*(floor(gain/8) - 2*floor(gain/16))
alter vgain3 dc = $&level
let level = vdd*(floor(gain/4) - 2*floor(gain/8))
alter vgain2 dc = $&level
let level = vdd*(floor(gain/2) - 2*floor(gain/4))
alter vgain1 dc = $&level
let level = vdd*(gain - 2*floor(gain/2))
alter vgain0 dc = $&level
alter ven dc = 0
alter vup dc = 0
alter vupb dc = $&vdd
alter vdnb dc = $&vdd
set last_plot = "$curplot"
op
strcmp unchanged "$curplot" "$last_plot"
if $unchanged eq 0
  echo "fit: leak did not run"
  quit 1
end
let current = i(vout)
echo "leak_a = $&current"
quit 0
.endc
.end
