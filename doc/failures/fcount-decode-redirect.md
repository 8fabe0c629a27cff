# Counter bench read a count of zero

A shortened copy of the counter testbench (20 edges, tt) printed a count of 0 at both frequencies against 20 expected, and the log held "RHS invalid" errors on the decode line. The decode compared each bit with `>`, which the ngspice control language takes as an output redirection inside `let`, so every bit was dropped and the sum stayed at its initial value. The comparisons now use `gt` and `lt`, and the same run then read 20 at both frequencies. Note that rundeck.py still flags such a log as failed, so the error did not pass silently.
