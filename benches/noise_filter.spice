Control voltage noise of the released loop filter with the pump node open at the lock point

.include ../blocks/loopfilter.spice

* KLU refuses .noise, so the default sparse solver comes back after the header.
.options sparse

.param vlock=0.85
.param f_start=1k f_stop=100meg points=5
.csparam f_start={f_start}
.csparam f_stop={f_stop}
.csparam points={points}

* SUPPLY AND TAPS
Vdd vdd 0 {vdd} ac 1
Vlo vset_lo 0 {0.3*vdd}
Vmid vset_mid 0 {0.5*vdd}
Vhi vset_hi 0 {0.7*vdd}

* PUMP NODE
* A noiseless 1 nS to the lock voltage sets the operating point and leaves the node open to the noise.
Vlock lock 0 {vlock}
Gdc in 0 in lock 1n

Xlf vdd 0 in vctrl 0 0 vset_lo vset_mid vset_hi loopfilter
Cw_vctrl vctrl 0 8f
Cvaractor vctrl 0 0.3p  $ the oscillator's varactors on vctrl

.control
set num_threads=1
set filetype=ascii
set last_plot = "$curplot"
op
strcmp unchanged "$curplot" "$last_plot"
if $unchanged eq 0
  echo "noise_filter: operating point did not run"
  quit 1
end
let value = v(vctrl)
echo "filter_vctrl_v = $&value"
set last_plot = "$curplot"
noise v(vctrl) vdd dec $&points $&f_start $&f_stop 1
strcmp unchanged "$curplot" "$last_plot"
if $unchanged eq 0
  echo "noise_filter: noise did not run"
  quit 1
end
setplot previous
write noise_filter.raw all
echo "noise_filter_done = 1"
quit 0
.endc
.end
