Oscillator impulse sensitivity from small charge kicks spread over one cycle, against an unkicked twin

.include ../blocks/vco.spice
.include ../blocks/coil.spice
.include loop_codes.spice

.options method=trap
.param band=12 trim=16 gain=6 vlock=0.85 period=416.7p
.param t_first=60n kicks=24 spacing=12 kick_c=10f kick_width=4p t_max=2p ib_step=0
.csparam period={period}
.csparam t_first={t_first}
.csparam kicks={kicks}
.csparam spacing={spacing}
.csparam kick_c={kick_c}
.csparam kick_width={kick_width}
.csparam t_max={t_max}

* OSCILLATOR WITH ITS LOADS
* The loads are those of the oscillator bench. The kick pin drives a charge into tankp.
.subckt isf_oscillator vdd tune band4 band3 band2 band1 band0 kick ib_sink=50u
Ibias ib 0 {ib_sink}  $ sink of the bias block
Rfilter tune vctrl 10k
Cfilter vctrl 0 1p
Xvco vdd 0 vctrl band4 band3 band2 band1 band0 tankp tankn ib vco
Xcoil tankp tankn coil
Istart 0 tankp PULSE(0 10u 0.1n 50p 50p 50p 1)
Gkick 0 tankp kick 0 1  $ 1 A per V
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
Cw_tankp tankp 0 20f  $ wires to the divider and the buffer
Cw_tankn tankn 0 20f
.ends

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd}
Vtune tune 0 {vlock}

* KICKED OSCILLATOR AND ITS TWIN
* Both run in one deck, so they share every time step and differ only by the kicks. With kick_c=0
* and ib_step set, the pair gives the oscillator's pushing by its bias current instead.
Vkick kick 0 PWL(0 0 1n 0)
Xkicked vdd tune band4 band3 band2 band1 band0 kick isf_oscillator ib_sink={50u + ib_step}
Xtwin vdd tune band4 band3 band2 band1 band0 0 isf_oscillator

.control
set num_threads=1

* PERIOD
* A first run to the first kick gives the period, so that the kicks step evenly over one cycle.
tran $&t_max $&t_first 0 $&t_max
let vd = v(xtwin.tankp) - v(xtwin.tankn)
let span = -1
let from = t_first - 40*period
meas tran span TRIG vd VAL=0 RISE=1 TD=$&from TARG vd VAL=0 RISE=21 TD=$&from
let cycle = span/20
if cycle < 0.5*period | cycle > 2*period
  echo "vco_isf: no period measured before the first kick"
  quit 1
end
echo "twin_period_s = $&cycle"

* KICK TRAIN
* Kick j comes spacing cycles after kick j-1 and a share j/kicks of a period later in its cycle.
let level = kick_c/kick_width
let j = 0
let train = vector(8*kicks + 2)*0
while j < kicks
  let start = t_first + j*spacing*cycle + j*cycle/kicks
  let train[8*j] = start - 1p
  let train[8*j+1] = 0
  let train[8*j+2] = start
  let train[8*j+3] = level
  let train[8*j+4] = start + kick_width - 1p
  let train[8*j+5] = level
  let train[8*j+6] = start + kick_width
  let train[8*j+7] = 0
  let j = j + 1
end
let train[8*kicks] = t_first + (kicks + 1)*spacing*cycle
let train[8*kicks+1] = 0
alter @vkick[pwl] = train

* RUN
let t_stop = t_first + (kicks + 1)*spacing*cycle
let t_save = t_first - 4*cycle
tran $&t_max $&t_stop $&t_save $&t_max
let kicked = v(xkicked.tankp) - v(xkicked.tankn)
let twin = v(xtwin.tankp) - v(xtwin.tankn)
let twin_p = v(xtwin.tankp)
let twin_n = v(xtwin.tankn)
let pulse = v(kick)
let swing = vecmax(twin) - vecmin(twin)
echo "twin_swing_v = $&swing"
wrdata vco_isf.dat kicked twin twin_p twin_n pulse
echo "vco_isf_done = 1"
quit 0
.endc
.end
