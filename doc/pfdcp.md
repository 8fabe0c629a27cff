# PFD and pump bench

The pfdcp bench measures the static phase error that the loop holds at the PFD once the pump trim
has settled, on the schematic of the PFD, charge pump, bias and loop filter. The PFD is driven by
real edges through the bench inverters (`benches/bench_drivers.spice`), the pump takes its
reference currents from the bias block, and it drives the loop filter, which is released from its
middle tap, so that the control voltage sits near 0.85 V. It is the command bench `pfdcp` of
`signoff/guarsyn.toml` (`python -m guarsyn.pfdcp`), and its deck is `benches/pfdcp.spice`, which
ngspice also runs alone (`make bench DECK=benches/pfdcp.spice CORNER=tt`, 56 s of CPU). Every figure comes from
one ngspice run on one set of devices, so a mismatch sample keeps its devices from the trim sweep to
the arbiter.

## What the loop holds

We write phase errors at the PFD's input pins, positive when the divider edge comes late, so that
the up side leads.

- Q_c(phi) is the net charge of one cycle at trim code c and a constant phase error phi.
- The zero-charge phase phi_zc(c) is the constant phase error at which Q_c is zero. The
  architecture takes it, at the code that the trim holds, as the static phase error of the
  specification's row (T7).
- The arbiter's flip phi_a is the phase error above which `early` is high.
- In fractional lock the PFD sees phi0 + t[n] T, where t is the quantizer's accumulated error in
  output periods (its mean is held at zero) and phi0 is the lock phase. The loop settles where the
  mean charge is zero, so phi0(c) solves mean over n of Q_c(phi0 + t[n] T) = 0. With the pump's
  one-cycle memory, Q[k] = Qt[k] - m (Qt[k] + Q[k-1]), a zero mean of Q is a zero mean of the table
  charge Qt, so the curve to average is the one measured after a cycle of the opposite sign and
  equal size.
- The tracker takes `early` as t > b (`rtl/tracker.sv`). Since `early` is high for
  phi0 + t T > phi_a, its estimate settles at b_est(c) = 256 (phi_a - phi0(c)) / T steps.
- `pump_trim` steps the code until the estimate lies within Deadband of Target. The estimate walks
  one step either side of b_est, so a code can hold when |b_est(c) - Target| <= Deadband + 1. Where
  no code lies that close the trim hunts between the two codes on either side of the target, and
  both count.

So the trim brings the lock phase to within (Deadband + 1) T/256 of phi_a - Target T/256, which is
1.6 ps a step at 2.4 GHz. `phase_error_ps` is the largest |phi_zc(c)| over the codes that can hold,
with Target and Deadband read from the defaults in `rtl/pump_trim.sv` (today 0 and 4). The bench
fails if `guarsyn_logic` overrides either. Under mismatch the trim's binary cells can make one
step fall (the carry from code 15 to 16 in one sample at tt), so the estimate need only rise over
the codes run, and where no code lies inside the band every step across the target counts as a
hunt.

The lock phase and the zero-charge phase differ by about (beta - 1) T E[(t - b)+], where beta is the
ratio of the outer lines of the charge curve and E[(t - b)+] is about 0.37 on the quantizer's own
sequence. One trim code moves the zero-charge phase by about 2.6 ps and the lock phase by about
4.2 ps at tt, which is the step of 2.5 to 2.9 estimate steps that the review of the pump's memory
worked out (T1). Near the null code beta is close to 1 and the two phases lie within about 1 ps at
tt and 4 ps at ss.

The pump's kink phi_k is where the breakpoint of the charge curve lies. The true breakpoint is
b = (phi_k - phi0)/T, so the estimate is off by (phi_a - phi_k)/T, which the bench prints as
`arbiter_offset_ps`. It moves the quantizer's table off the pump's kink (R2) but does not enter
`phase_error_ps`, because the trim reads the arbiter and not the kink.

## Runs

The deck does the following, in this order.

1. Untrimmed beta. With the filter's input held at 0.45 and 1.25 V and the pump's switches set over
   the PFD's drivers, four operating points at the reset code 16 give the up and down currents.
   The preset is open during these points.
2. Run 1, the trim sweep. One transient steps the trim through codes 0, 8, 16, 24 and 31, with
   30 ns without edges after each change and one cycle at zero phase error. The null code is where
   the charge first changes sign.
3. Arbiter trials. Each trial runs two pairs of edges from rest at the null code and reads `early`
   after the second pair. Run 1's decisions at zero phase error close one end of the bracket, a
   trial at plus or minus 40 ps the other, and six bisection steps follow (0.6 ps).
4. Run 2, the zero-charge run. One transient steps the trim through the codes from some below to
   as many above the code at which the lock phase should meet the flip: the band the trim holds,
   (Deadband + 1) T/256, in codes of 4.2 ps, and three more each side (five each side with a
   deadband of 4). That code is predicted from
   the null code, the untrimmed beta and the flip, with 4.2 ps of lock phase, 0.97 % of up current
   a code and 154 ps for T E[(t - b)+]. Each code gets 30 ns without edges and a cycle at minus and at plus 8 ps,
   and the zero-charge phase is where the straight line through the two charges crosses zero. At
   the last code follow cycles at minus and plus 30 ps, for the reset's delay on each side of the
   kink, then at +350, -350 and +350 ps, for the memory m, and at +900 and -900 ps, for the outer
   lines.
5. Up current at the first and last code of run 2 and the down current, at run 2's mean filter
   voltage.

The first edge of each transient, from rest, is not counted. The Python side checks every figure
that it reads and fails on a missing or garbled one.

- The memory m comes from the near phase run twice around its opposite. Each cycle of run 2 is
  turned into Qt[k] = (Q[k] + m Q[k-1]) / (1 - m), with Q[k-1] = 0 after a code change.
- The curve at the last code is piecewise linear through the cycles at 8, 30, 350 and 900 ps of
  either sign. Each other code takes it moved by its own change of charge at zero phase error and by
  its change of up current beyond zero.
- phi0(c) is found by bisection over 16,384 cycles of the bit-true quantizer's t at the words
  0x000400 and 0x004000, and the codes that can hold are the union over both words.
- A set of held codes that reaches the first or last code of run 2 (other than 0 or 31) may go on
  beyond it, and the bench fails rather than guess.
- The kink is phi_k = D(-30 ps) - D(+30 ps), with D the delay from the later edge to the fall of the
  up output. That delay keeps falling as the lead grows, and in development runs at tt leads of 60
  and 150 ps gave kinks of +1.3 and -1.3 ps against -0.1 ps at 30 ps, so `arbiter_offset_ps` is
  good to about 1.3 ps (failure note "pfdcp bench: pump kink from mid-rail pulse widths").

| figure | meaning |
|---|---|
| `phase_error_ps` | largest zero-charge phase over the codes the trim can hold (row `static_phase_error` and `static_phase_error_corners`) |
| `arbiter_offset_ps` | arbiter's flip less the pump's kink |
| `beta_low`, `beta_high` | untrimmed up over down current at 0.45 and 1.25 V, code 16 (plan: abs(beta - 1) at most 0.08) |
| `arbiter_flip_ps`, `pump_kink_ps` | the two terms of the offset |
| `null_code` | code at which run 1's charge at zero phase error changes sign |
| `trim_held_low`, `trim_held_high` | first and last code the trim can hold |
| `lock_phase_ps` | largest abs(phi0) over those codes |
| `pump_memory_ratio` | m from run 2 |
| `deadband_lsb`, `trim_target_lsb` | the values read from `rtl/pump_trim.sv` |

The lines starting with `#` give each code's zero-charge phase, lock phase and estimate.

## Accuracy

- The deck runs at reltol=1e-4 with 200 ps steps. Against 2.5 ps steps this leaves the charge near
  zero phase error about 0.04 fC high in every cycle, about -0.4 ps on the zero-charge phase
  (failure note "pfdcp bench: charge near zero phase error set by the time step").
- After a one-code step the up current overshoots and is within 0.15 % of its final value at
  30 ns, about 0.04 fC or 0.4 ps on the zero-charge phase.
- Mismatch of the bench inverters does not enter, because every phase error is taken at the PFD's
  pins.
- These are schematic figures with estimated wire loads. The specification's row is on the extracted
  PFD and pump, which are not drawn yet.

## Results

Every figure below is from the schematic, with estimated wire loads, in the sign-off run of
`.ci/run` on a clean clone of commit c83245b (nominal devices at tt, ss and ff, and the 20 mismatch
samples at tt, seeds 1 to 20). Target 0 and Deadband 4 were read from `rtl/pump_trim.sv`, and run 2
took five codes each side of its centre.

| figure | tt | ss | ff |
|---|---|---|---|
| `phase_error_ps` (row: at most 20) | 5.22 | 7.51 | 5.60 |
| codes the trim can hold | 13 to 16 | 11 to 14 | 13 to 16 |
| `lock_phase_ps` (project row: at most 20) | 7.10 | 7.62 | 8.22 |
| `null_code` | 13.60 | 10.60 | 14.67 |
| `arbiter_flip_ps`, `pump_kink_ps` | 0.325, -0.2 | 0.300, -0.3 | 0.325, 0.0 |
| `arbiter_offset_ps` | 0.525 | 0.600 | 0.325 |
| `beta_low`, `beta_high` | 1.000, 0.994 | 1.007, 0.995 | 0.995, 0.991 |
| `pump_memory_ratio` | 0.022 | 0.024 | 0.016 |
| CPU of the ngspice run (s) | 91.4 | 91.5 | 95.5 |

The 20 mismatch samples at tt all meet both rows.

| figure, 20 samples at tt | lowest | highest | mean |
|---|---|---|---|
| `phase_error_ps` | 3.73 | 13.18 (sample 17) | 6.51 |
| `lock_phase_ps` | 3.18 | 14.33 (sample 18) | 9.30 |
| `arbiter_flip_ps` | -8.22 | 5.21 | -1.72 |
| `pump_kink_ps` | -3.2 | 3.0 | -0.50 |
| `arbiter_offset_ps` | -5.62 | 3.11 | -1.22 |
| `null_code` | 0 (no code nulls, sample 10) | 25.69 | 13.4 |
| codes the trim can hold | 0 | 31 | |
| `beta_low` | 0.826 | 1.122 | 1.000 |
| `beta_high` | 0.822 | 1.115 | 0.994 |
| CPU a sample (s) | 71.6 | 103.1 | 87.7 |

The samples took 1,753 s of CPU in all with the rest of the sign-off beside them, over the 1,500 s
planned for them. Alone on the machine the same 20 samples took 1,273 s (development run of
`signoff sim signoff/guarsyn.toml pfdcp --corner tt --samples 20` on the tree of ee58c85 with the
oscillator bias filters, which the run above does not have, so its devices were drawn differently).
Note that the untrimmed beta misses the plan's abs(beta - 1) of at most 0.08 in 8 of the 20 samples,
by up to 0.178 (sample 17, which holds the trim at codes 27 to 31), and in sample 10 no code nulls
the charge, so the trim rests at code 0 (`review_r2`). The rows are still met in both, because the
trim reads the arbiter and the arbiter's own offset is a few ps. The deadband of 4 widens the band
of codes the trim can hold, so the figures are larger than with a deadband of one (0.34, 4.69 and
1.90 ps at the corners and 0.11 to 8.88 ps over the same samples in the run of commit 6ec223c).

Note that `phase_error_ps` is the zero-charge phase, as the architecture defines it, while the mean
phase error that the loop holds is the lock phase. Away from the null code the two differ by
(beta - 1) T E[(t - b)+], and the zero-charge phase is then the smaller, as the skewed arbiter below
shows. `lock_phase_ps` is printed beside it for that reason.

## Failing runs

Each planted bug is a patch whose first lines say that it is a deliberate test bug, applied with
`patch -p1` to a copy of commit 6ec223c and run there with `signoff sim signoff/guarsyn.toml pfdcp
--corner tt --samples 0 -j 1`.

| bug | what the bench printed | row |
|---|---|---|
| up side at a quarter of its current (`tests/cases/pfdcp_up_quarter.patch`) | beta_low 0.253, null code 31, then `pfdcp bench failed: pfdcp: the mean charge does not change sign within 300 ps` | fails, not measured |
| 4.5 fF on the arbiter's up request (`tests/cases/pfdcp_arbiter_skew.patch`) | arbiter_flip_ps 36.90, arbiter_offset_ps 36.90, held code 6, lock_phase_ps 36.11, phase_error_ps 22.10 | missed (22.1 ps) |
| the same with 4 fF | arbiter_flip_ps 32.40, held code 7, lock_phase_ps 31.55, phase_error_ps 19.17 | met |
| the same with 3 fF | arbiter_flip_ps 24.41, held codes 8 and 9, lock_phase_ps 26.57, phase_error_ps 16.69 | met |
| the same with 2 fF | arbiter_flip_ps 16.56, held code 10, lock_phase_ps 17.62, phase_error_ps 10.76 | met |
| the same with 12, 20 and 40 fF | `pfdcp: early does not flip within plus and minus span` | fails, not measured |

The skewed arbiter moves the trim off the null by about one code for every 4 ps of offset, and the
held codes follow the flip as the relation above says. The lock phase follows the flip to within
about 2 ps, while the zero-charge phase at those codes is about 0.6 of it, so with 4 fF the loop
holds a mean phase error of 31.6 ps and the row's figure still reads 19.2 ps.

## Not done

- The row is judged on the schematic. The extracted pair and `signoff/pfdcp.toml` wait for the
  layout.
- The pump's kink carries about 1.3 ps of definition, as above.
- The crossings (ss cold, ff hot and the passive corners) were not run.
