Oscillator tail current settling after the bias block is enabled, tank held

.include ../blocks/bias.spice
.include ../blocks/vco.spice
.include ../blocks/coil.spice
.include loop_codes.spice

.param band=12 trim=16 gain=6 vlock=0.85 vtank=0.9 t_enable=1u t_stop=1m
.csparam t_enable={t_enable}
.csparam t_stop={t_stop}

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd}
Vtune vctrl 0 {vlock}
Ven en 0 PWL(0 0 {t_enable} 0 {t_enable + 10n} {vdd})

* BIAS
Xbias vdd 0 en ib_cp ib_vco vco_cml ib_amp vset_lo vset_mid vset_hi bias
XMrx_cp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMrx_amp ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMrx_cml vco_cml vco_cml vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=2
Cw_lo vset_lo 0 0.2p
Cw_mid vset_mid 0 0.2p
Cw_hi vset_hi 0 0.2p

* OSCILLATOR, TANK HELD
Vsupply vdd vdd_vco 0
Xvco vdd_vco 0 vctrl band4 band3 band2 band1 band0 tankp tankn ib_vco vco
Xcoil tankp tankn coil
Vholdp tankp 0 {vtank}
Vholdn tankn 0 {vtank}

.control
set num_threads=1

* START FROM A DISABLED BIAS
set last_plot = "$curplot"
tran 0.2u $&t_stop 0 0.2u
strcmp unchanged "$curplot" "$last_plot"
if $unchanged eq 0
  echo "vco_tail_start: transient did not run"
  quit 1
end

* FINAL CURRENT
* The last point stands for the final value, so the last tenth of the run must be flat.
let supply = i(vsupply)
let points = length(supply)
let final = supply[points - 1]
let tenth = supply[floor(0.9*points)]
let final_ma = final*1e3
echo "final_supply_ma = $&final_ma"
let drift = abs(tenth/final - 1)
echo "last_tenth_drift = $&drift"
if drift > 1e-4
  echo "vco_tail_start: the tail current did not settle within the run"
  quit 1
end
let error = abs(supply/final - 1)
let within_1pct = -1
let within_01pct = -1
meas tran within_1pct when error=0.01 fall=last
meas tran within_01pct when error=0.001 fall=last
if within_1pct < 0 | within_01pct < 0
  echo "vco_tail_start: no settling time measured"
  quit 1
end
let settle_1pct_us = (within_1pct - t_enable)*1e6
let settle_01pct_us = (within_01pct - t_enable)*1e6
echo "settle_1pct_us = $&settle_1pct_us"
echo "settle_01pct_us = $&settle_01pct_us"
quit 0
.endc
.end
