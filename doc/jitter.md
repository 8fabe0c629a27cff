# Jitter budget

The jitter row of the specification (10 kHz to 50 MHz, at most 2.0 ps rms, stretch 1.5 ps) is judged
on an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so
every figure in this note is an estimate from simulated sensitivities and device noise, never a
noise simulation of the loop. The budget is `guarsyn/budget.py`. The model bench runs it at the end
of every corner's fit and prints `jitter_ps` with one line a source, and `make budget` runs it alone
on a fitted parameter file and draws `doc/plots/phase_noise_CORNER.png`.

## How the lines are made

Every line goes through the exact sampled linear loop of `guarsyn/linearloop.py`, built from the
corner's fitted parameter file at the model's own lock point. That lock point comes from a run of the
noiseless model around the real logic at NINT 24, FRAC 0x004000, trim held at 16 and tracking off:
its band, gain code, settled vctrl and phase errors set the loop, as in the model bench's linear
comparison. A source at the phase detector reaches the output through H = G/(1 + G), a source at the
oscillator through 1/(1 + G), and pump current through H T / (I M), with M the pump's memory factor.
Each output density is integrated from 10 kHz to 50 MHz.

| line | source | how it reaches the loop |
|---|---|---|
| quantization | the bit-true quantizer's own t sequence (`guarsyn/quantizer.py`, 65,536 cycles) at the case's word | t in output periods, as a divider timing error, through H |
| folded | the same sequence through the model's charge curve at the lock point (the fitted table, its departure from the straight lines scaled to the code in force) | the curve's departure from its own best line, over the incremental current, through H |
| pump, pump_bias | `benches/noise_pump.spice`: the pump fed by the bias block (ib and ibamp), output held at the lock vctrl, .noise with up alone, down alone and both on, 1 kHz to 10 GHz | switched, see below |
| filter | `benches/noise_filter.spice`: the released filter with the pump node open, .noise at vctrl | oscillator gain over the output frequency, integrated, through 1/(1 + G) |
| vco | `benches/vco_isf.spice` and `benches/noise_vco.spice`: impulse sensitivity and noise currents at the cycle's bias points | see below |
| vco_bias | the bias block's ib_vco current noise (.noise in the pump deck) and the oscillator's measured pushing | see below |
| reference | an assumed floor of -150 dBc/Hz at 100 MHz, not a simulation | through H |

### Switched pump noise

Each pump side conducts for the reset overlap plus its part of abs(e), where e, the phase error of
each cycle, is the quantizer's t shifted by the lock offset that gives zero mean charge on the model's
charge curve. The budget prints each side's mean on-time (`pump_on_time_up_ps`, `pump_on_time_down_ps`) and
the mean abs(e) in output periods (`pump_abs_error_periods`, 0.737 at 0x004000). Every device's
density is taken in the three switch states, so a source common to both sides (most of the bias
block's noise) shows its own correlation between them. For an up density Su, a down density Sd and a
both-on density Sb of one group, the equivalent current density at an in-band offset is

- slow against the reference: (Su tu^2 + Sd td^2 - (Su + Sd - Sb) tu td) / T^2, with tu and td the
  two mean on-times, which is Su (tu/T)^2 for a source on one side alone and cancels inside the
  overlap for a common one;
- folded down from the reference harmonics: the overlap window on Sb and each cycle's abs(e) window
  on Su or Sd, summed over 100 harmonics with the window's own spectrum and the density measured
  there, the rest held at the 10 GHz density.

For noise white to beyond the inverse window this reduces to the density times the on-time share,
and for noise slow against the reference to the square of the share. The pump's own output noise is
not white that far. In the plain ngspice run of 0209578 at tt, up side alone, it falls from
31 pA/sqrt(Hz) at 1 MHz to 8 at 100 MHz and 5.5 at 1 GHz, so the folded part is smaller than the flat rule gives. For comparison the budget also
prints each group with its white part held flat at its 1 MHz level (`pump_flat_white_ps`). The bias
block's noise at the pump output is 36 pA/sqrt(Hz) at 100 kHz with one side on and 0.4 with both
on, so it is common to the two sides.

### Oscillator

The oscillator runs twice in one transient deck at the lock band and vctrl with the loads of the
oscillator bench, 200 steps a cycle. After 60 ns, 24 kicks of 10 fC into tankp step once over the
cycle, 12 cycles apart, and each kick's phase shift is read from the zero crossings of the kicked
tank against its unkicked twin, which shares every time step. At the tank voltages of each kick, the
noise deck holds both tank nodes, with the bias block feeding the tail, and takes every device's
current noise into tankp, into tankn and across them, at the carrier and at 10 kHz. The phase noise
is the cycle mean of h_p^2 S_p + h_n^2 S_n + 2 h_p h_n C at the carrier, with tankn's sensitivity
that of tankp half a cycle on, and the flicker part through the mean of h times the flicker's
root density, device by device.

The kick route reads each shift 11 cycles after its kick, and the slow part of the response (the
tank's common mode and the varactor bias settling) is not over by then. Its mean sensitivity gives
about half of the oscillator's measured pushing (1.5 against 3.2 x 10^10 Hz per A of tail current in
a plain ngspice run at tt). The kick route also takes the bias current's
low-frequency white noise at the carrier, where the tail mirror has filtered it. The bias block's
line into the oscillator is therefore taken from the pushing itself: the same deck runs the two
oscillators with bias currents 0.5 uA apart (`vco_pushing_mhz_per_ua`), and the bias block's ib_vco
current noise (`vco_bias_current_pa_100khz`) gives the frequency noise. The kick route's figure for
the same source is printed as `vco_bias_isf_ps`. The oscillator's own devices stay on the kick route,
so the tail device's own flicker is counted low by the same factor.

## Results

Model bench in the sign-off run of `.ci/run` on a clean clone of commit c83245b, which fits the
model at each corner and prints the budget after its rows. The loop, lock point and quantization
lines come from the model; every density and sensitivity comes from the schematic.

| figure | tt | ss | ff |
|---|---|---|---|
| lock point: band, gain code, vctrl (V) | 12, 6, 0.878 | 5, 6, 0.667 | 19, 6, 0.715 |
| linear loop: pump current (uA), oscillator gain (MHz/V) | 95.1, 34.95 | 77.9, 37.42 | 116.9, 31.78 |
| mean abs(e) (output periods); on-time up, down (ps) | 0.737; 417, 426 | 0.737; 414, 415 | 0.737; 490, 482 |
| quantization, `jitter_quantization_ps` (ps) | 0.658 | 0.504 | 0.840 |
| folded, `jitter_folded_ps` (ps) | 0.454 | 0.574 | 0.699 |
| pump's own devices, switched, `jitter_pump_ps` (ps) | 0.316 | 0.354 | 0.323 |
| bias block through the pump, `jitter_pump_bias_ps` (ps) | 0.006 | 0.005 | 0.004 |
| filter resistors, `jitter_filter_ps` (ps) | 0.100 | 0.130 | 0.074 |
| oscillator's own devices, `jitter_vco_ps` (ps) | 0.418 | 0.374 | 0.529 |
| bias block through the oscillator's pushing, `jitter_vco_bias_ps` (ps) | 8.12 | 7.59 | 9.09 |
| reference floor, assumed, `jitter_reference_ps` (ps) | 0.078 | 0.078 | 0.078 |
| total, `jitter_ps` (ps; row 2.0, stretch 1.5) | 8.18 | 7.64 | 9.17 |
| oscillator pushing (MHz per uA of its bias) | -1.90 | -1.70 | -2.17 |
| ib_vco current noise at 100 kHz (pA/sqrt(Hz)) | 44.6 | 43.6 | 46.0 |
| free-running oscillator, own devices, at 1 MHz (dBc/Hz) | -115.5 | -116.7 | -113.4 |
| bias block through the oscillator, kick route, `vco_bias_isf_ps` (ps) | 2.61 | 2.14 | 3.46 |
| pump with its white part held flat, `pump_flat_white_ps` (ps) | 0.80 | 0.94 | 0.71 |
| CPU of the budget's decks and model run (s) | 106 | 103 | 118 |

The row misses at every corner, by four to five times, and the cause is one line: the bias block's
current noise multiplied by the 60:1 tail mirror and turned into frequency by the oscillator's
pushing (`doc/failures/jitter-oscillator-bias-noise.md`). Without that line the total would be
0.96, 0.93 and 1.26 ps. Three attempts put low-pass filters on that bias
(`doc/failures/vco-tail-noise-filter.md`). The third met the row, 1.68, 1.62 and 1.93 ps in the
model bench of the clean-clone run of d1498e4, which was stopped before it ended, and was taken out
again for the reasons that note gives. The pump line is well under a hand estimate that takes the
pump bench's densities flat and the bias block's noise on abs(e) alone (about 0.94 ps at tt),
because the bias block's noise is common to the two sides and cancels in the mean charge, and
because the pump's own output noise falls off above a few tens of megahertz.

`plots/phase_noise_tt.png` shows each line as output phase noise, from `make budget CORNER=tt
PARAMS=FILE` in plain ngspice on the fitted file of the model-bench run of 49ef75f outside sign-off
(commit b2f8153, 8.35 ps at tt). The folded line carries the first fractional spur of 0x004000 at
97.7 kHz, which the spur row judges.

## Quantization check

The model with only the quantizer active (noiseless blocks, real logic, the word 0x004000) gives an
output phase whose jitter over the band is `quantization_model_ps`. The model's pump carries its
fitted charge curve, so that run holds both the quantization and the folded line. The budget
compares the two lines' root sum of squares (`quantization_budget_ps`) with it, and
`quantization_gap_pct` is the magnitude of the gap, held to 10 % by the project row
`quantization_gap`. In the sign-off run above it is 1.58, 1.79 and 1.63 % at tt, ss and ff (0.799
against 0.787 ps, 0.764 against 0.778 ps, 1.092 against 1.075 ps). The quantization line alone lies
16, 35 and 22 % under the model.

## Runs that must fail

Each was run on a copy of commit 0209578 with a deliberate test bug applied (the patches are in
`tests/cases/`), on the fitted file of the model-bench run of 49ef75f at tt, with
`build/venv/bin/python -m guarsyn.budget --corner tt --parameters FILE` in the copy.

| copy | patch | what it printed |
|---|---|---|
| kicks not applied | `budget_kicks_not_applied.patch`: the kick source drives no current | `budget: the kicks moved the tank's crossings by 0.00132 fs at most, so they did not reach the tank`, exit 1 |
| folded line left out of the comparison | `budget_gap_without_folded.patch` | `quantization_gap_pct = 19.8` (0.647 against 0.807 ps), which fails the 10 % row |

`tests/test_budget.py` holds the measurement code to known answers: white timing noise integrates to
its rms and four times the density gives twice the jitter; white noise folds in with the on-time share
and slow noise with its square, each side by its own on-time, and a common source cancels inside the
overlap; the lock offset of two unequal lines; a cosine sensitivity gives half its square times the
density, and a source across the tank counts four times; synthetic kicks give back their sensitivity
with its sign, and kicks that never reach the tank fail; pushing from two known periods in both
orders; the quantizer's mean abs(t) of 0.74 at 0x004000 and a doubled sequence giving twice the
jitter; a missing, short, garbled or unbalanced noise file fails.

## What it leaves out

- The PFD's edge noise and the divider's and retime flop's edge noise are not in the total. No edge
  sensitivity is simulated yet, and no allowance for them is added.
- The oscillator's own flicker is counted through the kick route, which gives about half of the
  measured pushing, so the tail devices' own flicker is low. A scratch deck of the tail mirror alone
  with the bias block (plain ngspice at tt, not kept) gives 2.63 nA/sqrt(Hz) of tail current noise at
  100 kHz from the bias block, 0.34 from the mirror's diode XMPB and 0.05 from XMPT, so the mirror's
  own devices add under 2 % of that power.
- The bias block's line takes the ib_vco current into a bench receiver, without the oscillator's
  mirror-gate filter, which acts above about 10 MHz, where the line is already small.
- The folded line uses the charge table without the pump's one-cycle memory, which is linear and
  folds nothing.
- One word (0x004000) and one lock point a corner. The decks and the model run cost 103 to 118 s of
  CPU a corner in the sign-off run above, most of it the two oscillator transients, and the Python
  about 12 s more.
