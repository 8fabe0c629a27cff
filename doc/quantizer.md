# Quantizer

The quantizer sets the divider modulus once a division cycle. Its output y swings from -4 to +5 about
NINT, so the divider runs between 19 and 29. Its quantization noise is third-order shaped, and it
keeps two ensemble means constant over the phase of the fractional accumulator: that of the
accumulated error t and that of max(t - b, 0), the piecewise-linear term that the pump's up/down
mismatch adds. By An Exposition of Fractional Spurs Resulting From Nonlinear Distortion (Sections
III-B and V-B), that is the spur-free condition for the pump's term at any mismatch ratio.

## Structure

- A 24-bit accumulator gives the phase theta and the carry c.
- The level k takes five values, -2 to 2, and the accumulated error is t = k + 1/2 - theta, in output
  periods. The output is y = k[n] - k[n-1] + c[n].
- A shaping loop on the errors e = t - x, with x = t[n-1]/4 - 2 e[n-1] + e[n-2], makes
  t = (1 - z^-1)^2 e / (1 - z^-1/4). t is then second-order shaped and y third-order. The pole at 1/4
  keeps x inside the lattice most of the time. x is clipped at 1.5 - 1/32, and the error is always
  taken against the unclipped target, so clipping never breaks the shaping.
- The level is a random rounding of x onto the lattice, with a 16-bit draw. Its mean is x exactly,
  so the ensemble mean of t is zero at every phase.
- A spread move then adds the hinge term's correction: when the rounded t lies within one period of
  b, it is moved one level up or down with probability s(theta, b), half each way. The move keeps
  the mean and raises E[max(t - b, 0)] by (1 - |t - b|)/2 times its probability.
- s is read from a table of 32 phase nodes for each breakpoint code (b in 1/32 period, -4 to 24),
  interpolated linearly between nodes.
- A 63-bit LFSR (x^63 + x + 1) gives 32 fresh bits a cycle: 16 for the rounding, 10 for the spread
  draw and one for its direction.
- Each word is registered at the divider edge and applied in the cycle after the next one, through
  the divider's P latch.

## Tables

`guarsyn/gen_tables.py` solves the spread tables and writes `guarsyn/qtables.py` and
`rtl/quantizer_tables.svh`, which are committed. For each breakpoint code it runs 512 chains of a
floating-point copy of the loop with the phase held at each node, and bisects s at every node until
the mean of max(t - b, 0) is the same at every node. The common value is the largest that the
unspread loop reaches at any node. A second set of chains, with another seed, then measures both
means on 128 phases, between nodes too, and the generator stores the residual peak-to-peak.

Holding the phase still is exact in the limit of a slowly moving phase, which is where the spurs
fall inside the loop bandwidth. The residuals of the committed tables (from the generator's log,
model only):

| breakpoint b | residual of E[t] | residual of E[max(t - b, 0)] | error power |
|---|---|---|---|
| -1/8 to 5/32 | 0.00015 to 0.00018 | 0.009 to 0.011 | 0.23 |
| 3/16 to 1/2 | 0.00014 to 0.00018 | 0.012 to 0.018 | 0.23 |
| 17/32 to 3/4 | 0.00016 to 0.00019 | 0.033 to 0.043 | 0.23 |

Part of each figure is the chains' own noise (about 0.002). The hinge residual includes a narrow dip
at theta = 1/2, where a lattice point sits on the mean and the loop idles. Above b = 1/2 the
spread move often runs out of levels, and the residual triples. The pump's measured mismatch
(|beta - 1| below 0.015 at every corner) puts b near zero, where the residual is smallest.

## Checks

`tests/test_quantizer.py` holds the bit-true model and the RTL to each other cycle by cycle, and
runs the model through the pump's term for 2^20 cycles at FRAC 0x000400:

- with the designed breakpoint (3/32) at beta 1.01 and 1.5, no line at the fractional spur offsets
  stands 10 dB over the local floor;
- with the breakpoint moved by a quarter period either way, the first harmonic stands 23 dB over it;
- the noise slope of y is between 50 and 70 dB a decade.

`make quantizer-spurs FRAC=... BREAKPOINT=...` prints the same scan for any word.
