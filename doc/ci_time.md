# CI time

CI must end within 60 minutes on a two-core machine. We time it on a clean clone with an empty HOME:

    d=$(mktemp -d) && git clone -q . $d && cd $d && HOME=$(mktemp -d) CI=true bash .ci/run

`.ci/run` writes the time of each of its steps to `build/ci_times.txt`, and `signoff` prints the seconds of each of its checks.

Since issue 11 the detector quad is judged on the netlist extracted from its layout, and CI now takes far longer than 60 minutes on two cores. No corner, row or sample count was cut to shorten it.

## Measured

The clean-clone CI run at commit d892c9d ran on this machine's eight cores (`nproc` read 8), with nothing else heavy running. It was green (exit 0). The quad ended SIGNOFF PASS and the primitives SIGNOFF OPEN, because of the guard rings' `tool:` rows.

| Step | Seconds | Contents |
|---|---|---|
| `make all` | 6653 | setup, cells, and both signoff runs |
| `signoff run signoff/primitives.toml` | 77 | 42 cells: lvs 10, pex 12, drc 12, spec 25, faults 18 |
| `signoff run signoff/detector_quad.toml` | about 6590 | drc 8, lvs 1, pex 2, spec 5858, faults 717 |
| `make sizing-check` | 24 | |
| `make test` | 415 | |
| Total | 7092 | about 118 minutes on eight cores |

The quad's spec check alone is 5858 s on eight cores, about 780 core-minutes. Its faults add 717 s. On two cores the whole run would take roughly four times as long, so well over five hours. The last whole run with the quad on its schematic (commit 2a8133f, two cores) took about 27 minutes.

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
