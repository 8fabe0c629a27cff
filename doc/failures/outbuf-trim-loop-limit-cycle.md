# Output buffer: trim loop oscillates at higher gain

With the trim amplifier's tail doubled, or with the 50 kOhm feedback resistor of the self-biased inverter doubled, the buffer bench failed at ss. The duty cycle of clk_out swung between 24 and 96 % from one 2 ns window to the next, a limit cycle of about 6 ns.

The sense filter and the restore node gave two poles a few nanoseconds apart, and the higher loop gain left too little phase margin.

The loop keeps the 24 uA tail and the 50 kOhm resistor, and the sense capacitor was raised from 0.2 to 0.4 pF so that the filter pole dominates. Ringing has died out by about 25 ns at every corner, and the bench starts its count at 30 ns.
