# Test inputs

These inputs are written by the project for its own tests.

| file | what it is |
|---|---|
| model_typical.params | typed-in model parameters of a typical loop with 270 ps of PFD reset overlap and its charge table taken as current times width at that overlap, pump currents (0.4 + 0.1 code) x 100 uA for the 16 gain codes and a pump without memory (`pump_memory_ratio 0`), read by the logic bench and the model tests |
| fit_pump.log, fit_filter.log | figure lines printed by the model fit's pump deck (`benches/pump_currents.spice`) and filter deck (`guarsyn/fit.py`) at tt |
| fit_pump_missing.log, fit_filter_garbled.log | the same logs with one line removed or given a unit, by hand |
| fit_pfd_ss.log | figure lines printed by the model fit's PFD deck at ss, from the run of `scripts/early_delays.py` |
| fit_divider_bias.raw, fit_divider_rest.raw | ngspice ASCII operating points written by the divider fit's two start decks (`guarsyn/fit.py`) |
| model_fitted_tt.params | the model parameter file that `guarsyn/fit.py` wrote at tt under `signoff sim signoff/guarsyn.toml model --corner tt` on commit 1ab61d0, with the pump's outer point at 1.75 V dropped by hand when the fit's sweep was cut to 1.65 V, and with the pump's gain tables renumbered by script when the pump took a fourth gain bit: the eight fitted codes, 80 to 150 uA, became codes 4 to 11, and codes 0 to 3 and 12 to 15 are a straight-line extrapolation of those eight at each point, not a fit, and with `pump_memory_ratio 0.01698` typed in from the memory run of `scripts/pump_memory.py --corner tt` on the tree that became the commit adding it (the fit predates the memory stretch); read by the model's comparison with the linear loop |
| model_fitted_ss.params | the model parameter file that `guarsyn/fit.py` wrote at ss in a development run of the model bench (`python -m guarsyn.loopbench model --corner ss`) on the tree that became commit 1a23344, with `pump_memory_ratio 0.02002` typed in from the memory run of `scripts/pump_memory.py --corner ss` as above; read by the model's comparison with the linear loop at ss, code 12, where the up source sags above 1.25 V |
| pfdcp_tt.log | figure lines printed by the pfdcp deck (`benches/pfdcp.spice`) at tt, nominal devices, in a development run on commit 6ec223c; read by the pfdcp bench's tests |
| pfdcp_up_quarter.patch, pfdcp_arbiter_skew.patch | deliberate test bugs for the pfdcp bench's recorded failing runs (`doc/pfdcp.md`): the up side at a quarter of its current, and a skew on the arbiter's up request |
| budget_noise_two_devices.raw | an ngspice ASCII noise file of two devices, written by hand for the budget's reader and flicker split |
| budget_kicks_not_applied.patch, budget_gap_without_folded.patch | deliberate test bugs for the budget's recorded failing runs (`doc/jitter.md`) |
| vco_tail_filter_bypassed.patch | deliberate test bug of the tail filter of attempt 3 in `doc/failures/vco-tail-noise-filter.md`, which applies to commit 3d54780 only, since the filter was taken out again |
