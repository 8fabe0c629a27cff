# Settling deck's divider started at modulus 16

When the settling deck moved into benches/loop_settling.spice, the start bits of its four
modulus flops were first written as expressions of a parameter nint, for example
`ic={floor((nint-16)/8)-2*floor((nint-16)/16)}`. A 0.5 us development run of the new deck beside
the old one at tt put the first divider edge at 3.4 ns instead of 5.1 ns, and the modulus bits
read 0000: every flop had started at 0, so the divider began at modulus 16 instead of 24.

Cause: ngspice's event-driven flop (d_dff) read the result of each expression as 0. A plain
parameter (`ic={start3}` with `start3=1`) was read correctly, as a three-flop test deck showed.

Fix: the deck takes the four start bits as plain integer parameters (start3 to start0), which
the loop bench sets from NINT; tests/test_settling.py checks that they add up to NINT. The same
0.5 us run then matched the old deck within 7 ps on every divider edge.
