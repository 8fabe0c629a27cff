# Pump DC sweep above the supply at ss

The model fit sweeps the pump node at DC beyond the usable vctrl, so that the model's sources can
follow their own compliance near the rails (`benches/pump_currents.spice`). The first version swept
from 0.05 to 1.75 V on every corner. At ss the supply is 1.71 V, so the last point lay above vdd.
The model refuses a parameter file whose outer points do not lie between 0 V and vdd, and in the
clean-clone run of `.ci/run` on commit 0be12d8 the model bench and the loop bench's model agreement
failed at ss with "pump_outer_v must lie between 0 and vdd, outside vctrl_points". tt and ff ran.
The run was stopped before its end, because it could not pass.

## Cause

The sweep's end was chosen on the tt supply. The development runs of the deck and the sign-off
bench runs before the clean-clone run were all at tt.

## Fix

The sweep ends at 1.65 V, under the lowest supply of the corners and the crossings (1.71 V), and
the fit refuses a sweep that comes within 50 mV of the corner's supply with a message that names
both. Past 1.65 V the model's up source falls linearly to zero at vdd from its ratio there (0.78 at
tt), where the tt sweep to 1.75 V gave 0.32 at 1.75 V against 0.26 on that line.
