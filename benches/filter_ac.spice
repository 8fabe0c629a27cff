Loop filter transimpedance against its ideal network, preset released

.include ../blocks/bias.spice
.include ../blocks/loopfilter.spice

.param r1=30k c1=50p c2=1.5p r3=10k c3=0.7p c_varactor=0.3p

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* BIAS FOR THE TAPS
XBIAS vdd vss vdd ib_cp ib_vco ib_cml ib_amp vset_lo vset_mid vset_hi bias
XMrx_cp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMrx_vco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=5
XMrx_cml ib_cml ib_cml vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=2
XMrx_amp ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* PRESET CODE 00
XMp1_n preset1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMp1_p preset1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMp0_n preset0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMp0_p preset0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* FILTER UNDER TEST
* The 1 G resistor only sets the DC level of in, which the pump holds in the loop.
Vop op 0 0.85
Iin 0 in DC 0 AC 1
Rdc in op 1G
XFILTER vdd vss in vctrl preset1 preset0 vset_lo vset_mid vset_hi loopfilter
Cvar vctrl vss {c_varactor}

* IDEAL NETWORK
Iid 0 in_id DC 0 AC 1
Rdc_id in_id op 1G
C2_id in_id 0 {c2}
R1_id in_id c1_id {r1}
C1_id c1_id 0 {c1}
R3_id in_id vctrl_id {r3}
C3_id vctrl_id 0 {c3}
Cvar_id vctrl_id 0 {c_varactor}

.control
set num_threads=1
ac dec 100 10k 10meg
wrdata transimpedance.txt v(vctrl)

set frequencies = ( 100k 620k 1meg 3meg )
let z_kohm = vector(4)
let deviation_pct = vector(4)
let index = 0
while index < 4
  let position = index + 1
  set point = $frequencies[$&position]
  let z = -1
  let z_ideal = -1
  meas ac z find vm(vctrl) at=$point
  meas ac z_ideal find vm(vctrl_id) at=$point
  if z <= 0 | z_ideal <= 0
    echo "transimpedance measure failed at $point"
    quit 1
  end
  let z_kohm[index] = z / 1e3
  let deviation_pct[index] = 100 * (z / z_ideal - 1)
  let index = index + 1
end

let z_100khz_kohm = z_kohm[0]
let z_620khz_kohm = z_kohm[1]
let z_1mhz_kohm = z_kohm[2]
let z_3mhz_kohm = z_kohm[3]
let dev_100khz_pct = deviation_pct[0]
let dev_620khz_pct = deviation_pct[1]
let dev_1mhz_pct = deviation_pct[2]
let dev_3mhz_pct = deviation_pct[3]
echo "z_100khz_kohm = $&z_100khz_kohm"
echo "z_620khz_kohm = $&z_620khz_kohm"
echo "z_1mhz_kohm = $&z_1mhz_kohm"
echo "z_3mhz_kohm = $&z_3mhz_kohm"
echo "dev_100khz_pct = $&dev_100khz_pct"
echo "dev_620khz_pct = $&dev_620khz_pct"
echo "dev_1mhz_pct = $&dev_1mhz_pct"
echo "dev_3mhz_pct = $&dev_3mhz_pct"
quit 0
.endc

.end
