# Corner crossings

The sign-off corners pair slow transistors with high resistance and capacitance, hot and at low supply (ss), and fast transistors with low resistance and capacitance, cold and at high supply (ff). The specification's ranges also allow the other pairings, so we ran each block's shortest bench once at four crossings of them. Every figure below comes from the schematic, in plain ngspice through `scripts/rundeck.py`, one thread a run.

| crossing | transistors | vdd (V) | temperature (C) | res and cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high |
| ff_hot | ff | 1.71 | 105 | low |
| ss_lowrc | ss | 1.71 | 105 | low |
| ff_highrc | ff | 1.89 | -40 | high |

## Results

The tt column comes from the same script and was run alongside the crossings, except for the oscillator, whose tt figures are those of the README. A cell gives the figure and whether it meets its limit. The pfd_pulse row and the pump charge row were run on commit 535e007, whose PFD holds a longer reset overlap (the plan's 100 to 150 ps is withdrawn by the specification's review, P1); the charge row is the model fit's middle-tap charge deck with its two-line fit (tt from the model bench's fit at tt; at ff_hot the lines start at the pfd_pulse overlap, because the fit's own PFD deck stops there, see the misses). The cp_dc row was run again on the pump with four gain bits (commit 8a0f5e4); its ideal bias sources make ss_lowrc equal ss and ff_highrc equal ff, whose figures are 0.0110, 0.0487 and 0.0071, 0.0107. The bias_dc, pfd_pulse and fcount_count rows were run again after the divider's current was taken from the pump reference, the pump's gain range moved up by one step, the PFD's complement outputs were given more lag (`doc/failures/pfd-pump-zero-charge-phase.md`) and the counter bench's enable was moved; the other rows are from the first set of runs.

| bench | figure | limit | tt | ss_cold | ff_hot | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|---|---|
| bias_dc | start-up (us), ib_vco, ib_cml (uA) | bias started | 1.10, 50.1, 20.0 | 1.13, 34.3, 17.3, pass | 1.14, 73.2, 21.2, pass | 1.20, 75.0, 21.5, pass | 0.98, 34.8, 18.8, pass |
| cp_dc | untrimmed abs(beta - 1), gain code 6 and worst of codes 0 to 15 | at most 0.08 | 0.0060, 0.0132 | 0.0352, 0.0455, pass | 0.0077, 0.0297, pass | 0.0110, 0.0487, pass | 0.0071, 0.0107, pass |
| pfd_pulse | reset overlap (ps) | outlasts the outputs' and the pump's turn-on (P1) | 269.6 | 405.4 | 216.0 | 237.7 | 551.6 |
| pump charge, middle tap | step between the curve's outer lines at zero phase error (fC) | | 0.02 | 0.41 | 0.87 | not run | -0.23 |
| filter_ac | closed-loop f3dB (MHz), peaking (dB) | 0.7 to 1.4, at most 2 | 1.02, 1.14 | 1.15, 0.97, pass | 0.91, 1.41, pass | 0.91, 1.44, pass | 1.15, 0.95, pass |
| vco | fmin, fmax (GHz), least band overlap (%) | at most 2.34, at least 2.46, at least 30 | 2.153, 2.630, 47.2 | 2.101, 2.623, 41.9, pass | 2.211, 2.646, 54.2, pass | 2.260, 2.708, 55.5, pass | 2.053, 2.545, 37.1, pass |
| buffer | duty cycle (%) | 47 to 53 | 50.47 | 50.31, pass | 50.75, pass | 50.69, pass | 50.31, pass |
| divider_counts | ratios and half pulses at 16, 19, 24, 29, 31 | exact, floor(N/2) | exact at 2.4 GHz | exact at 2.75 GHz, pass | exact at 2.4 GHz, pass | exact at 2.75 GHz, pass | exact at 2.4 GHz, pass |
| divider_bias | divider_counts with ib from the bias block, ratios and half pulses | exact, floor(N/2) | exact at 2.4 GHz | exact at 2.65 and 2.75 GHz, pass | not run | exact at 2.75 GHz, pass | exact at 2.65 GHz, pass |
| fcount_count | count of 300 edges at 1.2 and 1.375 GHz | 300, 300 | 300, 300 | 300, 300, pass | 300, 300, pass | 300, 300, pass | 300, 300, pass |
| divider_sequence | counts of 19, 29, 19, 24, 23, 24 | exact | exact | exact, pass | exact, pass | exact, pass | exact, pass |

Notes on the figures:

- The filter bench compares the filter with its nominal network, and at the crossings the resistors and capacitors move it by up to 9.4 % at 620 kHz. We judge it by the closed loop instead. The bandwidth and peaking come from the bench's transimpedance with the planned loop (100 uA, Kvco times gain 35 MHz/V, N 24), in the same way as `tests/test_filter.py`.
- The bias figure is the one that moves most. Its beta multiplier's outputs go as 1/R^2, so ib_vco runs from 34.3 to 75.0 uA. The divider's ib_cml ran from 13.7 to 30.0 uA the same way, and the divider lost counts at ss_cold; it now comes from the pump reference (twice ib_cp, which follows vdd/R) and runs from 17.3 to 21.5 uA over the crossings and 16.1 to 25.1 uA with ss and ff (`doc/failures/divider-crossing-bias-current.md`). The oscillator bench feeds an ideal 50 uA, so it does not see the spread of ib_vco. divider_bias (`benches/divider_bias.spice`) is divider_counts fed by the bias block.
- Local Kvco runs from 19.6 to 52.3 MHz/V over the crossings against 25 to 45 planned. It is not a row, and tt already gives 24.7 to 47.9.
- The divider's delay at modulus 24 is 657 ps at ss_cold and 613 ps at ss_lowrc (both at 2.75 GHz), against 491 ps at tt. The P latch load leads div_clk by 576 to 662 ps, inside the 0.45 to 0.75 ns given in the divider netlist.
- The PFD's worst net-width error between -100 and 100 ps of offset is at most 8.2 ps (ss_lowrc), against 2.9 ps at tt.
- fcount_count at ss_cold first read 299 at 1.375 GHz, because the bench's enable reached the counter 160 ps before the first edge, less than the enable latch needs at that crossing (`doc/failures/fcount-crossing-enable-setup.md`). The bench now moves en 0.45 period before the edge, and it reads 300 at both frequencies at ss_cold, tt, ss and ff. In the loop en is not timed to half, and one count at each end of the window is part of the measurement.

## The model at ss_cold and ff_highrc

The model bench ran at each of the two crossings where the calibrated loop is weakest, outside CI,
with sign-off's ngspice settings:
`build/venv/bin/python -m guarsyn.loopbench model --corner CROSSING --folder FOLDER`. It fits every
block at the crossing and runs the bandwidth cases, the spur sweep and the cold starts on the model.
The cases lock at 0.45 or 1.25 V, the ends of the usable vctrl, in the slowest and fastest band.
The gain code is the one that the calibration in the real logic chose in the case's cold start.
The table is the run on commit 535e007 (four gain bits, codes 0 to 15 giving 40 to 190 uA, and the
longer reset overlap).

| N, band, lock point | ss_cold: MHz, dB, gain code | ff_highrc: MHz, dB, gain code |
|---|---|---|
| 23.4, band 31, 0.45 V | 0.980, 1.08, 11 | 1.111, 1.05, 12 |
| 23.4, band 31, 1.25 V | 0.907, 1.11, 10 | 1.108, 1.09, 10 |
| 23.4, band 0, 0.45 V | 0.764, 1.26, 3 | 0.878, 1.15, 4 |
| 23.4, band 0, 1.25 V | 1.091, 1.05, 5 | 1.009, 1.11, 4 |
| 24.6, band 31, 0.45 V | 1.053, 1.08, 13 | 1.121, 1.06, 13 |
| 24.6, band 31, 1.25 V | 0.921, 1.10, 11 | 1.057, 1.10, 10 |
| 24.6, band 0, 0.45 V | 0.834, 1.19, 4 | 0.835, 1.18, 4 |
| 24.6, band 0, 1.25 V | 1.040, 1.07, 5 | 0.961, 1.12, 4 |

Every case lies inside 0.7 to 1.4 MHz (0.764 to 1.121 MHz) with at most 1.26 dB of peaking, and
the exact linear loop of each case's file and lock point lies within 1.4 % of the model. The
calibration chose codes 3 to 13 of 0 to 15, so every case keeps at least two codes to spare at
each end; with the three-bit pump of cf09194 it chose code 0 or 7, an end of the range, in 11 of
the 16 cases. The same runs on commit 8a0f5e4 (four gain bits, the shorter overlap) chose the same
codes and gave 0.796 to 1.127 MHz. The slowest case, band 0 locked at 0.45 V at ss_cold, fell from
0.912 MHz at code 0 (cf09194) to 0.764 MHz at code 3: the three-bit range could not go below
80 uA, and the calibration's half-band slope (failure note "Gain calibration: the code sat at an
end of its range at the crossings") overstates the local slope there, so with the reach to go
lower it went lower.

The spur sweep's worst line is -55.2 dBc (0x000400, harmonic 1) at ss_cold and -44.1 dBc
(0x000400, harmonic 1) at ff_highrc, against -39.5 and -47.4 dBc on 8a0f5e4; the steps between
the charge curve's lines are 0.00, 0.41 and 0.34 fC at ss_cold and -0.04, -0.23 and 0.15 fC at
ff_highrc at the taps lo, mid and hi, and the fitted overlap 404 and 550 ps. The longest cold
start is 150.1 and 112.0 us. The runs took 661 and 793 s of CPU and 6.3 and 7.4 minutes, beside
three loop benches.

## Misses

**The fit's PFD deck at ff_hot.** The model fit stops at ff_hot in its PFD deck: in a decision run that leads by 3 ps, early holds the opposite of the first pair's decision before the second pair, so the deck's measure of the decision delay fails. The PFD before the reset overlap changed (commit aa1ea15) stops at the same place, so the longer overlap did not cause it, and the model cannot be fitted at ff_hot until it is understood (`crossing_ff_hot_pfd_fit` in `signoff/pending`). A lead of 3 ps may lie inside the arbiter's offset at that crossing; that has not been measured.

**The model's spur at ff_highrc.** With the longer overlap the model bench at ff_highrc gives -44.1 dBc (0x000400, harmonic 1), against -47.4 dBc before it, although the steps between the lines are at most 0.23 fC at the three taps there. The step is not the cause, and what is has not been found (`crossing_spur_ff_highrc`). The spur row is judged at tt, ss and ff, where it is met.

The earlier miss of the reset overlap against the plan's 100 to 150 ps window is withdrawn with that window (`doc/failures/pfd-crossing-overlap.md` keeps the trials).

## What was not run

- The oscillator bench at tt, whose figures are taken from the README.
- cp_pulse and filter_preset, because cp_dc and filter_ac are the shorter benches of those blocks.
- The loop benches and the mismatch runs at any crossing, and the model at ss_lowrc and ff_hot.
- Other pairings that the ranges allow (for example ss at 1.89 V, or tt with high resistance), and the tt_cold and tt_hot corners of the script.
- The oscillator bench with the bias block's current at any crossing, and divider_bias at ff_hot.

## Commands and run time

Each run was one command, with at most two ngspice processes at once:

```
build/venv/bin/python scripts/rundeck.py benches/BENCH.spice CROSSING --out build/crossings/BENCH-CROSSING
```

divider_counts ran with `--param fin=2.75e9` at ss_cold and ss_lowrc. The oscillator bench ran over all 32 bands. All 36 crossing runs ended with status 0, and no log held an error or a failed measure.

| runs | CPU time (s) |
|---|---|
| ss_cold, nine benches | 1023 |
| ff_hot, nine benches | 894 |
| ss_lowrc, nine benches | 851 |
| ff_highrc, nine benches | 1259 |
| tt, eight benches | 749 |

The oscillator bench took 242 to 453 s a run and was the longest, followed by fcount_count (223 to 308 s) and divider_counts (198 to 277 s). The machine was shared, so the CPU time of the same bench varied by up to a factor of 1.8. The copies for the misses took about 25 minutes of CPU more, an estimate from the timed runs of each kind.
