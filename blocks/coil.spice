.subckt coil a b

* WINDING
Lwinding a winding 2n
Rwinding winding b 2.95  $ Q 10 at 2.4 GHz with the substrate branches

* OXIDE AND SUBSTRATE UNDER EACH END
Coxide_a a substrate_a 40f
Rsubstrate_a substrate_a 0 200
Coxide_b b substrate_b 40f
Rsubstrate_b substrate_b 0 200

.ends
