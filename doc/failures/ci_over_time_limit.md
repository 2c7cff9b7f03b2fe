# CI stopped at its time limit after the weak-write array row

## What was seen

CI stopped the run of 1201e42 at its 120-minute limit while the planted faults were rerunning, so that submission did not land. On this machine the same commit's spec check on signoff/keirow.toml passed all 21 rows in 5689 s, and its faults were still running when the session ended.

## Cause

The project row weak_write_array added four whole-macro runs with mismatch on every device. Each took 14 to 19 minutes, and they started last, after the model runs, so they lengthened the run by about 21 minutes.

Most of such a run is spent before the transient starts. In three copies of the ss sample's deck, cut to 1 ns and run in plain ngspice outside signoff with `rusage all`, ngspice spent 613 to 713 s expanding subcircuits and parameters and 157 to 177 s parsing, against 44.9 and 27.6 s in a tt access run without mismatch. The weak-write bench's deck of 1462 devices with mismatch took 43 s to expand, so the time grows about as the square of the deck's size. The maximum step does not matter much. Whole copies of the deck ran in 15.9 minutes at a 200 ps step and in 16.8 minutes at 100 ps, two at a time, against 13.8 to 19.1 minutes at 50 ps in the CI run, and bypass did not shorten it either. The operating point took 86 s with the stored words' initial conditions and 10 s without them.

Memory set the pace of the rest. A whole-macro run reserves 19 of the machine's 86 memory units, so four run at once. With five runs at a time, the fifth waited for memory in its slot, and the 455 small sense, SNM and weak-write samples only started after the access runs. The pattern run at sf waited 15 minutes and then ran 28, and at 43.2 minutes it came within two of its 45-minute time-out.

## Fix

- `make test` starts half again as many runs as there are cores, twelve on this machine. Whole-macro runs still wait for memory, but the small samples now fill the cores beside them.
- The pattern, access and model benches may take 90 minutes, since their time-out counts the wait for memory as well as the run.

The circuits, the benches' decks and every limit are unchanged.

## Run

`.ci/run` in a fresh clone of 10cda05 with an empty HOME on eight cores of this machine, with a copy of the shared folder beside it and nothing else running, exited 0 after 92.0 minutes. signoff/keirow.toml passed its 21 rows in 4499 s, against 5689 s for 1201e42, and caught its three planted faults in 920 s, with every figure as in the run of 1201e42. Counted with its wait for memory, the longest pattern run took 37.8 minutes and the longest access run 36.6, within their 90-minute time-out.
