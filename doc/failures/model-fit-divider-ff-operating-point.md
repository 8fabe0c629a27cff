# Model fit: the divider deck finds no operating point at ff

The model bench's divider deck (bias block, two dividers at moduli 16 and 31, driven through a
100 Ohm source) ran for over 45 minutes of CPU at ff without ending, against 272 s at tt and 246 s
at ss. Its log shows dynamic gmin, true gmin and source stepping failing, and then the transient
operating-point search, which did not finish. The whole deck of the ten-cycle run had the same
fault at ff before it was given the blocks' own operating points.

Cause: not found. The deck has the bias block and two dividers, the same mix that the ten-cycle
run could not solve at ff from rest.

Fix: open. The loop bench's comparison with the model does not need the divider's top frequency
(the settling run's divider is phase-domain), so its block fits leave the divider deck out. The
model bench's fit at ff waits for this deck, and the model rows stand in the pending list. The
likely mend is the ten-cycle run's start: hold the divider's and the bias's nodes at their block
operating points and bound the transient search.
