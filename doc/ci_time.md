# CI time

CI must end within 60 minutes on a two-core machine. We measure it on a clean clone with an empty HOME, pinned to two cores:

    d=$(mktemp -d) && git clone -q . $d && cd $d && HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

`.ci/run` writes the time of each of its steps to `build/ci_times.txt`, and `signoff` prints the seconds of each of its checks.

## Measured

Run at commit 2a8133f, two cores (`nproc` read 2 under taskset).

| Step | Seconds | Contents |
|---|---|---|
| `make all` | 1343 | the four lines below |
| `make setup` | 31 | venv from `requirements.txt`, `pip install -e .`, tools on PATH |
| `make cells` | 5 | 46 netlists and 45 GDS in one process (15 library cells, 2 examples, 28 descriptions just inside each rule, and the detector quad's netlist), the placement search included |
| `signoff run signoff/primitives.toml` | 107 | 42 cells: drc, lvs, pex (rc), spec and faults |
| `signoff run signoff/detector_quad.toml` | 1215 | the quad's seven benches on the schematic at six corners, 240 mismatch runs, the replica fault |
| `make sizing-check` | 14 | the detector quad's sizing from the kit's models at six corners, compared with `blocks/detector_quad.json` |
| `make test` | 248 | pytest (565 tests and 2 listed misses, ngspice on the schematic quad and on stand-ins, KLayout's own Python) and the layout check over the 45 built cells |
| Total | 1605 | about 27 minutes |

The `make all`, `make sizing-check` and `make test` lines come from `build/ci_times.txt` of the CI run. The four lines under `make all` come from running those steps one by one on a second clean clone of the same commit, pinned to two other cores at the same time. At that commit six tests of the detector document failed at once, because their `run.log` fixtures had not been committed (`.gitignore` hides `*.log`); they were added in the next commit, so the test line is short by their run time, under a second.

The detector quad's benches, as signoff ran them at tt on one core while other runs shared the machine (`benches/studies/detector_window` and the benches' own measurements):

| Bench | Seconds a corner |
|---|---|
| `op`, `sparam`, `video`, `noise` | under 1.1 each |
| `response` | 15 to 20 |
| `power` | 108 to 122 |
| `mismatch` | 6.1 a sample, 238 to 250 for 40 |

The mismatch runs (six corners of 40 samples) are two thirds of the quad's time. The quad's benches run on the schematic, and their times after extraction, with the layout, are not measured yet (D3, D21). The converter's steps are not built yet and not measured, so about 33 minutes of the hour are left for the extracted quad and the converter.
