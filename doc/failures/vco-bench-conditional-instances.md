# Oscillator bench with conditional instances stopped on a kit parameter

To run fewer oscillators for the model fit, the nine instances of `benches/vco.spice` were put
under `.if (points == 9)` and the like. With the kit's header in front, ngspice then stopped while
reading the netlist with `Undefined parameter [crdlm5]`, from the kit's MIM capacitor models. A
small deck with `.if` and no kit ran correctly.

Cause: with `.if` in the netlist, ngspice evaluates parameters while it reads the file, before the
kit's later files have defined the ones that its earlier model cards use.

Fix: no conditionals. The fixture and the measurements moved into `benches/vco_fixture.spice` and
`benches/vco_measure.spice`, and three decks place nine, three or one oscillator
(`benches/vco.spice`, `vco_taps.spice`, `vco_middle.spice`), each with its `points` parameter.
A first version of the shared measurement skipped absent points with `continue` inside an `if`
inside a `while`, and ngspice then repeated the first point without end; the loop body is now
wrapped in the `if` instead.
