# Whole-macro runs killed for lack of memory

## What was seen

The first run of the pattern and access benches at all five corners, `signoff sim signoff/keirow.toml pattern access --corner tt,ss,ff,sf,fs`, started one run per core. Eleven of the fifteen ngspice processes were killed by the kernel's out-of-memory handler, and their runs ended with exit -9.

## Cause

Each kit MOSFET instance costs about 0.8 MB in ngspice, because every instance carries its own copy of its binned model (2,000 identical nfets took 1.57 GB in a scratch deck). The macro has about 3,800 devices, so one whole-macro transient holds about 3.6 GB. Eight of them at once need more than the machine's 24 GB.

## Fix

The Makefile caps the parallel runs of `signoff run` by the available memory at 4.4 GB a run as well as by the cores, which gives five runs on this machine and two on a two-core machine. The circuits and benches are unchanged.

## Run

The same `signoff sim` with `-j 5` then completed every run.

## Second occurrence, in CI

The model bench arrived after the fix above, and CI's signoff run then lost its access run at tt with exit -9, so model_agreement had no value at tt and the planted model fault could not be judged. The model bench runs its block deck beside its access run, and the pair peaked at 5.29 GB at tt (`signoff sim signoff/keirow.toml model --corner tt`), over the 4.4 GB a parallel run was given. How many runs CI's machine started at once was not printed, so which runs shared its memory is not known.

The cap on parallel runs only guessed at what each run holds. Every ngspice run now reserves its own share first. keirow/memory.py counts the kit devices in the deck once its subcircuits are expanded, allows 0.9 MB for each and 200 MB more, and holds that many 256 MB units of the machine's memory, less 2 GB, through file locks in the temporary folder, while ngspice runs. A run that finds too few units free waits for them. The planted faults' copies draw on the same units. The pattern deck (5007 devices) reserves 4.7 GB against the 4.11 GB it was measured to hold, and the weak-write deck (1430 devices) 1.5 GB against 1.19 GB.
