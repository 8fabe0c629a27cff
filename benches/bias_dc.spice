Bias currents, vset taps, supply current and start-up on a 1 us supply ramp

.include ../blocks/bias.spice

* SUPPLY
Vdd vdd 0 DC {vdd} PWL(0 0 1u {vdd})
Vsense vdd vdd_bias 0
Vss vss 0 0

* ENABLE
Ven_in en_in 0 0
XMtie_n en en_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtie_p en en_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

XBIAS vdd_bias vss en ib_cp ib_vco ib_cml ib_amp vset_lo vset_mid vset_hi bias

* RECEIVERS
* One w=4 pfet_01v8 diode per 10 uA. A single one at 50 uA would need 1.65 V of gate drive and pull ib_vco below 0.2 V.
Vm_cp rx_cp ib_cp 0
XMrx_cp rx_cp rx_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
Cw_cp rx_cp vss 1p
Vm_vco rx_vco ib_vco 0
XMrx_vco rx_vco rx_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=5
Cw_vco rx_vco vss 1p
Vm_cml rx_cml ib_cml 0
XMrx_cml rx_cml rx_cml vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=2
Cw_cml rx_cml vss 1p
Vm_amp rx_amp ib_amp 0
XMrx_amp rx_amp rx_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
Cw_amp rx_amp vss 1p

* FILTER R1 GEOMETRY
Vr1 r1_top 0 1
XRr1 r1_top vss vss sky130_fd_pr__res_high_po w=1.41 l=129.05

* TAP LOADS
Cw_lo vset_lo vss 0.2p
Cw_mid vset_mid vss 0.2p
Cw_hi vset_hi vss 0.2p

.control
set num_threads=1

* OPERATING POINT
let ib_vco_ua = -1
op
let ib_cp_ua = i(Vm_cp) * 1e6
let ib_vco_ua = i(Vm_vco) * 1e6
let ib_cml_ua = i(Vm_cml) * 1e6
let ib_amp_ua = i(Vm_amp) * 1e6
let vset_lo_v = v(vset_lo)
let vset_mid_v = v(vset_mid)
let vset_hi_v = v(vset_hi)
let idd_ua = i(Vsense) * 1e6
let supply_v = v(vdd)
if ib_vco_ua < 25
  echo "bias did not start at the operating point"
  quit 1
end
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_vco_ua = $&ib_vco_ua"
echo "ib_cml_ua = $&ib_cml_ua"
echo "ib_amp_ua = $&ib_amp_ua"
echo "vset_lo_v = $&vset_lo_v"
echo "vset_mid_v = $&vset_mid_v"
echo "vset_hi_v = $&vset_hi_v"
echo "idd_ua = $&idd_ua"
let cml_ratio = ib_cml_ua / ib_cp_ua
let cml_source_offset_mv = (v(xbias.cml_source) - v(xbias.cp_source)) * 1e3
echo "cml_ratio = $&cml_ratio"
echo "cml_source_offset_mv = $&cml_source_offset_mv"
if cml_ratio < 1.9 or cml_ratio > 2.1
  echo "ib_cml is not twice the pump reference"
  quit 1
end
let r1_kohm = -1e-3 / i(Vr1)
let icp_r1_mv = ib_cp_ua * r1_kohm
echo "r1_kohm = $&r1_kohm"
echo "icp_r1_mv = $&icp_r1_mv"
let ivco_op = i(Vm_vco)
set ivco_op = "$&ivco_op"
set supply = "$&supply_v"

* START-UP ON A SLOW SUPPLY RAMP
tran 2n 10u
let ivco = i(Vm_vco)
let ivco_end = -1
meas tran ivco_end avg ivco from=9u to=10u
if ivco_end < 0.95 * $ivco_op
  echo "bias did not start in the transient"
  quit 1
end
let target = 0.9 * ivco_end
let t90 = -1
meas tran t90 when ivco=$&target rise=1
if t90 < 0
  quit 1
end
let startup_us = t90 * 1e6
echo "startup_us = $&startup_us"

* DIVIDER CURRENT AFTER THE PUMP REFERENCE AMPLIFIER
let icml = i(Vm_cml)
let icml_end = -1
meas tran icml_end avg icml from=9u to=10u
if icml_end < 0.95 * ib_cml_ua * 1e-6
  echo "ib_cml did not settle in the transient"
  quit 1
end
let target_cml = 0.9 * icml_end
let t90_cml = -1
meas tran t90_cml when icml=$&target_cml rise=1
if t90_cml < 0
  quit 1
end
let cml_startup_us = t90_cml * 1e6
echo "cml_startup_us = $&cml_startup_us"

* DISABLED
alter Ven_in $supply
op
let ib_off_na = (i(Vm_cp) + i(Vm_vco) + i(Vm_cml) + i(Vm_amp)) * 1e9
let idd_off_na = i(Vsense) * 1e9
echo "ib_off_na = $&ib_off_na"
echo "idd_off_na = $&idd_off_na"
quit 0
.endc

.end
