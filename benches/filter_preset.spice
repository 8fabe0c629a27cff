Loop filter preset settling from 0 V to each vset tap, and released switch leakage

.include ../blocks/bias.spice
.include ../blocks/loopfilter.spice

.subckt driver vdd vss a y
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends

.subckt receivers vdd ib_cp ib_vco ib_cml ib_amp
XMcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=5
XMcml ib_cml ib_cml vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=2
XMamp ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
Cw_cp ib_cp 0 1p
Cw_vco ib_vco 0 1p
Cw_cml ib_cml 0 1p
Cw_amp ib_amp 0 1p
.ends

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0
Vstep step 0 PWL(0 {vdd} 200n {vdd} 200.04n 0)

* PRESET TO VSET_LO, CODE 01
XBIAS_lo vdd vss vdd cp_lo vco_lo cml_lo amp_lo lo_lo mid_lo hi_lo bias
XRX_lo vdd cp_lo vco_lo cml_lo amp_lo receivers
XD1_lo vdd vss vdd p1_lo driver
XD0_lo vdd vss step p0_lo driver
XF_lo vdd vss in_lo vctrl_lo p1_lo p0_lo lo_lo mid_lo hi_lo loopfilter
Cvar_lo vctrl_lo vss 0.3p

* PRESET TO VSET_MID, CODE 10
XBIAS_mid vdd vss vdd cp_mid vco_mid cml_mid amp_mid lo_mid mid_mid hi_mid bias
XRX_mid vdd cp_mid vco_mid cml_mid amp_mid receivers
XD1_mid vdd vss step p1_mid driver
XD0_mid vdd vss vdd p0_mid driver
XF_mid vdd vss in_mid vctrl_mid p1_mid p0_mid lo_mid mid_mid hi_mid loopfilter
Cvar_mid vctrl_mid vss 0.3p

* PRESET TO VSET_HI, CODE 11
XBIAS_hi vdd vss vdd cp_hi vco_hi cml_hi amp_hi lo_hi mid_hi hi_hi bias
XRX_hi vdd cp_hi vco_hi cml_hi amp_hi receivers
XD1_hi vdd vss step p1_hi driver
XD0_hi vdd vss step p0_hi driver
XF_hi vdd vss in_hi vctrl_hi p1_hi p0_hi lo_hi mid_hi hi_hi loopfilter
Cvar_hi vctrl_hi vss 0.3p

.ic v(in_lo)=0 v(vctrl_lo)=0 v(xf_lo.c1_top)=0
.ic v(in_mid)=0 v(vctrl_mid)=0 v(xf_mid.c1_top)=0
.ic v(in_hi)=0 v(vctrl_hi)=0 v(xf_hi.c1_top)=0

* RELEASED, FOR LEAKAGE
XBIAS_leak vdd vss vdd cp_leak vco_leak cml_leak amp_leak lo_leak mid_leak hi_leak bias
XRX_leak vdd cp_leak vco_leak cml_leak amp_leak receivers
XD1_leak vdd vss vdd p1_leak driver
XD0_leak vdd vss vdd p0_leak driver
Vforce force 0 0.85
Vm_in force in_leak 0
Vm_vctrl force vctrl_leak 0
XF_leak vdd vss in_leak vctrl_leak p1_leak p0_leak lo_leak mid_leak hi_leak loopfilter

.control
set num_threads=1

* LEAKAGE OVER THE USABLE VCTRL RANGE
dc Vforce 0.45 1.25 0.05
let leak_in = abs(i(Vm_in))
let leak_vctrl = abs(i(Vm_vctrl))
let leak_in_pa = vecmax(leak_in) * 1e12
let leak_vctrl_pa = vecmax(leak_vctrl) * 1e12
echo "leak_in_pa = $&leak_in_pa"
echo "leak_vctrl_pa = $&leak_vctrl_pa"

* SETTLING
tran 5n 30u
foreach tap lo mid hi
  let tap_final = -1
  meas tran tap_final avg v({$tap}_{$tap}) from=29u to=30u
  if tap_final <= 0
    quit 1
  end
  let error_vctrl = abs(tap_final - v(vctrl_{$tap}))
  let error_c1 = abs(tap_final - v(xf_{$tap}.c1_top))
  if error_vctrl[length(error_vctrl) - 1] > 0.5m | error_c1[length(error_c1) - 1] > 0.5m
    echo "preset to vset_$tap did not settle in the run"
    quit 1
  end
  let t_vctrl = -1
  let t_c1 = -1
  meas tran t_vctrl when error_vctrl=1m fall=last
  meas tran t_c1 when error_c1=1m fall=last
  if t_vctrl < 0 | t_c1 < 0
    quit 1
  end
  let settle_vctrl_us = (t_vctrl - 200n) * 1e6
  let settle_us = (max(t_vctrl, t_c1) - 200n) * 1e6
  echo "settle_vctrl_{$tap}_us = $&settle_vctrl_us"
  echo "settle_{$tap}_us = $&settle_us"
end
quit 0
.endc

.end
