# CI time

CI must end within 60 minutes on a two-core machine. We measure it on a clean clone with an empty HOME, pinned to two cores:

    d=$(mktemp -d) && git clone -q . $d && cd $d && HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

`.ci/run` writes the time of each of its steps to `build/ci_times.txt`, and `signoff` prints the seconds of each of its checks.

## Measured

Run at commit a671bf1, two cores (`nproc` read 2 under taskset).

| Step | Seconds | Contents |
|---|---|---|
| `make all` | 138 | the three lines below |
| `make setup` | 24 | venv from `requirements.txt`, `pip install -e .`, tools on PATH |
| `make cells` | 4 | 45 netlists and GDS in one process (15 library cells, 2 examples, 28 descriptions just inside each rule), the placement search included |
| `make signoff` | 103 | `signoff run signoff/primitives.toml` over 42 cells, of which drc 16, lvs 28, pex 36 (rc), spec 82 and faults 20 as signoff prints them |
| `make test` | 27 | pytest (392 tests and 2 listed misses, ngspice on stand-in cells and KLayout's own Python among them) and the layout check over the 45 built cells |
| Total | 165 | |

The `make all` and `make test` lines come from `build/ci_times.txt` of the CI run. The three lines under `make all` come from running those targets one by one on a second clean clone of the same commit, also on two cores. signoff's own check times overlap, so they add up to more than its line. The spec line holds seven benches at six corners (four of them the wiring benches, which run once) and 40 mismatch samples of each sampled row at tt. The detector quad and converter steps of the plan's budget are not built yet and not measured.
