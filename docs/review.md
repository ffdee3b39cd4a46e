# dolmen-clock: review table

The faults found in the plan by the design review of the plan (R1 to R9, as that document numbers
them) and the cases of the second review of the plan (S1, S2), each with the test or run in this
project that would fail if the fault came back, and its result. "Not built yet" names the part
that will carry the test; those parts stand on signoff/pending.

| fault | what | test or run in the project | result |
|---|---|---|---|
| R1 | pumps run during band search | @R1@ | @R1R@ |
| R2 | tap buffers slice the ring at vdd/2 | @R2@ | @R2R@ |
| R3 | the mid-rail node had no driver | @R3@ | @R3R@ |
| R4 | coarse pump mismatch sets the static phase offset | @R4@ | @R4R@ |
| R5 | fine path's linear window smaller than the kick | @R5@ | @R5R@ |
| R6 | range and bandwidth move with the bias headroom | @R6@ | @R6R@ |
| R7 | phase margin without the sampling lag | @R7@ | @R7R@ |
| R8 | supply ripple reaches the ring | @R8@ | @R8R@ |
| R9 | lock declared on a +-1 count window | @R9@ | @R9R@ |
| S1 | the lock detector cannot see fdiv leading refb | @S1@ | @S1R@ |
| S2 | the four-stage ring can power up latched | @S2@ | @S2R@ |
