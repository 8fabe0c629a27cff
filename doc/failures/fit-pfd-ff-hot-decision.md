# The fit's PFD deck stops at ff_hot

The model bench cannot be fitted at the ff_hot crossing (ff, 1.71 V, 105 C). The PFD deck of the
fit (`fit.pfd_deck`, run by hand at ff_hot on 535e007 and on aa1ea15) stops in its decision runs:
with a lead of 3 ps, early already holds the opposite of the first pair's decision before the
second pair, so the measure of the decision delay fails and the fit raises an error.

Cause: not found. The PFD before the longer reset overlap (aa1ea15) stops at the same place, so
the overlap did not cause it. A lead of 3 ps may lie inside the arbiter's offset at that crossing,
which has not been measured there.

Fix: none yet. The middle tap's charge deck at ff_hot was run with the overlap taken from
pfd_pulse instead (doc/crossings.md). It stays pending as `crossing_ff_hot_pfd_fit`.
