# Model: preset taps read as 0 V

The loop filter model held vctrl near 0 V whenever a preset was selected, although the preset
resistance and the tap voltages in the parameter file were right.

## Cause

The taps were loaded with one assignment pattern whose elements were parameter look-ups
(`vset = '{0.0, param_scalar(...), ...}`). Verilator 5.046 emitted the element assignments but
not the function calls, so every tap kept its reset value of 0 V.

## Fix

Each tap is assigned in its own statement. No other assignment pattern in the model holds a
function call.
