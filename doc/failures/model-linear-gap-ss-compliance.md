# Model below the linear loop at ss once the gain code reached 160 uA

In the clean-clone sign-off run of 563536c the model bench at ss printed a bandwidth 3.1 and 4.1 %
under the exact linear loop of the same file and lock point (model), for band 31 locked at 1.25 V
at N 23.4 and 24.6, where the calibration chose gain codes 12 and 13 (160 and 170 uA). The
specification's review (M5) asks for 3 %. With three gain bits the top code was 150 uA and every
case lay within 1.4 %.

Cause: the up source at those codes works near its compliance at ss above 1.25 V (cp_dc on 8a0f5e4:
code 15 gives 180.9 uA at 1.25 V against 189.4 uA at 0.85 V). The model's pump follows the fit's DC
sweep beyond the fitted points as the pump node swings above the lock point; the linear loop takes
the current at the lock point only. With the model's sources held flat beyond the fitted points
(the fitted-file comparison of `tests/test_modelbench.py`, run by hand on the ss file of 1a23344 at
N 23.4, code 12) the gap fell from 3.3 to 0.8 %.

Fix: the effect is the transistors', and the bandwidth row is met (0.864 and 0.866 MHz), so it is
named in the model pump's comments (COMPLIANCE) and in README.md, and given a test:
`tests/test_modelbench.py` runs the model with fixed codes on an ss fitted file
(`tests/cases/model_fitted_ss.params`) at code 12, band 31, 1.25 V: -3.34 % with the model's own
sources, -0.77 % with them held flat. More headroom for the up cascode at the top codes was not
tried.
