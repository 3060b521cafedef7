# CI time

CI must end within 60 minutes on a two-core machine. We time it on a clean clone with an empty HOME:

    d=$(mktemp -d) && git clone -q . $d && cd $d && HOME=$(mktemp -d) CI=true bash .ci/run

`.ci/run` writes the time of each of its steps to `build/ci_times.txt`, and `signoff` prints the seconds of each of its checks.

Since issue 11 the detector quad is judged on the netlist extracted from its layout, and CI now takes far longer than 60 minutes on two cores. No corner, row or sample count was cut to shorten it.

## Measured

No CI run has finished since the quad was laid out. The last whole run, at commit 2a8133f on two cores with the quad on its schematic, took about 27 minutes.

A clean-clone CI run at commit 592c771 on this machine's eight cores (`nproc` read 8), unpinned, started at the same time as two other jobs (the schematic runs for the detector's document and the settled runs of its window study). It got this far:

| Step | Seconds | Contents |
|---|---|---|
| `signoff run signoff/primitives.toml` | 71 | 42 cells: drc 12, lvs 8, pex 11 (rc), spec 25, faults 15 |
| `signoff run signoff/detector_quad.toml`: drc, lvs, pex | 7, 1, 2 | the laid-out quad |
| `signoff run signoff/detector_quad.toml`: spec | did not finish | every `power` run was stopped by signoff's limit of 30 minutes a run, because the cores were shared |

The power bench now has `minutes = 90` (commit 61e60a1), which this run did not have. An earlier run at commit fbbde8e lost its power runs too, at a time when each power run kept all of the extracted quad's nodes and took gigabytes a corner (the decks now `save` only OUT and REF); whether memory or the time limit stopped those was not found. `make sizing-check` and `make test` did not run in this CI attempt.

## What the extracted quad costs

Magic's rc extraction (no simplification) gives the quad about 1700 resistors and 1700 capacitors, and every MOS finger is a device of its own. With `klu rshunt=1e12` in the transient decks, one core simulates the extracted quad at about 0.6 to 0.7 s per simulated ns, against 0.15 to 0.2 s/ns for the schematic (the response bench at tt: 90.6 s against 24.4 s for 150 ns, and one mismatch run of 55 ns 40.5 s against 10.5 s, in the layout review's measurements; 10.8 s against 2.9 s for 15 ns in ours with four runs at once). Without KLU it was 2.6 s/ns, and with the rings' first contact density (two rows at 0.36 um) 6 s/ns.

The extracted quad also settles about twice as slowly as its schematic (design review L16), so the windows grew: the response to 290 ns, each of the eight power levels to 280 ns, and each mismatch run to 161 ns (D17). The transient benches then simulate, at six corners:

| Bench | Simulated ns | One core at 0.65 s/ns (minutes) |
|---|---|---|
| `response` | 6 x 290 = 1740 | 19 |
| `power` | 6 x 2245 = 13470 | 146 |
| `mismatch` | 240 x 161 = 38640 | 419 |
| `replica_shorted` fault (the response row again) | up to 1740 | up to 19 |
| `op`, `sparam`, `video`, `noise` | small-signal | under 1 |

That is about 600 minutes of one core for the quad's transients, so about 300 minutes on two cores, and with the converter's share budgeted as the plan has it (about 13 minutes on two cores) and the rest of CI (about 10 minutes), about five and a half hours. The limit is 60 minutes.

What would bring it back under the limit is a faster video pole, so that all three windows shrink together: less wiring capacitance on the drains (about 65 fF now, from buses that span every row and channel tracks 0.8 um apart) or more follower current within the current row's margin (18.1 uA of 25 uA at ff_hot_high). Neither is built. The mismatch runs are two thirds of the cost, and their window is already the shortest that D17 allows on the extracted quad.
