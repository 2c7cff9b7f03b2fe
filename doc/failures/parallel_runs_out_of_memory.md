# Whole-macro runs killed for lack of memory

## What was seen

The first run of the pattern and access benches at all five corners, `signoff sim signoff/keirow.toml pattern access --corner tt,ss,ff,sf,fs`, started one run per core. Eleven of the fifteen ngspice processes were killed by the kernel's out-of-memory handler, and their runs ended with exit -9.

## Cause

Each kit MOSFET instance costs about 0.8 MB in ngspice, because every instance carries its own copy of its binned model (2,000 identical nfets took 1.57 GB in a scratch deck). The macro has about 3,800 devices, so one whole-macro transient holds about 3.6 GB. Eight of them at once need more than the machine's 24 GB.

## Fix

The Makefile caps the parallel runs of `signoff run` by the available memory at 4.4 GB a run as well as by the cores, which gives five runs on this machine and two on a two-core machine. The circuits and benches are unchanged.

## Run

The same `signoff sim` with `-j 5` then completed every run.
