# Pump current: the fit at DC missed the whole loop's current by 4 %

The clean-clone sign-off run of commit b542330 gave 80.6 and 77.1 uA (up, down) as the pump's
current in the ten cycles at ss, from the slope of each output switch's charge against its pulse
width. The model bench's DC fit gave 81.0 and 80.5 uA at the same vctrl: 0.5 and 4.2 % apart,
against the 2 % that the review of the first closed loop asks (L5). A run of the same ten-cycle
deck (`build/tencycle/run.py ss`, development script, not kept) gave the same 80.66 and 77.09 uA.

Three recorded attempts:

1. The model bench fits the pump fed by the bias block, at DC with its output held by a source
   (commit b542330): 4.2 % on the down side, the figure above.
2. A probe of bias, PFD and pump alone, output held at 0.675 V, 1 and 2 ns pulses (development
   run): 81.6 and 80.6 uA, within 0.7 % of DC. So pulses alone do not explain the gap.
3. The pump into the loop filter, driven by the PFD (this fix): within 0.5 % (below).

Cause, read from the ten-cycle run's waves and a plain-ngspice copy of the deck with the pump's
inner nodes saved (development runs, not kept): in the loop the output is not held. During a 2 ns
pulse it ramps by about 40 mV/ns at ss (the pump's current into C2 of 1.46 pF), and the current
sources' drain nodes (up_source, down_source) follow it. Their capacitance, mostly the drains of
the long up sources (no cascode on that side) and of the down cascodes, takes part of the current,
and that charge goes to the dummy side after the pulse instead of into the filter. Before each
pulse the same node sits at the dummy path's drop, which depends on vctrl through the switches'
overdrive, and the charge released at turn-on settles over about half a nanosecond, so long pulses
get more of it than short ones. The bias nodes (ib_cp, vbn, vcn, down_tail) stayed within 1 mV of
their DC values, so the bias block is not the cause. With a held output, as in the DC fit and in
the probe of attempt 2, neither effect exists.

The effect depends on vctrl and differs between the sides. A run of bias, PFD, pump and loop
filter at ss, driven by edges with the ten-cycle run's phase errors, gives 83.0 and 75.4 uA at
0.51 V, 78.4 and 78.2 uA at 0.80 V and 75.3 and 80.4 uA at 1.09 V. The DC currents are 81.0 and
80.5 uA, flat to 0.3 % over the range. In the loop the up and down currents therefore differ by
up to 8 % at the ends of the usable vctrl, on top of the DC mismatch. The trim calibration works in
the closed loop, at the lock point, so it sees this mismatch. The static phase error bench
(pfdcp, not built yet) loads the pump with the filter for the same reason.

Fix: the model bench fits the pump from runs of the blocks as the loop drives and loads them
(`fit_pump_pulse_lo`, `_mid` and `_hi` in `guarsyn/fit.py`). The bias block feeds the pump, the
PFD drives it through the bench inverters with the ten-cycle run's running phase errors
(0, 0, -5, 0, +5, 0, 0, -1, +3 oscillator periods), the loop filter loads it, and the filter starts
at each of the three preset taps. Each run gives an up and a down current, the slope of switch
charge against pulse width over nine windows, as the ten-cycle run measures it. Its ratio to the
DC current at the run's mean filter voltage scales the DC tables of every gain code on that side,
interpolated over vctrl and held beyond the end taps. The loop bench (`loop --with-model`) prints
the fitted currents at the ten-cycle run's mean filter voltage beside that run's own, and the
larger gap (`pump_fit_gap_pct`).

Measured, development runs of the fit decks at each corner (`build/l5/pulse3.py`, not kept),
against the ten-cycle figures of the clean-clone run of b542330 (the pump, PFD, bias and filter
have not changed since): at ss 80.74 and 76.85 uA fitted against 80.66 and 77.09 (0.1 and 0.3 %);
at tt 94.4 and 97.1 against 94.06 and 96.96 (0.4 and 0.1 %); at ff 119.8 and 119.4 against 120.33
and 119.50 (0.4 and 0.1 %). The tt and ff fitted figures are read off the fitted tables by linear
interpolation between the taps at the ten-cycle run's vctrl. The sign-off run of `.ci/run` on a
clean clone of commit fa34ce6 prints `pump_fit_gap_pct` 0.55, 0.39 and 0.13 % at tt, ss and ff
(80.8 and 76.8 uA fitted against 80.6 and 77.1 uA at ss). The three pulse runs add 320 to 390 s of
CPU time to a corner's fit.

What it moved in the model (same CI run, against the CI run of b542330): the worst spur of the
sweep went from -74 to -77 dBc to -56 to -60 dBc, at words near one half (limit -45); the slowest
bandwidth at ss from 0.740 to 0.720 MHz (limit 0.7); peaking at most 1.46 dB; the model against the
settling run 10.3, 10.0 and 13.1 % (limit 20); the cold start from about 82 us to 112 to 132 us
(stretch row, 30 us, missed before and after), because the trim calibration now steps from code
16 to 11 at ss, one code about every 1,250 reference cycles.

Not done: the ratio is measured at the nominal gain code only and applied to every code. At other
codes the ramp and the switch drops scale with the current, so the ratio should be close, but this
was not run.
