Divider ratio at moduli 16 to 31 with delay and supply current

.include ../blocks/bias.spice
.include ../blocks/cml23.spice
.include ../blocks/cml2cmos.spice
.include ../blocks/tspc23.spice
.include ../blocks/platch.spice
.include ../blocks/retime.spice
.include ../blocks/divider.spice

.param fin=2.4e9
.param tank_cm=0.9
.param tank_peak=0.4
.param code=16
.param bit3={floor((code-16)/8)}
.param bit2={floor((code-16)/4)-2*floor((code-16)/8)}
.param bit1={floor((code-16)/2)-2*floor((code-16)/4)}
.param bit0={code-16-2*floor((code-16)/2)}
.csparam fin={fin}
.csparam vmid={vdd/2}
.options method=trap
.options rshunt=1e10  $ gives the floating TSPC nodes a DC path for the operating point

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ven_in en_in 0 0
XMtie_n en en_in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtie_p en en_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBIAS vdd 0 en ib_cp ib_vco ib_cml ib_amp vset_lo vset_mid vset_hi bias
Vm_cml ib ib_cml 0
Cw_cml ib 0 20f

* BIAS RECEIVERS
Vm_cp rx_cp ib_cp 0
XMrx_cp rx_cp rx_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
Cw_cp rx_cp 0 1p
Vm_vco rx_vco ib_vco 0
XMrx_vco rx_vco rx_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=5
Cw_vco rx_vco 0 1p
Vm_amp rx_amp ib_amp 0
XMrx_amp rx_amp rx_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
Cw_amp rx_amp 0 1p
Cw_lo vset_lo 0 0.2p
Cw_mid vset_mid 0 0.2p
Cw_hi vset_hi 0 0.2p

* TANK
Vtankp tankp_src 0 SIN({tank_cm} {tank_peak} {fin})
Vtankn tankn_src 0 SIN({tank_cm} {-tank_peak} {fin})
Rtankp tankp_src tankp 100
Rtankn tankn_src tankn 100

* MODULUS BITS
* Each bit comes through a kit inverter, so the sources carry its complement.
Vb3 b3 0 {vdd*(1-bit3)}
Vb2 b2 0 {vdd*(1-bit2)}
Vb1 b1 0 {vdd*(1-bit1)}
Vb0 b0 0 {vdd*(1-bit0)}
XMN3 p3 b3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 p3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 p2 b2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 p2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN1 p1 b1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 p1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN0 p0 b0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP0 p0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DIVIDER
Xdiv vdd 0 tankp tankn ib p3 p2 p1 p0 div_clk half divider

* LOADS
XMNpfd pfd_in div_clk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPpfd pfd_in div_clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_pfd div_clk 0 10f
Cw_logic div_clk 0 5f
XMNcount count_in half 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPcount count_in half vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_count half 0 5f

.control
set num_threads=1
let failures = 0

foreach modulus 16 19 24 29 31
  alterparam code=$modulus
  reset
  let tstep = 1/(50*fin)
  let tstop = (8*$modulus+30)/fin
  tran $&tstep $&tstop 0 $&tstep

  * RATIO OVER FOUR PERIODS
  let first = -1
  let last = -1
  meas tran first when v(div_clk)=vmid rise=3
  meas tran last when v(div_clk)=vmid rise=7
  if first < 0 or last < 0
    echo "divider_counts: div_clk edges missing at modulus $modulus"
    let failures = failures + 1
  else
    let ratio = (last-first)*fin/4
    echo "ratio_$modulus = $&ratio"
    if abs(ratio - $modulus) > 0.05
      echo "divider_counts: ratio $&ratio at modulus $modulus"
      let failures = failures + 1
    end

    * PULSES ON HALF OVER THE SAME FOUR PERIODS
    * The first cell swallows one input cycle a period when p0 is set, so half gives
    * floor(N/2) pulses a division cycle; the frequency counter counts these.
    let pulses = 0
    let missing = 0
    let edge = first
    while edge < last
      let pulses = pulses + 1
      let edge = -1
      meas tran edge when v(half)=vmid rise=$&pulses td=$&first
      if edge < 0
        let missing = 1
        let edge = last
      end
    end
    if missing > 0
      echo "divider_counts: half edge $&pulses missing at modulus $modulus"
      let failures = failures + 1
    else
      let half_per_cycle = (pulses - 1)/4
      echo "half_per_cycle_$modulus = $&half_per_cycle"
      if half_per_cycle <> floor($modulus/2)
        echo "divider_counts: $&half_per_cycle half pulses a cycle at modulus $modulus"
        let failures = failures + 1
      end
    end
  end

  * DELAY AND CURRENT AT THE NOMINAL MODULUS
  if $modulus = 24
    let edge_half = -1
    let edge_first = -1
    let edge_tank = -1
    let idd = 1
    meas tran edge_half when v(half)=vmid rise=LAST to=$&last
    let first_cell = v(xdiv.fop)-v(xdiv.fon)
    let tank = v(tankp)-v(tankn)
    meas tran edge_first when first_cell=0 rise=LAST to=$&edge_half
    meas tran edge_tank when tank=0 fall=LAST to=$&edge_first
    meas tran idd avg i(Vdd) from=$&first to=$&last
    let ib_avg = -1
    let ib_ratio = -1
    meas tran ib_avg avg i(Vm_cml) from=$&first to=$&last
    let ib_ratio = ib_avg / i(Vm_cp)[length(time)-1]
    if ib_avg < 0
      echo "divider_counts: ib_cml measure failed"
      let failures = failures + 1
    end
    let ib_cml_ua = ib_avg*1e6
    echo "ib_cml_ua = $&ib_cml_ua"
    echo "ib_cml_over_ib_cp = $&ib_ratio"
    if edge_half < 0 or edge_first < 0 or edge_tank < 0 or idd > 0
      echo "divider_counts: delay or current measure failed"
      let failures = failures + 1
    else
      let div_delay = (last-edge_tank)*1e12
      let idd_ma = -idd*1e3
      echo "div_delay_ps = $&div_delay"
      echo "idd_ma = $&idd_ma"
    end
  end
end

if failures > 0
  quit 1
end
quit 0
.endc
.end
