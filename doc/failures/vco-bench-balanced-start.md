# One bench oscillator held its balanced operating point

In benches/vco.spice at ss, band 0, the oscillator at 1.15 V of control stayed at a 1e-14 V swing for 150 ns while the other eight copies reached full swing within 20 ns. The circuit was the same in all nine; the simulator simply started that copy from an exactly balanced operating point with no differential residue to grow from, because devices in a transient run make no noise.

Each oscillator in the bench now gets a 1 fC current pulse into tankp at 0.1 ns in place of device noise. The kick is about 1 mV on the tank, which is small-signal, so the bench still shows that the oscillator grows from rest by itself. The operating point is still taken from DC with no initial condition.
