# Parallel runs raced on .spiceinit

`step` and `cal_pass` start two ngspice runs in one folder, and every run wrote the folder's `.spiceinit` as it started. ngspice reads that file when it starts, so a run could read it while the other run's writer had just truncated it. One run of a mismatch sample at the fast corner then loaded no OSDI model, stopped with "Unknown model type psp103va", and failed the bench, whatever the circuit did.

The file is now written once for each folder before any run in it starts, under another name and renamed into place, and left alone when it already holds the same text. `tests/test_parallel_runs.py` starts four runs at once in one folder and checks that each one loaded the models and drew current through its transistor.
