# Plot inputs

These files are made-up inputs for `tests/test_plots.py`, shaped like the files that a signoff run leaves.
None of their numbers is a simulation result, so a picture drawn from them must never be committed.
The test copies them into a run folder, `ac.txt` and `psr.txt` as `ac.dat` and `psr.dat`, and reuses them and the two threshold logs at every corner.
`trim_curve.log` steps 0.75 nA a code from 12.5 nA at code 0, so code 31 reads 35.75 nA.
