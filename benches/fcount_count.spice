Frequency counter counts a gated window of half at 1.2 and 1.375 GHz

.include ../blocks/fcount.spice

.param fhalf=1.2g
.param period={1/fhalf}
.param edges=300
.param tstart=0.5n
.param tclear=2n
* en moves while half is low, 0.45 period before a rising edge, which the enable latch needs at ss_cold
.param ton={tstart+4.55*period}
.param toff={ton+edges*period}
.param tstop={toff+30*period}
.csparam period={period}
.csparam tstart={tstart}
.csparam ton={ton}
.csparam toff={toff}
.csparam tstop={tstop}

.options method=trap

* SUPPLY
Vdd vdd 0 {vdd}
Vcount vdd vdd_count 0

* HALF FROM THE CONVERTER
Vhalf_source half_source 0 PULSE({vdd} 0 {tstart} 40p 40p {period/2-40p} {period})
XMN1 half half_source 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP1 half half_source vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Cw_half half 0 5f

* ENABLE AND CLEAR FROM THE LOGIC
Ven_source en_source 0 PULSE({vdd} 0 {ton} 40p 40p {toff-ton-40p} 1)
XMN2 en en_source 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP2 en en_source vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vclear_source clear_source 0 PULSE(0 {vdd} {tclear} 40p 40p 1 2)
XMN3 clear clear_source 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP3 clear clear_source vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_en en 0 10f
Cw_clear clear 0 10f

* COUNTER
Xcounter vdd_count 0 half en clear count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 fcount

* LOGIC INPUTS ON THE COUNT
.subckt fcount_load vdd vss in
XMN1 out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_in in vss 2f
.ends
Xload11 vdd 0 count11 fcount_load
Xload10 vdd 0 count10 fcount_load
Xload9 vdd 0 count9 fcount_load
Xload8 vdd 0 count8 fcount_load
Xload7 vdd 0 count7 fcount_load
Xload6 vdd 0 count6 fcount_load
Xload5 vdd 0 count5 fcount_load
Xload4 vdd 0 count4 fcount_load
Xload3 vdd 0 count3 fcount_load
Xload2 vdd 0 count2 fcount_load
Xload1 vdd 0 count1 fcount_load
Xload0 vdd 0 count0 fcount_load

.control
set num_threads=1

foreach frequency 1.2e9 1.375e9
  alterparam fhalf=$frequency
  reset
  let step_max = period/50
  tran $&step_max $&tstop 0 $&step_max

  * DECODE THE COUNT
  let last = length(time) - 1
  let supply = v(vdd)[last]
  let count = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
    let level = v(count$bit)[last]
    if level gt 0.1*supply and level lt 0.9*supply
      echo "count$bit is at $&level V, not a logic level"
      quit 1
    end
    let count = count + 2^$bit*(level gt 0.5*supply)
  end

  * EXPECTED FROM THE SOURCE
  let expected = floor((toff - tstart)/period) - ceil((ton - tstart)/period) + 1

  * SUPPLY CURRENT
  let idd_run = -1
  let idd_idle = -1
  meas tran idd_run avg i(Vcount) from=$&ton to=$&toff
  meas tran idd_idle avg i(Vcount) from=$&toff to=$&tstop
  if idd_run le 0 or idd_idle le 0
    echo "supply current measure failed"
    quit 1
  end

  let mhz = floor($frequency/1e6 + 0.5)
  set tag = "$&mhz"
  let idd_run_ua = idd_run*1e6
  let idd_idle_ua = idd_idle*1e6
  echo "count_{$tag} = $&count"
  echo "expected_{$tag} = $&expected"
  echo "idd_count_{$tag}_ua = $&idd_run_ua"
  echo "idd_idle_{$tag}_ua = $&idd_idle_ua"
end

quit 0
.endc

.end
