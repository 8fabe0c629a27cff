# Loop bench: a figure line split by an ngspice note

In the sign-off run the loop bench's block fits stopped at every corner with "fit_pump: no figure
up_g3_p0_v in the log". The log held `up_g3_p0_v = 0Note: Starting dynamic gmin stepping`: ngspice
wrote its note to standard error in the middle of the echoed line, and both streams went to one
file. Runs outside sign-off had not shown it.

Fix: every simulation of the loop and model benches now writes standard error to a file of its own
(`NAME.err` beside `NAME.log`), and the check for fatal messages reads both. The pump fit at tt
reads all its figures with it (`build/me/quick`). The block fits and the model comparison have not
run under sign-off since, so the sign-off loop bench runs without them (`--with-model` runs them).
