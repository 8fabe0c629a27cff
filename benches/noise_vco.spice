Oscillator noise currents into the held tank nodes at bias points of one cycle

.include ../blocks/bias.spice
.include ../blocks/vco.spice
.include ../blocks/coil.spice
.include loop_codes.spice
.include noise_vco_points.spice

* KLU refuses .noise, so the default sparse solver comes back after the header.
.options sparse

.param band=12 trim=16 gain=6 vlock=0.85 f_flicker=10k f_carrier=2.4g
.csparam f_flicker={f_flicker}
.csparam f_carrier={f_carrier}

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd} ac 1
Vtune tune 0 {vlock}

* BIAS
* The bias block feeds the tail, so its noise reaches the tank through the tail mirror.
Xbias vdd 0 vdd ib_cp ib vco_cml ib_amp vset_lo vset_mid vset_hi bias
XMrx_cp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMrx_amp ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMrx_cml vco_cml vco_cml vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=2
Cw_lo vset_lo 0 0.2p
Cw_mid vset_mid 0 0.2p
Cw_hi vset_hi 0 0.2p

* OSCILLATOR WITH ITS LOADS, TANK HELD
Rfilter tune vctrl 10k
Cfilter vctrl 0 1p
Xvco vdd 0 vctrl band4 band3 band2 band1 band0 tankp tankn ib vco
Xcoil tankp tankn coil
Vgatebias loadbias 0 0.5
XCDP tankp divp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDN tankn divn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMDP loadbias divp loadbias 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=10.44 as=10.44 pd=75.48 ps=75.48
XMDN loadbias divn loadbias 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=10.44 as=10.44 pd=75.48 ps=75.48
XRDP divp loadbias 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRDN divn loadbias 0 sky130_fd_pr__res_high_po w=0.35 l=4
XCBP tankp bufp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCBN tankn bufn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMBP loadbias bufp loadbias 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMBN loadbias bufn loadbias 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XRBP bufp loadbias 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRBN bufn loadbias 0 sky130_fd_pr__res_high_po w=0.35 l=4
Vholdp tankp 0 0.9
Vholdn tankn 0 0.9
Hsensep sensep 0 Vholdp 1  $ 1 V per A
Hsensen sensen 0 Vholdn 1

.control
set num_threads=1
set filetype=ascii
let j = 0
while j < points
  let value = vp_{$&j}
  alter vholdp dc = $&value
  let value = vn_{$&j}
  alter vholdn dc = $&value
  foreach output p n d
    strcmp is_p $output p
    strcmp is_n $output n
    set last_plot = "$curplot"
    if $is_p eq 0
      noise v(sensep) vdd lin 2 $&f_flicker $&f_carrier 1
    else
      if $is_n eq 0
        noise v(sensen) vdd lin 2 $&f_flicker $&f_carrier 1
      else
        noise v(sensep,sensen) vdd lin 2 $&f_flicker $&f_carrier 1
      end
    end
    strcmp unchanged "$curplot" "$last_plot"
    if $unchanged eq 0
      echo "noise_vco: noise at point $&j did not run"
      quit 1
    end
    setplot previous
    write noise_vco_{$output}_{$&j}.raw all
    setplot const
  end
  let j = j + 1
end
echo "noise_vco_points = $&points"
quit 0
.endc
.end
