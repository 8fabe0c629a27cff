# Jitter: the bias block's noise through the oscillator's pushing

The jitter row asks for at most 2.0 ps rms from 10 kHz to 50 MHz. The first budget of the schematic
gives 8.18, 7.65 and 9.18 ps at tt, ss and ff, and all but about 1 ps of it is one line: the noise of
the bias block's ib_vco current, multiplied by the oscillator's 60:1 tail mirror and turned into
frequency by the oscillator's pushing. Every figure here is an estimate from simulated sensitivities
and device noise (`doc/jitter.md`), from the schematic, in the model bench of commit b2f8153 under
sign-off's header (`signoff sim signoff/guarsyn.toml model --corner C`) unless it names another run.

## What was measured

- The oscillator's pushing, at the lock band and vctrl with the loads of the oscillator bench: two
  oscillators in one transient deck with bias currents of 50 and 50.5 uA, 200 steps a cycle, the
  period read over their last 40 cycles (`benches/vco_isf.spice` with `kick_c=0 ib_step=0.5u`). The
  frequency falls by 1.90, 1.70 and 2.17 MHz per uA of bias at tt, ss and ff, about 400 ppm for 1 %
  of the tail current. A first run of the same pair from a scratch copy of the deck, in plain
  ngspice at tt, gave -0.963 MHz for the 0.5 uA step.
- The ib_vco current noise of the bias block, .noise into a bench receiver
  (`benches/noise_pump.spice`): 44.6 pA/sqrt(Hz) at 100 kHz at tt, and 32 at 1 MHz in the plain
  ngspice run of 0209578 (`make budget CORNER=tt`), about 6e-7 of the 50 uA a root hertz. Most of it
  is the beta multiplier's core, mirrored five times into ib_vco: in that run XM1 gives 55 % of the
  power at 1 MHz, XM3 and XM4 12 % each, XM2 and Rb 9 % each.

The product is about 60 Hz/sqrt(Hz) of frequency noise at 1 MHz, -87 dBc/Hz of free-running phase
noise there, and the loop, whose bandwidth is near 1 MHz, passes it with its peaking. Through the
loop it gives 8.12, 7.59 and 9.09 ps at tt, ss and ff. The oscillator's own devices, read through
the kick route, give -115.5 dBc/Hz at 1 MHz and 0.42 ps at tt.

The kick route alone had put the same source at 2.60 ps at tt (`vco_bias_isf_ps`). Its mean
sensitivity, read 11 cycles after each kick, is about half of the measured pushing, and it took the
bias current's low-frequency white noise at the carrier, where the mirror has filtered it away.

A scratch deck of the tail mirror alone, fed by the bias block (plain ngspice at tt, not kept), gives
3.13 mA of tail current and 2.63 nA/sqrt(Hz) of its noise at 100 kHz from the bias block, 59 times
the ib_vco figure, against 0.34 from the mirror's diode XMPB and 0.05 from XMPT.

## Cause

The tail mirror copies ib_vco 60 times into the tank with no filtering below the pole of its own gate
capacitance, about 10 MHz, so the bias block's noise reaches the tail in full over the whole band
that the loop passes, and the oscillator converts tail current into frequency at 32 MHz per mA.

## Fix, not made here

The oscillator and the bias are outside this part of the work, so nothing was changed. The levers,
each for the designer of that block to size and check against the oscillator bench:

- a low-pass between the mirror's diode and the tail gate with its corner well inside the loop's
  reach: the loop takes 56 dB off oscillator noise at 10 kHz and 18 dB at 100 kHz at tt, so a corner
  near 10 kHz would do, for example about 2 MOhm of res_high_po with the tail gate's capacitance and
  XCT (roughly 9 pF, an estimate from the device areas);
- less pushing, from the varactor's bias against the tank's common mode and amplitude;
- a quieter ib_vco (longer and wider core devices, less mirror gain from the core).

Best figure so far: 8.18, 7.65 and 9.18 ps at tt, ss and ff (model loop, schematic noise); 0.99,
0.97 and 1.29 ps with this line removed. The row stays open (pending `guarsyn:spec:jitter`).
