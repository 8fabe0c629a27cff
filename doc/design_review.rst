Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who saw only the
specification and the plan. Ten findings (R1 to R10) changed it. A second reading of the
plan added five cases (S1 to S5). Each row gives the failing case, its severity, the fix
or the reason for none, and the test or run that covers it with its present status.

Status words: *passes* means the named test or run is in the project and passed in the
run named; *pending* means the covering test is not built yet and the item stands in
``signoff/pending``.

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
       calibration sets the pump gain code from the measured Kvco.
     - ``tests/test_filter.py`` runs ``benches/filter_ac.spice`` at tt and holds the
       transimpedance to the ideal network of the planned values, then computes bandwidth
       and peaking from the simulated impedance: passes. ``benches/bias_dc.spice`` prints
       ib_cp times R. The model bench rows at every corner: pending.
   * - R2
     - In closed loop the breakpoint sits at the lock offset, so a table built for one b
       leaves a spur of second order in the mismatch.
     - high
     - Tables solved on a grid of b from -4/32 to 24/32 of a period. The tracker is not
       built, so b comes from a register.
     - ``tests/test_quantizer.py`` holds the designed breakpoint spur-free at beta 1.01 and
       1.5 and finds spurs with the breakpoint moved by a quarter period: passes. Tracker,
       closed-loop case at beta 1.5 and model spur sweep: pending.
   * - R3
     - The 2/3 cells read their P bits at different instants, so a word written after the
       divider edge can apply one bit a cycle late.
     - high
     - Each word is computed one cycle ahead and loaded into a P latch at the rising edge
       of the last cell's output, where no cell is reading.
     - Ten-cycle transistor run of the loop bench forces the moduli 19, 29, 19, 24, 23 and
       counts every cycle at the divider's contracted latency: 10 of 10 at tt and at ss
       (``make loop CORNER=tt``, ``signoff sim signoff/guarsyn.toml loop --corner ss``),
       passes. At ff the whole deck has no operating point, and the row lock stands in
       ``signoff/pending``. ``benches/divider_sequence.spice`` does the same on the divider
       alone at tt: passes. Flow constraint on the P path: pending.
   * - R4
     - Band search by div_clk lands up to 1 % low, beyond a band's reach, and vset had no
       source.
     - high
     - The vset taps come from a res_high_po ladder in the bias. fcount counts the first
       cell's output. Band search with a last nearest-band decision is not built.
     - ``benches/bias_dc.spice`` prints the taps: passes. The oscillator bench measures every
       band at nine points inside 0.45 to 1.25 V. Band search cases: pending.
   * - R5
     - Trimming in integer mode puts the loop up to 99 MHz off the commanded frequency.
     - high
     - Search and lock only at the commanded word. Sequencer not built.
     - Logic bench cold starts at 23.4, 23.99 and 24.6: pending.
   * - R6
     - The lock detector had no magnitude input, and trim votes on the settling tail step
       the wrong way.
     - high
     - Lock and loss of lock from cycle slips in 64-cycle windows, with the count sampled on
       the falling reference edge so that wander in lock never reads as a slip.
     - ``tests/test_lock_detect.py`` locks after 16 windows with 1 ns of wander and holds:
       passes. Trim after 500 cycles on two agreeing estimates: pending.
   * - R7
     - The band search probes up to 2.75 GHz, above a first cell designed for 2.5 GHz.
     - medium
     - Every divider cell is designed to 2.75 GHz at ss.
     - ``benches/divider_counts.spice`` at ss with a 2.75 GHz input counts 16 and 31 (run
       outside CI, figures in ``README.md``). Model divider that drops counts above its top
       frequency: pending.
   * - R8
     - Kvco fitted from the ends of vctrl is a chord, while the varactor's local slope runs
       0.35 to 1.66 times the chord.
     - medium
     - The oscillator is measured at nine points in every band, and the phase-domain
       oscillator of the settling run interpolates those points.
     - Loop bench settling run uses the nine-point curve: passes where the loop locks.
       Period-change comparison with the model: pending.
   * - R9
     - The quantization-noise line of the jitter budget was 1.5 to 2.6 times low, and folded
       noise was missing.
     - medium
     - The budget will take both lines from the quantizer's own accumulated error.
     - ``make budget`` against a model run: pending.
   * - R10
     - A settling run that resolves the 2.4 GHz oscillator over 20 us takes 20 to 50 minutes
       a corner.
     - medium
     - Phase-domain oscillator and divider that emit only div_clk, built from an XSPICE
       controlled oscillator running at the divided rate. XSPICE would force trtol to 1
       and double the time points, so the run sets xtrtol to 7. CPU time of each run is
       printed as a figure.
     - Loop bench prints the CPU time of each run. At tt: 503 s for the ten cycles and
       749 s for 13 us of settling (``make loop CORNER=tt``), so a corner took 907 s
       of wall time with its two runs side by side. The estimate for a 2-core machine is in
       ``README.md``.
   * - S1
     - fcount reads about 2 % low, because the first 2/3 cell gives floor(N/2) pulses a
       division cycle while the quantizer runs.
     - high
     - The band search and gain calibration must hold p0 low (an even modulus) during every
       count window, and the model's counter must count floor(N/2) a cycle.
     - The case holds on transistors: ``benches/divider_counts.spice`` at tt gives 9, 14 and
       15 pulses on half a division cycle at moduli 19, 29 and 31, floor(N/2). Not built:
       band search, gain calibration and the model stand in ``signoff/pending`` with this
       rule.
   * - S2
     - The pump cannot be turned off during preset, so it pulls the vset taps and corrupts
       the gain calibration.
     - high
     - The pump has an enable that steers both currents into the dummy branch.
     - ``benches/cp_dc.spice`` prints leak_na with the enable low (0.002 nA at tt): passes.
       The tap resistance in the model: pending with the model.
   * - S3
     - Loss of lock is not seen when the oscillator runs out of range and slips one cycle in
       about 480.
     - high
     - Once locked, the slip count is kept from the moment of lock and a drift of 2 drops
       lock.
     - ``tests/test_lock_detect.py`` drifts the divider 0.21 % off after lock and sees lock
       drop within two slips: passes. Logic-bench case with the model: pending.
   * - S4
     - At integer and simple fractional words the arbiter sees few phases, so breakpoint
       tracking and trim are blind.
     - high
     - Tracking and trim must run at a nearby word whose phase visits every bin before
       locked is raised, and hold their results for words with few phases.
     - Not built: the tracker stands in ``signoff/pending`` with this rule.
   * - S5
     - A ratio write that arrives before lock does not restart the band search.
     - medium
     - NINT and FRAC_HI must be buffered and committed with FRAC_LO, and every commit must
       restart the sequence from band search.
     - Not built: the register block and sequencer stand in ``signoff/pending`` with this
       rule.
