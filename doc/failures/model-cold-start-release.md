# Model: cold start with the real logic falls out of range at the preset release

A cold start of the model around rtl/guarsyn_logic.sv on the typical test case
(`tests/cases/model_typical.params`, ratio 24.0) runs through band search and gain calibration to
band 14, gain 2, and releases the preset at cycle 5960. Within three reference cycles vctrl falls
from 0.85 V to 0.27 V and the pump node goes below 0 V, which the filter model's assertion stops.

## Cause

Not found yet. In the records before the release the divider edge is 1.5 ns after the reference
edge, which should give up pulses, but the arbiter output reads late and vctrl falls by about the
charge of a 1.5 ns pulse of the wrong sign. The same model with the test stand-in logic and a
divider edge 1 ns late raises vctrl as it should (`test_fixed_codes_phase_error_sign`), so the
difference lies between the real logic's outputs around the release and the PFD and pump models.

## Fix

Open. `test_cold_start_real_logic` stays in as an expected failure until the cause is found.
