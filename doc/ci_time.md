# CI time

CI must end within 60 minutes on a two-core machine. We time it on a clean clone with an empty HOME, pinned to two cores:

    d=$(mktemp -d) && git clone -q . $d && cd $d && HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

`.ci/run` writes the time of each of its steps to `build/ci_times.txt`, and `signoff` prints the seconds of each of its checks.

## Measured

The clean-clone CI run at commit c13e0ab, the quad with its isolation, ran pinned to cores 0 and 1 (`nproc` read 2) while other work ran beside it, most of it pinned to the other six cores. It was green in 51 minutes 7 seconds of wall time (`real` 3067 s, `user` 5452 s). The quad ended SIGNOFF PASS and the primitives SIGNOFF OPEN, because of the guard rings' `tool:` rows. The two runs before it, at f2b5333 and c462775, had the quad without its isolation.

| Step | c13e0ab (s) | f2b5333 (s) | c462775 (s) | Contents |
|---|---|---|---|---|
| `make all` | 2537 | 2531 | 2437 | setup, cells, and both signoff runs |
| `make sizing-check` | 30 | 30 | 38 | |
| `make test` | 500 | 447 | 501 | pytest, then the layout check |
| Total | 3067 | 3008 | 2976 | 51.1, 50.1 and 49.6 minutes on two cores |

`signoff` printed these seconds for its checks. Its checks run side by side, so their seconds add up to more than the wall time of `make all`, and the part of `make all` that setup and the cell build take was not timed on its own.

| Configuration, commit | drc | lvs | pex | spec | faults |
|---|---|---|---|---|---|
| `signoff/primitives.toml`, c13e0ab | 27 | 45 | 57 | 125 | 29 |
| `signoff/detector_quad.toml`, c13e0ab | 16 | 1 | 7 | 2140 | 193 |
| `signoff/primitives.toml`, f2b5333 | 21 | 36 | 46 | 105 | 26 |
| `signoff/detector_quad.toml`, f2b5333 | 12 | 1 | 5 | 2180 | 185 |
| `signoff/primitives.toml`, c462775 | 22 | 33 | 43 | 97 | 25 |
| `signoff/detector_quad.toml`, c462775 | 9 | 1 | 6 | 2071 | 212 |

The isolation bench is the quad's smallest share. One run is two `.ac` points for each input, about 1 s of one core on the extracted quad (3.3 s of wall time with `signoff sim`, which extracts first), and CI makes 18 of them: 6 for the two rows and 6 for each of the faults `drain_order_crosstalk` and `vb_undecoupled_coupling`, each fault after a build and an extraction of its own. Together that is about a minute of the 51. The shields first made the mismatch bench about 1.7 times dearer. They are now joined to VSS at one via, and the mismatch bench runs at trtol 30 (design review R18-1), so a mismatch run at ss_hot_low takes 3847 steps against 4012 before the isolation, and the response run 11,492 against 11,233.

## What each bench of the quad costs

`benches/studies/detector_cost/run.sh` costs every bench of `signoff/detector_quad.toml` in seconds of one core, from one run of each bench at tt and at ss_hot_low on the extracted netlist, times the runs that a sign-off makes (its rows' corners and samples, and each fault's row again). The figures below are from its run on the quad of commit c462775 (`benches/studies/detector_cost/README.md`, "After the redesign"), not from the CI run itself.

| Bench | One run, tt / ss_hot_low (s) | Runs in CI | Core-seconds in CI |
|---|---|---|---|
| `response` (56 ns) | 36.0 / 34.4 | 12 (6 rows, 6 for the fault replica_shorted) | 413 to 432 |
| `power` (8 levels of 50 ns) | 206 / 208 | 6 | 1,233 to 1,246 |
| `mismatch` (26 ns a sample) | 12.9 / 11.8 | 240 | 2,839 to 3,108 |
| `op` | 0.37 / 0.36 | 6 | 2.2 |
| `sparam` | 0.36 / 0.35 | 12 (6 rows, 6 for the fault termination_halved_s11) | 4.2 to 4.3 |
| `video` | 6.96 / 6.54 | 6 | 39 to 42 |
| `noise` | 0.54 / 0.53 | 6 | 3.2 |
| All | | | 4,534 to 4,838, 38 to 40 minutes on two cores |

The quad's spec and faults took 2071 s and 212 s of wall time in the CI run at c462775 (38 minutes) and 2180 s and 185 s at f2b5333 (39 minutes), which agrees with the study's 38 to 40.

## Against the plan's budget

The plan budgets CI in wall minutes on two pinned cores (architecture, Verification; design review D30). The measured column is read from the two tables above; the steps that the run did not time on their own are marked so.

| Step | Budget (min) | Measured (min) | Basis |
|---|---|---|---|
| setup, cells, pytest, layout check | 12 | 7.5 to 8.4 for pytest and the layout check; setup and cells not timed on their own | `make test` 447 to 501 s |
| primitives sign-off | 3 | at most 3.7 to 4.7 | the sum of its checks' seconds, which overlap |
| detector_quad: DRC, LVS, PEX, small-signal and isolation benches | 4 | 0.4 for DRC, LVS and PEX; the small-signal benches about 0.4, the isolation bench and its faults about 1 | signoff's seconds; the study's core-seconds over two cores |
| detector_quad: response, power and faults at 6 corners | 10 | 14 | the study: 413 to 432 and 1,233 to 1,246 core-seconds over two cores |
| detector_quad: mismatch, 40 samples at 6 corners | 15 | 24 to 26 | the study: 2,839 to 3,108 core-seconds over two cores |
| flash_adc (0.4), short form | 12 | not built | |
| Total | 56 | 49.6 to 51.1 without the converter | the three CI runs |

The whole run is within 60 minutes today, but two of the quad's lines are past their budget. A mismatch run costs 11.8 to 12.9 s of one core, where the budget allows about 7.5 s, and the power bench's 400 ns a corner is the largest single run. With the converter's 12 minutes added, CI would take about 63 minutes on two cores, past the limit. The step cost of the extracted quad is the lever: it is 3.1 to 3.3 times the schematic's, where the plan aims at 1.5 times (design review R17-5). This is a listed miss, and the converter's milestone must find its time in the design and the benches, never by cutting a corner, a row or a sample.

## Before issue 17

The clean-clone CI run at commit d892c9d, with the quad before its redesign, ran on this machine's eight cores and took 7092 s, about 118 minutes, of which the quad's spec check was 5858 s and its faults 717 s. The cost study at commit 10df213 put the quad's benches at 582 to 626 minutes on two cores, from a step cost of 1.0 to 1.3 s of one core per simulated ns and windows of 161 to 290 ns (`benches/studies/detector_cost/README.md`, "Before the redesign"). The redesign of issue 17 brought CI under the limit by a faster detected path and a leaner extracted netlist (design review D27 to D31), not by any cut in corners, rows or samples.
