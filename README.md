# Guarsyn

Guarsyn is a fractional-N clock synthesizer IP for the PHY of a wide stacked-memory interface, on
SKY130 at 1.8 V. It makes 2.34 to 2.46 GHz from a 100 MHz reference, with a divide ratio of 23.4 to
24.6. Its quantizer keeps the ensemble means of the accumulated error and of the pump's
piecewise-linear mismatch term constant over the fractional phase, so that a mismatch between the
charge pump's up and down currents adds no fractional spur.

```
 ref_clk --> PFD --up/dn--> charge pump --> loop filter --vctrl--> LC oscillator --tank--> output buffer --> clk_out
              ^  \early                                              |   band[4:0]
              |   \                                                  v
           div_clk  +--> logic: quantizer, lock detect        divider 16..31 --half--> fcount
              ^                 |  p[3:0] (one cycle ahead)        |
              +-----------------+----------------------------------+
   bias: beta multiplier, pump reference over res_high_po, vset ladder --> every block
```

Every block is a hand-written SPICE subcircuit on the kit's devices in `blocks/`, one block a file,
with its own bench in `benches/`. The logic is SystemVerilog in `rtl/`. The quantizer has a bit-true
Python model in `guarsyn/`, and the loop bench that joins the transistors and the logic is
`guarsyn/loopbench.py`. The quantizer's design is in `doc/quantizer.md`, the review of the plan in
`doc/design_review.rst`, and each design failure met so far has a note in `doc/failures/`.

## Getting started

The project needs `signoff`, the sign-off command, on the PATH, and ngspice, Icarus Verilog and
the SKY130 kit under `PDK_ROOT`. Only a run of `signoff run signoff/guarsyn.toml` whose last line
reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

On a fresh machine, two commands do the whole set-up and run:

```
make loop CORNER=tt     # installs what is missing, then runs the closed loop on transistors at tt
make test               # the unit and known-answer tests
```

Other targets: `make loop CORNER=ss`, `make bench DECK=benches/cp_dc.spice CORNER=ff` for one block
bench, `make quantizer-spurs FRAC=0x000400` for the quantizer's spur scan, `make tables` to solve the
quantizer's tables again (about an hour), and `make signoff`. `make spurs`, `make budget`,
`make layout` and `make datasheet` stop with the pending item that they wait for.

## Results

RESULTS_TABLE

## Interfaces

The analog top `blocks/guarsyn.spice` brings out the logic's interface as pins. The logic joins it
through d_cosim in the loop bench.

| pin | direction | function |
|---|---|---|
| ref_clk | in | 100 MHz reference, CMOS |
| clk_out, clk_outb | out | complementary output, CMOS |
| bias_en | in | bias enable, active high |
| cp_en | in | pump enable; low steers both currents into the dummy branch |
| p3..p0 | in | divider word, modulus 16 + p |
| band4..band0 | in | capacitor bank code; a higher code gives a lower frequency |
| trim_up4..trim_up0 | in | up-current trim, code 16 nominal, about 1 % a step |
| gain1, gain0 | in | pump gain 0.75, 1, 1.25, 1.5 times 100 uA |
| preset1, preset0 | in | filter preset: released, vset_lo, vset_mid, vset_hi |
| fcount_en, fcount_clear | in | frequency counter window and clear |
| count11..count0 | out | frequency counter |
| div_clk | out | divided clock to the logic |
| early | out | 1 when the reference edge came first |
