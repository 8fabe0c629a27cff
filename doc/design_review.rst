Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who saw only the
specification and the plan. Ten findings (R1 to R10) changed it. A second reading of the
plan added five cases (S1 to S5), the review of the first closed loop on transistors
added five more (L1 to L5), the review of the calibrated loop six (M1 to M6), the review of the pump as built seven (P1 to P7), and the review of the pump's memory and the
four-bit gain seven (T1 to T7). Each row
gives the failing case, its severity, the fix or the reason for none, and the test or run
that covers it with its present status. M1 to M6, P1 to P7 and T1 to T7 have their rows below.

Status words: *passes* means the named test or run is in the project and passed in the
run named; *fails* means it ran and missed, and the item stands in ``signoff/pending``;
*pending* means the covering test is not built yet and the item stands in
``signoff/pending``. Figures from the model are marked as such, all others come from the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - The first-cut filter peaks 2.5 to 3.3 dB, because C3 and the varactor load the C2 node,
       and a beta-multiplier pump current moves Icp R1 by 0.76 to 1.29 times.
     - high
     - Filter 30 kOhm, 50 pF, 1.5 pF, 10 kOhm, 0.7 pF with the varactor counted. The pump
       reference is a ladder voltage over a res_high_po of the same shape as R1. Gain
       calibration sets the pump gain code from the measured slope.
     - ``tests/test_filter.py`` (filter_ac at tt against the planned network): passes.
       Model bench (sign-off run of ``.ci/run`` on a clean clone of commit fa34ce6, fit at
       the corner and the model's own calibration): eight cases of N, band and lock point give
       0.792 to 0.959 MHz at tt, 0.720 to 0.928 MHz at ss and 0.857 to 0.972 MHz at ff, and
       at most 1.46 dB, model: passes. The slowest case at ss (0.720 MHz, N 24.6, band 31,
       lock at 1.25 V) keeps 3 % of margin; it was 0.740 MHz before the pump fit took the
       current into the filter (L5). In the clean-clone run of 83a9a16, after the oscillator
       fit from taps: 0.795 to 0.979, 0.715 to 0.927 and 0.877 to 0.991 MHz, at most 1.44 dB,
       model: passes, with 2 % of margin at ss.
   * - R2
     - In closed loop the breakpoint sits at the lock offset, so a table built for one b
       leaves a spur of second order in the mismatch.
     - high
     - Tables solved on a grid of b from -4/32 to 24/32 of a period. The tracker
       (``rtl/tracker.sv``) estimates b from the arbiter against the quantizer's own
       accumulated error and selects the table.
     - ``tests/test_quantizer.py``: passes. ``tests/test_logic_tracker.py`` converges on a
       known b: passes. ``make spurs FRAC=0x000400`` on the typed-in model case, beta 1.5:
       first harmonic -52.4 dBc (under the floor) with tracking on and -27.6 dBc with it
       off, model. Spur sweep of the model bench (CI run of fa34ce6, pump currents
       into the filter, L5): -59.6, -58.9 and -56.0 dBc worst lobe at tt, ss and ff, at words
       near one half, model: passes against -45 dBc. With the DC pump fit it was -74 to -77
       dBc. In the clean-clone run of 83a9a16: -59.4, -54.8 and -56.2 dBc
       (``doc/failures/model-spur-ss-after-fit.md``), model: passes. The untrimmed
       pump beta over the usable range: cp_dc at every corner and crossing, at most 0.042
       (``doc/crossings.md``). The pfdcp bench prints the untrimmed beta at 0.45 and 1.25 V: 1.000
       and 0.994 at tt with nominal devices, and 0.822 to 1.122 over its 20 mismatch samples,
       so 8 samples lie beyond 0.08, and in one no trim code nulls the charge (clean-clone run of
       c83245b): fails (``review_r2``). With the typed-in case at 270 ps of overlap (T5), beta 1.5
       gives -42.6 dBc with tracking on and -25.9 dBc off.
   * - R3
     - The 2/3 cells read their P bits at different instants, so a word written after the
       divider edge can apply one bit a cycle late.
     - high
     - Each word is computed one cycle ahead and loaded into a P latch at the rising edge
       of the last cell's output, where no cell is reading.
     - Ten-cycle transistor run with the moduli 24, 24, 19, 29, 29, 19, 24, 23 counts
       every cycle: see L1 for the runs. ``benches/divider_sequence.spice`` at tt and the
       four crossings: passes. Flow constraint on the P path: pending.
   * - R4
     - Band search by div_clk lands up to 1 % low, beyond a band's reach, and vset had no
       source.
     - high
     - The vset taps come from a res_high_po ladder in the bias. fcount counts the first
       cell's output over 256 reference cycles, and band search ends with a decision
       between the two nearest bands (``rtl/band_search.sv``).
     - ``tests/test_logic_band_search.py``: passes. Logic bench cases
       ``between_bands_lower`` and ``between_bands_upper`` pick the nearer band and lock:
       pass (``python -m guarsyn.logicbench``, model).
   * - R5
     - Trimming in integer mode puts the loop up to 99 MHz off the commanded frequency.
     - high
     - Search and lock only at the commanded word; the trim runs in fractional lock; a
       calibration that fails ends in CAL_FAIL.
     - Logic bench cold starts at 23.4, 23.99 and 24.6 lock within 1 ppm of the commanded
       ratio, and ``calibration_fail`` ends in CAL_FAIL with no hang: pass, model.
   * - R6
     - The lock detector had no magnitude input, and trim votes on the settling tail step
       the wrong way.
     - high
     - Lock and loss of lock from cycle slips in 64-cycle windows. The trim waits 500
       cycles after lock and steps only on two agreeing estimates 500 cycles apart.
     - ``tests/test_lock_detect.py``: passes. Logic bench ``preset_error_beta_1_10``: final
       trim 7, the nulling code 7, lock held: passes, model.
   * - R7
     - The band search probes up to 2.75 GHz, above a first cell designed for 2.5 GHz.
     - medium
     - Every divider cell is designed to 2.75 GHz at ss. The model divider drops counts
       above its fitted top frequency.
     - ``benches/divider_counts.spice`` at 2.75 GHz at ss, ss_cold and ss_lowrc: exact
       (``doc/crossings.md``). The divider's current now comes from the pump reference,
       and ``benches/divider_bias.spice`` (the divider fed by the bias block) counts exactly
       at 2.65 and 2.75 GHz at ss_cold (17.4 uA) and at 2.75 GHz at ss and ss_lowrc: passes.
       With the old bias (13.8 uA at ss_cold) it miscounts 19, 29 and 31.
       ``tests/test_model.py`` holds the model divider's drop above its top: passes.
   * - R8
     - Kvco fitted from the ends of vctrl is a chord, while the varactor's local slope runs
       0.35 to 1.66 times the chord.
     - medium
     - The oscillator is measured at nine points in every band. The phase-domain
       oscillator of the settling run and the model both interpolate those points.
     - The ten-cycle run measures the whole deck's oscillator gain at its band and preset and
       holds it within 10 % of the table's slope over the same control voltages (row
       ``kvco_gap``): see M2. An earlier version of this table named ``step_error_pct`` here,
       which cannot see the table, because the settling run and the model interpolate the
       same one.
   * - R9
     - The quantization-noise line of the jitter budget was 1.5 to 2.6 times low, and folded
       noise was missing.
     - medium
     - The budget (``guarsyn/budget.py``) takes both lines from the bit-true quantizer's own
       sequence through the linear loop at the model's lock point.
     - Project row ``quantization_gap``: the two lines' root sum of squares against the noiseless
       model with the quantizer alone, 1.58, 1.79 and 1.63 % at tt, ss and ff (model, clean-clone
       run of c83245b): passes. A copy that leaves the folded line out gave 19.8 %
       (``doc/jitter.md``).
   * - R10
     - A settling run that resolves the 2.4 GHz oscillator over 20 us takes 20 to 50 minutes
       a corner.
     - medium
     - Phase-domain oscillator and divider that emit only div_clk. CPU time of each run is
       printed as a figure.
     - The loop bench prints the CPU time of each run; the times are in ``README.md``. The
       sign-off took 10,667 s of CPU and 29 minutes in the clean-clone run of 8006dc2, within
       14,000 s and 35 minutes on that machine. The budget holds on the slower machine, where
       the one tree run on both took 2.2 times the CPU, so it stays open (``cpu_budget``). The
       pfdcp bench runs one transient a sample for the trim sweep and one for the zero-charge
       run, 72 to 103 s of CPU a sample in the clean-clone run of c83245b.
   * - S1
     - fcount reads about 2 % low, because the first 2/3 cell gives floor(N/2) pulses a
       division cycle while the quantizer runs.
     - high
     - Band search and gain calibration hold p0 low in every count window; the model's
       counter counts floor(N/2) a cycle.
     - ``benches/divider_counts.spice``: floor(N/2) at tt. The logic fault
       ``tests/faults/logic_p0_hold.patch`` drops the hold, and the logic bench then fails
       7 of its 12 cases (a fault of ``signoff/guarsyn.toml``).
   * - S2
     - The pump cannot be turned off during preset, so it pulls the vset taps and corrupts
       the gain calibration.
     - high
     - The pump has an enable that steers both currents into the dummy branch.
     - ``benches/cp_dc.spice`` prints the leak with the enable low; the model bench fits it
       (0.19 pA at tt): passes.
   * - S3
     - Loss of lock is not seen when the oscillator runs out of range and slips one cycle in
       about 480.
     - high
     - Once locked, the slip count is kept from the moment of lock and a drift of 2 drops
       lock.
     - ``tests/test_lock_detect.py``: passes. Logic bench ``drift_relock``: lock lost 73
       cycles after a 3 % offset, then a new search and lock: passes, model.
   * - S4
     - At integer and simple fractional words the arbiter sees few phases, so breakpoint
       tracking and trim are blind.
     - high
     - Tracking and trim run at a nearby word whose phase visits every bin before locked
       is raised, and hold whenever a bin of their coverage map is missed.
     - Logic bench ``blind_word_24_0`` and ``blind_word_24_5``: trim held in lock, lock
       held: pass, model.
   * - S5
     - A ratio write that arrives before lock does not restart the band search.
     - medium
     - NINT and FRAC_HI are buffered and committed with FRAC_LO, and every commit restarts
       the sequence from band search.
     - Logic bench ``ratio_in_acquisition`` and ``ratio_after_fail``: restart one cycle
       after the commit and lock at the new ratio: pass, model.
   * - L1
     - The ten-cycle run judged only down pulses, so a dead up path still printed locked,
       and it never judged its start error.
     - high
     - Moduli 24, 24, 19, 29, 29, 19, 24, 23; up and down corrections counted apart, at
       least two of each; charge over plus and minus half a reference period; the start
       error within 50 ppm is part of locked.
     - Ten-cycle run alone at each corner (``guarsyn/tencycle.py``, one corner at a time):
       counts 10 of 10, up and down corrections 2 and 2 at tt and ff, 3 and 2 at ss, none
       wrong, start -2.5, 5.8 and -2.5 ppm at tt, ss and ff: passes. The moduli are forced
       through 24, 24, 19, 29, 29, 19, 24, 23 and then 28, because the list alone gives one
       designed up correction in ten cycles. Copies with up and upb swapped and with upb
       tied to vdd at tt: ten-cycle verdict 0 (``doc/loop-faults.md``). In the sign-off run
       of a clean clone of the previous landing, one of four judged up corrections at ss had
       the wrong sign, because the PFD and pump delivered net down charge up to +35 ps of
       phase error (``doc/failures/pfd-pump-zero-charge-phase.md``). With the PFD's
       complement lag changed, the sign-off runs of ``.ci/run`` on clean clones of commits
       b542330 and fa34ce6 (the transistor runs are the same) judged 2 and 2 at tt, 4 and 2 at
       ss and 2 and 2 at ff, none wrong: row ``lock`` passes.
   * - L2
     - The settling run was locked by construction: it started at the lock voltage with the
       preset released.
     - high
     - The settling run starts from the preset at vset_mid in the band nearest the target
       there, releases it with the pump enabled, keeps the 1 ns phase error, and runs until
       lock and three 2 us windows after it.
     - Settling run at tt (the loop bench's settling function alone): band 13, start
       -1863 ppm, lock 10.88 us after release, 1.3 ppm, 0.9 ps. A copy with a quarter of
       the pump current still passes it (10.88 us, 3.0 ppm, 4.9 ps). The detector's floor
       is 1024 cycles, and an acquisition with no slip reaches it, so the lock time cannot
       show the pump current. The model bench does: the tt fit with the pump currents
       scaled by a quarter gives 0.25 to 0.29 MHz and 2.6 to 3.2 dB, model.
   * - L3
     - No operating point at ff for the whole ten-cycle deck, and the tank .ic put 136 mA
       into the coil.
     - high
     - The deck starts from block operating points at the corner (bias and pump with the
       filter, oscillator, divider and counter, PFD and buffer), held through the operating
       point except the coil's inner nodes, the tank balanced and kicked through the
       varactor gates.
     - Ten-cycle run at ff: the operating point converges, the pre-roll check passes, and
       the run passes as at tt (L1). A second pre-roll in the new band took the start error
       at ff from -94 ppm to -2.5 ppm (``doc/failures/loop-tencycle-start-error-ff.md``).
       Plain uic from the block values fails at the first step
       (``doc/failures/loop-uic-inner-nodes.md``).
   * - L4
     - A gain code of 25 % steps on a chord Kvco gives 0.68 to 1.44 MHz over the range.
     - medium
     - A 3-bit pump gain code, (0.8 + 0.1 code) x 100 uA, and gain calibration on the
       slope of the half of the band where the loop will lock, with N in the target
       (``rtl/gain_cal.sv``).
     - ``benches/cp_dc.spice`` at tt, ss and ff: every code within 0.12 % of its current,
       worst beta 0.0195. The range began at 70 uA and was moved up by one step
       (``doc/failures/chargepump-gain-range-ss.md``). ``tests/test_logic_gain_cal.py``: passes. Model bench at tt: see
       R1.
   * - L5
     - The block benches fed their neighbours ideally, so the model would be fitted to
       another loop.
     - medium
     - The model bench measures the pump fed by the bias block and the oscillator with the
       real divider and buffer on the tank, at the corner, and fits the model from those
       runs.
     - Model bench fit under ``signoff sim`` at each corner. The fitted oscillator at the
       ten-cycle run's band and preset lies -86, +74 and -109 ppm from the pre-roll of the
       last clean-clone sign-off run at tt, ss and ff: passes against 500 ppm. An earlier
       figure of 18 to 27 ppm came from a fit in plain ngspice, which reads about 600 ppm
       apart from a sign-off run of the same deck, because sign-off starts ngspice with its
       own settings, and could not be reproduced. The pump: the DC fit lay 0.5 and 4.2 %
       (up, down) from the ten cycles at ss in the clean-clone run of b542330, because in the
       loop the filter's ripple moves the pump's source nodes during each pulse
       (``doc/failures/loop-pump-current-filter-ripple.md``, three recorded attempts). The fit
       now takes the pump's net charge per cycle over phase error, driven by the PFD into the
       released filter from three preset taps, and scales the DC tables by the slopes of its
       lines. The loop bench compares the model's net charge per cycle, computed from the
       fitted parameters as the model's pump computes it, with the ten-cycle run's (up output
       switch less down switch) at each window's own phase error and pump node voltage, on
       the windows with at least 1 ns of error (``pump_fit_gap_pct``). On the ten-cycle run and
       block fits at tt in ``build/l5-pump/tt`` (schematic, tree of 1ab61d0) the model lies
       3.40 % above the run at +2.1 ns, 1.98 % at -2.1 ns and 0.47 % at +1.27 ns: fails
       against 2 %. The charge deck run in the ten-cycle run's order of errors matches the
       whole deck within 0.81 fC on every window, so the pump is fitted to the same loop and
       the gap is the pump's memory of the cycles before, which the model's table lacks
       (``doc/failures/loop-pump-charge-long-pulse.md``). ss and ff were not run on this
       comparison in that run. In the sign-off run of ``.ci/run`` on a clean clone of commit
       95485cf, with the pump's up side mended: 1.64, 2.15 and 1.53 % at tt, ss and ff,
       failing at ss then. The earlier figures (0.54, 0.37 and 0.12 % in the
       clean-clone run of 83a9a16) compared per-switch slopes, which read each side high by
       the other switch's drift. The model against the settling run on a 200 ps reference
       step (``loop --with-model``, same run of 95485cf): 3.9, 8.3 and 4.7 %, row
       ``model_agreement`` passes. Once the fit's memory stretch gave the model's pump its
       one-cycle memory (P3), the loop bench's block fits ran the same stretch and its
       comparison took each window's memory of the window before: 1.29, 1.65 and 0.69 % at
       tt, ss and ff in the sign-off run of ``.ci/run`` on a clean clone of 5300b80: passes.
       Model against the settling run in that run: 7.6, 8.1 and 5.5 %.
   * - M1
     - The pump's charge per cycle is not two straight lines over the phase error: the up
       side's turn-on transient outlasted the reset overlap. The model's pump was a current
       times a width and could not show the bend.
     - high
     - The fit measures the charge curve (``benches/pump_charge.spice``, 19 phase errors from
       -1.5 to +1.5 ns at each preset tap), prints the two lines beyond the reset overlap and
       ``pump_curve_residual_fc``, and the model's pump delivers the table's charge. The up
       units sit behind an lvt cascode and the dummy switch opens only after the output switch
       closes, and the PFD's reset overlap outlasts the turn-on (P1)
       (``doc/failures/chargepump-up-turn-on.md``, eight attempts).
     - Model bench in the sign-off run of ``.ci/run`` on a clean clone of commit 563536c
       (model on the fitted curve): spur -47.2, -45.2 and -48.4 dBc at tt, ss and ff (-39.2,
       -33.7 and -48.5 dBc in the clean-clone run of d8222a2): passes. ``tests/test_fit.py`` fits the two lines of a
       synthetic concave curve. The planted slip ``pump_units_on_switch_node`` (the up units'
       drains on the switched node) moved the spur at ss from -45.2 to -43.6 dBc on a patched
       copy and was a ``[[fault]]`` of the sign-off, caught in that run. T3 took it out of the
       sign-off (``doc/pump-faults.md``).
   * - M2
     - The settling run's oscillator and the model interpolate the same table, so no judged
       figure compares the whole deck's oscillator gain with it.
     - high
     - Two pre-rolls of the whole deck at the ten-cycle band and preset, 40 mV apart, give
       its gain, judged against the table's slope over the same control voltages (row
       ``kvco_gap``, 10 %). The pair also sets the preset.
     - Loop bench in the sign-off run of ``.ci/run`` on a clean clone of commit 8006dc2, with
       the pre-roll's frequency printed to ten digits: 35.58 against 36.70, 36.78 against 38.91
       and 32.32 against 33.60 MHz/V at tt, ss and ff, gaps 3.04, 5.47 and 3.81 %, start
       errors 1.5, 3.9 and -5.7 ppm: row ``kvco_gap`` passes. A copy with the table steepened by 15 % gives 15.35 % at tt and fails the row
       (``doc/loop-faults.md``).
   * - M3
     - The tracker sampled early on div_clk and relied on edge k+3 catching the decision of
       the pair at edge k+2. The arbiter rewrites early well after the later edge, so a
       div_clk late by its clock tree read the next decision. The model wrote early 120 ps
       after the later edge with no clock tree, so it could not show the race.
     - medium
     - early is held at the reference's falling edge and crosses to div_clk through two
       flops, and the tracker's error pipeline is two stages longer. The model writes early
       the fitted decision delay after the later edge and can delay the logic's div_clk. The
       latest decision at ss and the earliest at ff are written for the flow's input delays
       of early (``flow/early_delays.tcl``).
     - PFD fit deck, decision runs at leads of 3 and 300 ps: 0.47 to 0.77 ns at tt, 0.61 to
       1.02 ns at ss and 0.37 to 0.59 ns at ff. Logic bench at commit 684394f (model, typical
       case, decision delay 0.77 ns): the three trim cases at 0 and 1 ns of clock delay end
       at trim 7, 7, 7 and 7, 6, 7 against a nulling code of 7, and all 15 cases pass. A copy
       with the old capture ends at trim 31 in the three 1 ns cases
       (``doc/failures/logic-early-capture-race.md``). The flow's setup and hold report of
       the early path: pending, with the flow.
   * - M4
     - The frequency counter was never run in sign-off, so a dead counter bit would pass.
     - medium
     - The ten-cycle run counts half through fcount over 8 reference periods and compares
       the count with half's own edges between the en pin's edges (row ``fcount``, one
       count, and the ten-cycle verdict).
     - Same run: 93 against 93 edges at tt, ss and ff, row ``fcount`` passes and locked is 1
       at every corner. A copy with count6 dead reads 29 against 93 at tt and gives locked = 0
       (``doc/loop-faults.md``).

   * - M5
     - The model's bandwidth lay 6 to 12 % under the exact linear loop of its own parameter
       file in every case and at every corner.
     - medium
     - The model's pump follows the fit's DC sweep of the pump node from 0.05 to 1.75 V
       beyond the usable vctrl. It fell linearly to zero at the rails before and lost up to
       15 % of one side's current within the pump node's swing about a lock point at 0.45 or
       1.25 V (``doc/failures/model-pump-compliance-bandwidth.md``). The linear loop takes
       the pump's gain as the slope of the model's charge per cycle at the settled cycles'
       phase errors, which includes the charge curve's bend of M1, a true effect of the pump.
     - The model bench prints the linear loop's bandwidth and peaking and both gaps beside
       every case. Sign-off run of ``.ci/run`` on a clean clone of commit 95485cf (model):
       gaps -0.6 to 0.8, -1.4 to 0.5 and -0.2 to 0.4 % and within 0.03 dB at the eight cases
       at tt, ss and ff: passes then. ``tests/test_modelbench.py`` holds the model with fixed codes within 3 %
       and 0.1 dB of the linear loop at both ends on that fitted file, with the pump held
       flat and with the model's own pump, and a pump 10 % low fails the comparison. With the
       four-bit gain code the calibration picks codes 12 and 13 at ss for band 31 locked at
       1.25 V, and there the model lies 3.1 and 4.1 % under the linear loop (model bench in the
       clean-clone sign-off run of 563536c). Held flat beyond the fitted points, the pump
       gives a gap of 0.8 % in the first case, so the up source's compliance above 1.25 V at
       those codes makes the gap, a true effect of the pump, named in the model pump's
       comments and README.md. ``tests/test_modelbench.py`` (compliance case, on the ss fitted
       file ``tests/cases/model_fitted_ss.params``, code 12 at 1.25 V) shows -3.34 % with the
       model's own sources and -0.77 % held flat, and asserts beyond 2 % and within 1.5 %:
       passes, with the cause named and tested.
   * - M6
     - The gain calibration does not hold the bandwidth at the crossings (0.574 MHz at
       ss_cold on band 31 locked at 1.25 V).
     - high
     - Widen the gain code's reach: four bits, (4 + code) x 10 uA from 40 to 190 uA, code 6
       nominal. The calibration keeps the slope of the locking half, because no estimator from
       the three tap counts came closer to the local slope (failure note "Gain calibration: the
       code sat at an end of its range at the crossings").
     - Model bench at ss_cold and ff_highrc, outside CI, on the tree of 8a0f5e4
       (``doc/crossings.md``, model): every case lies in 0.796 to 1.127 MHz with at most
       1.23 dB, the linear loop within 1.5 %, and the calibration picks codes 3 to 13 of 0 to
       15, two or more to spare at each end; again on 535e007 after the PFD's longer overlap,
       0.764 to 1.121 MHz with codes 3 to 13. The model bench at tt, ss and ff in CI prints the
       code of every case: passes. The fix took the wider reach; the calibration keeps the
       slope of the locking half, since none of the five estimators tried came closer to the
       local slope (failure note above).
   * - P1
     - The two outer lines of the charge curve do not meet at zero phase error: the 118 ps
       reset overlap is shorter than the turn-on of the PFD's outputs and the up side.
     - high
     - The PFD's ramp source is narrowed to w=0.8, so the overlap is 261 to 334 ps over the
       corners and 216 to 552 ps over the crossings; the plan's 100 to 150 ps window is
       withdrawn. The fit prints ``pump_line_gap_fc``, the step between lines fitted from
       350 ps to 1.5 ns on each side, at each tap. The longer on-time raises the pump's noise
       in lock by 3.6 dB (README, estimate).
     - pfd_pulse on commit 535e007 (schematic) and the model bench in the clean-clone sign-off
       run of 563536c (model): steps of -0.10 to 0.87, 0.44 to 0.99 and -1.35 to 0.15 fC and spur
       -47.2, -45.2 and -48.4 dBc at tt, ss and ff: passes. At the crossings
       (``doc/crossings.md``) the middle tap's step is 0.41, 0.87 and -0.23 fC at ss_cold,
       ff_hot and ff_highrc; the model's spur at ff_highrc is -44.1 dBc with small steps
       (``crossing_spur_ff_highrc``) and the fit stops at ff_hot (``crossing_ff_hot_pfd_fit``).
   * - P2
     - The model adds the nominal codes' departure from current times width unchanged at
       every gain and trim code.
     - medium
     - The parameter file carries the charge runs' codes (``pump_charge_gain``,
       ``pump_charge_trim``), and the model's pump and the linear loop scale the departure by
       the mean of the two sides' current ratios to those codes, the up side's with its trim
       and beta; the mean keeps the charge continuous at zero phase error.
     - ``scripts/charge_codes.py`` on commit 1a23344 outside sign-off (schematic against the
       model's pump on the fitted files of the same commit): at gain codes 0 and 15 at the
       middle tap the largest difference per cycle is 0.22 and 1.66 fC at tt and 0.30 and
       2.03 fC at ss, against 0.75, 2.50, 0.85 and 2.22 fC unscaled (``doc/pump-charge.md``):
       passes. ``tests/test_linearloop.py`` and ``tests/test_model.py`` hold the scale at
       another code and the parameter file's codes.
   * - P3
     - The pump has a memory of the previous cycle as large as the step of P1, and the table
       is measured in one fixed order.
     - medium
     - The model fit runs 52 cycles of the quantizer's own phase errors at 0x004000 at the
       middle tap (4 lead-in, 48 judged; lock offset solved from the tap's curve) and prints
       each cycle's departure from the table and ``pump_memory_fc``, their rms. Held by 1 uF,
       the pump node shows no memory (0.134 fC, no sign pattern), and counting the charge over
       other windows moves it by 0.06 fC rms, so the deck's correction does not make it. The
       node that does not recover is the filter's own input (about 49 ns), which is not
       mended; the model's pump carries a fitted one-cycle term, Q[k] = T[k] - m (T[k] +
       Q[k-1]) (``pump_memory_ratio``), and the linear loop the factor (1 - m) / (1 + m z^-1).
     - ``scripts/pump_memory.py`` released and held at tt, released at ss and ff (schematic,
       outside sign-off, ``doc/pump-charge.md``), and the model bench at tt, ss and ff in
       development runs on the tree of the change and in the clean-clone sign-off run of
       5300b80: ``pump_memory_fc`` 0.499, 0.474 and 0.443
       fC, m 0.0178, 0.0208 and 0.0103; spur unchanged at -47.2, -45.2 and -48.4 dBc, since the
       term is linear; bandwidth 3 % lower, every case inside 0.764 to 1.022 MHz. Tests hold the
       fit's memory ratio to a planted one, M(z) to the recursion, and the model to the linear
       loop at ten times the fitted memory: passes. The loop bench's block fits run the same
       stretch, and its L5 comparison takes each window's memory of the window before: at tt
       the largest difference fell from 2.15, 2.66 and 1.74 % to 1.29, 1.65 and 0.69 % at tt,
       ss and ff (clean-clone sign-off run of 5300b80, where the model bench printed the same
       memory, spur and bandwidth figures as the development runs). It still judges the loop
       bench's Python copy of the pump (P7).
   * - P4
     - No row judges the model's shaped oscillator table.
     - medium
     - Not built.
     - pending (``review_p4``).
   * - P5
     - The frequency counter's clear is never exercised in the ten-cycle run.
     - medium
     - Not built.
     - pending (``review_p5``).
   * - P6
     - The linear loop beside the model takes the model's own settled phase errors, and the M5
       case does not run in sign-off.
     - low
     - Not built.
     - pending (``review_p6``).
   * - P7
     - The spur sweep's words 0x666666 and 0x99999A add no in-band line; the L5 comparison
       judges a Python copy of the model's pump.
     - low
     - Not built.
     - pending (``review_p7``).
   * - T1
     - The trim hunts in lock: one code moves the breakpoint by 2.5 to 2.9 estimate steps at the
       corners and 4.2 at 552 ps of overlap, against a deadband of one step, so a null between
       two codes leaves both outside it.
     - high
     - ``pump_trim`` settles within a deadband of 4 steps (half of 4.3 a code at 550 ps, plus one
       of dither), on two equal readings once the estimate has turned or held; once settled it
       drops three readings and steps again only beyond a hold band of 7 (``doc/trim.md``).
       The static phase error this leaves is judged by the pfdcp bench (T7).
     - Logic bench (``python -m guarsyn.logicbench``, model and RTL): cases ``trim_hold`` at 270
       ps and ``trim_hold_550ps`` stay locked 200,000 cycles after the trim's first done with
       ``trim_steps_locked`` 0, and so do the two preset-error cases: passes. The deadband-one
       patch (``tests/faults/trim_deadband_one.patch``) took 43 and 101 steps there (failures 2).
       600,000 cycles at 0x004000 on the fitted files of 49ef75f: 12 and 44 code changes after
       lock at tt and ss with the old trim, none with the new one (``doc/trim.md``).
   * - T2
     - The charge table's up points follow down pulses of other sizes, so under the model's memory
       law they read low and ``pump_line_gap_fc`` reads low by 0.26 to 0.51 fC.
     - medium
     - The fit rebuilds each tap's table from its run order, T[k] = (Q[k] + m Q[k-1]) / (1 - m),
       and refits m on the rebuilt table until it settles (``doc/pump-charge.md``).
     - ``tests/test_fit.py`` (known answer, planted memory): passes. Model bench outside
       sign-off on 49ef75f against b9260a2, largest ``pump_line_gap_fc`` over the taps 0.87 to
       1.16 fC at tt, 1.00 to 1.28 at ss, 0.15 to 0.34 at ff (model fit, schematic runs); worst
       spur of the sweep with the end cases -46.8 to -47.7, -44.8 to -45.6 and -48.4 to -48.9 dBc
       (``doc/failures/model-spur-across-vctrl.md``). The memory stretch fits the rebuilt table
       worse than the table as run, and the ten-cycle run at ss fits it better, so the truth lies
       between them.
   * - T3
     - The planted pump slip on the spur row is caught only while the clean ss spur lies within
       1.4 dB of the limit.
     - medium
     - A fault of its own on a model row: ``pump_gain_bits_swapped`` (gain bits 2 and 3 swapped in
       both arrays), ``fails = "spec:bandwidth"``. The slip's patch and runs stay in
       ``doc/pump-faults.md``.
     - Model bench at tt on a patched copy of b9260a2: 0.601 to 1.330 MHz, three cases under
       0.7 MHz. Caught by ``signoff run`` in the clean-clone run of c83245b: @FAULT@.
   * - T4
     - The pump's noise on-time is the overlap plus its part of abs(t), its noise is mostly
       slow against the reference, the bias block's noise was missing, and KLU refuses .noise.
     - medium
     - ``guarsyn/budget.py`` (``doc/jitter.md``): .noise of the pump fed by the bias block in
       three switch states, the on-times from the quantizer's own sequence, white noise folded
       with the on-time share and slow noise with its square, the oscillator's impulse
       sensitivity from 24 kicks, every .noise deck on the sparse solver.
     - ``jitter_ps`` at tt, ss and ff from the budget in the model bench (estimate, model loop with
       schematic noise): see ``README.md``. The row misses, nearly all of it the bias block's
       ib_vco noise through the oscillator's 60:1 tail mirror and its pushing
       (``doc/failures/jitter-oscillator-bias-noise.md``). Three attempts with low-pass filters
       on that bias (``doc/failures/vco-tail-noise-filter.md``): the best gave 1.68, 1.62 and
       1.93 ps (model bench of the clean-clone run of d1498e4, stopped before it ended) and was
       taken out, because its ten cycles at ss judged
       one correction of the wrong sign and its tail current settles in about 340 us: pending
       (``guarsyn:spec:jitter``).
   * - T5
     - The typed-in case had 120 ps of overlap, which hid T1 from the logic bench and flattered
       the beta 1.5 immunity figure.
     - low
     - The typed-in case takes 270 ps, and the logic bench has a trim case at 550 ps.
     - Logic bench (T1): passes. ``make spurs FRAC=0x000400`` on the typed-in case at 270 ps,
       beta 1.5: -42.6 dBc with tracking on and -25.9 dBc off (model, ``doc/trim.md``); the
       earlier -52.4 dBc at 120 ps does not come back on 49ef75f, which gives -34.3.
   * - T6
     - The spur row is judged only where the band search lands, while vctrl moves over 0.45 to
       1.25 V after lock.
     - high
     - The spur sweep locks its worst word at both ends of the usable vctrl too, and
       ``spur_dbc`` is the worst of all its cases; the fit prints ``pump_bend_fc``.
     - Worst word 0x004000, landed, at 0.45 V and at 1.25 V: -48.1, -51.6 and -53.3 dBc at tt,
       -46.0, -45.0 and -46.3 at ss, -48.9, -49.0 and -50.8 at ff (model, clean-clone run of
       c83245b): passes, with no margin at ss at 0.45 V. A change of the charge runs' step
       control that moved the tables by less than their numerical error moved that case to
       -43.3 dBc (``doc/failures/model-spur-across-vctrl.md``).
   * - T7
     - A bench that nulls the pump's charge never sees the arbiter's offset, which the trim
       reads.
     - medium
     - The pfdcp bench (``doc/pfdcp.md``) finds the null code, the arbiter's flip and the
       zero-charge phase and lock phase at the codes around the one the trim holds, on the same
       devices, and prints ``arbiter_offset_ps``; a project row holds the lock phase too.
     - ``phase_error_ps`` 5.22, 7.51 and 5.60 ps at tt, ss and ff and 3.73 to 13.18 ps over 20
       samples at tt, ``lock_phase_ps`` 7.10, 7.62, 8.22 and 3.18 to 14.33 ps (schematic,
       clean-clone run of c83245b): passes. A skew of 4.5 fF on the arbiter's up request gave
       22.1 ps and a lock phase of 36.1 ps on a patched copy of 6ec223c, whose trim had a
       deadband of one, which fails both.
