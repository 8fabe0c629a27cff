# pfdcp bench: pump kink from mid-rail pulse widths

The first deck took the pump's kink as the phase error at which the up switch's gate pulse (upb low)
and the down switch's (dn high) are equally wide at mid-rail. At tt the upb pulse was 37 ps wider at
zero phase error, because the PFD lets the complement outputs lag the true ones by design, so the
kink read -37 ps, which says nothing about the pump.

The kink is now taken from the reset's delay after the later edge at the up output, 30 ps to either
side of zero: the kink is where the reset would follow either edge at once. That delay still falls
as the lead grows (about 562.6, 559 and 557.5 ps at 30, 60 and 150 ps in development runs at tt),
and the kink read with leads of 60 and 150 ps came out at +1.3 and -1.3 ps against -0.1 ps at 30 ps, so the arbiter's offset against the kink is good
to about that.
