Pump output current noise at the lock point with the bias block feeding ib and ibamp (up alone, down alone and both on), and the noise of the oscillator's bias current

.include ../blocks/bias.spice
.include ../blocks/chargepump.spice
.include loop_codes.spice

* KLU refuses .noise, so the default sparse solver comes back after the header.
.options sparse

.param band=0 trim=16 gain=6 vlock=0.85
.param f_start=1k f_stop=100meg points=5
.csparam vdd={vdd}
.csparam f_start={f_start}
.csparam f_stop={f_stop}
.csparam points={points}

* SUPPLY
Vdd vdd 0 {vdd} ac 1

* BIAS
Xbias vdd 0 vdd ib_cp ib_vco ib_cml ib_amp vset_lo vset_mid vset_hi bias
Vm_vco rx_vco ib_vco 0
Hsense_vco sense_vco 0 Vm_vco 1  $ the oscillator's bias current, 1 V per A
XMrx_vco rx_vco rx_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=5
XMrx_cml ib_cml ib_cml vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=2
Cw_lo vset_lo 0 0.2p
Cw_mid vset_mid 0 0.2p
Cw_hi vset_hi 0 0.2p

* PUMP
Xcp vdd 0 en up upb dn dnb out ib_cp ib_amp trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 gain3 gain2 gain1 gain0
+ chargepump
Ven en 0 {vdd}
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}

* FILTER NODE
Vout out 0 {vlock}
Hsense sense 0 Vout 1  $ 1 V per A, so the noise voltage reads as current

.control
set num_threads=1
set filetype=ascii

foreach state up down both
  strcmp is_up $state up
  strcmp is_down $state down
  if $is_up eq 0
    alter vup dc = $&vdd
    alter vupb dc = 0
    alter vdn dc = 0
    alter vdnb dc = $&vdd
  end
  if $is_down eq 0
    alter vup dc = 0
    alter vupb dc = $&vdd
    alter vdn dc = $&vdd
    alter vdnb dc = 0
  end
  if $is_up ne 0 & $is_down ne 0
    alter vup dc = $&vdd
    alter vupb dc = 0
    alter vdn dc = $&vdd
    alter vdnb dc = 0
  end

  * OPERATING POINT
  set last_plot = "$curplot"
  op
  strcmp unchanged "$curplot" "$last_plot"
  if $unchanged eq 0
    echo "noise_pump: operating point of $state did not run"
    quit 1
  end
  let current = i(vout)
  echo "{$state}_out_a = $&current"
  let core = v(xbias.nb)
  echo "{$state}_bias_nb_v = $&core"

  * DENSITIES BY DEVICE
  set last_plot = "$curplot"
  noise v(sense) vdd dec $&points $&f_start $&f_stop 1
  strcmp unchanged "$curplot" "$last_plot"
  if $unchanged eq 0
    echo "noise_pump: noise of $state did not run"
    quit 1
  end
  setplot previous
  write noise_pump_{$state}.raw all
  let total = onoise_spectrum[0]
  echo "{$state}_first_density = $&total"
  setplot const
end

* OSCILLATOR BIAS CURRENT
set last_plot = "$curplot"
noise v(sense_vco) vdd dec $&points $&f_start $&f_stop 1
strcmp unchanged "$curplot" "$last_plot"
if $unchanged eq 0
  echo "noise_pump: noise of the oscillator's bias did not run"
  quit 1
end
setplot previous
write noise_pump_vco.raw all
setplot const
echo "noise_pump_done = 1"
quit 0
.endc
.end
