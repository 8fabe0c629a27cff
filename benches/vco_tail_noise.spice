Oscillator tail current noise with the bias block feeding the tail mirror, and the mirror's corner frequency

.include ../blocks/bias.spice
.include ../blocks/vco.spice
.include ../blocks/coil.spice
.include loop_codes.spice

* KLU refuses .noise, so the default sparse solver comes back after the header.
.options sparse

.param band=12 trim=16 gain=6 vlock=0.85 vtank=0.9
.csparam vdd={vdd}

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd} ac 1
Vtune vctrl 0 {vlock}

* BIAS
Xbias vdd 0 vdd ib_cp ib_vco vco_cml ib_amp vset_lo vset_mid vset_hi bias
XMrx_cp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMrx_amp ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMrx_cml vco_cml vco_cml vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=2
Cw_lo vset_lo 0 0.2p
Cw_mid vset_mid 0 0.2p
Cw_hi vset_hi 0 0.2p
Iprobe 0 ib_vco dc 0 ac 0  $ current into the mirror's diode for the transfer run

* OSCILLATOR, TANK HELD
* The supply pin of the oscillator carries the tail current, so its sense reads the tail's noise.
Vsupply vdd vdd_vco 0
Hsense sense 0 Vsupply 1  $ 1 V per A
Xvco vdd_vco 0 vctrl band4 band3 band2 band1 band0 tankp tankn ib_vco vco
Xcoil tankp tankn coil
Vholdp tankp 0 {vtank}
Vholdn tankn 0 {vtank}

.control
set num_threads=1
set filetype=ascii

* OPERATING POINT
op
let supply_ma = i(vsupply)*1e3
echo "vco_supply_ma = $&supply_ma"

* MIRROR TRANSFER
alter vdd acmag = 0
alter iprobe acmag = 1
set last_plot = "$curplot"
ac dec 20 100 100meg
strcmp unchanged "$curplot" "$last_plot"
if $unchanged eq 0
  echo "vco_tail_noise: transfer run did not run"
  quit 1
end
let gain = mag(i(vsupply))
let low = gain[0]
echo "mirror_gain = $&low"
let relative = gain/low
let tail_corner_hz = -1
meas ac tail_corner_hz when relative=0.7071 fall=1
if tail_corner_hz < 0
  echo "vco_tail_noise: the mirror's corner was not found"
  quit 1
end
let corner_khz = tail_corner_hz/1e3
echo "tail_corner_khz = $&corner_khz"

* TAIL NOISE
alter vdd acmag = 1
alter iprobe acmag = 0
set last_plot = "$curplot"
noise v(sense) vdd dec 10 1k 100meg 1
strcmp unchanged "$curplot" "$last_plot"
if $unchanged eq 0
  echo "vco_tail_noise: noise did not run"
  quit 1
end
setplot previous
write vco_tail_noise.raw all
* The grid has ten points a decade from 1 kHz, so 10 kHz, 100 kHz and 1 MHz are points 10, 20 and 30.
let density = onoise_spectrum*1e12
let at_10khz = density[10]
let at_100khz = density[20]
let at_1mhz = density[30]
echo "tail_pa_10khz = $&at_10khz"
echo "tail_pa_100khz = $&at_100khz"
echo "tail_pa_1mhz = $&at_1mhz"
quit 0
.endc
.end
