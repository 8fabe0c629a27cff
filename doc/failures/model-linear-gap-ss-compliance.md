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

Fix: none yet. The bandwidth row is met (0.864 and 0.866 MHz). The effect is the transistors', so
the mend is to name it in the model's comments and give it a test, or to give the up cascode more
headroom at the top codes. It stays pending as `review_m5`.
