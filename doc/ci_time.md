# CI time

CI must end within 60 minutes on a two-core machine. We measure it on a clean clone with an empty HOME, pinned to two cores:

    d=$(mktemp -d) && git clone -q . $d && cd $d && HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

`.ci/run` writes the time of each of its steps to `build/ci_times.txt`, and `signoff` prints the seconds of each of its checks.

## Measured

Run at commit a77b335, two cores (`nproc` read 2 under taskset).

| Step | Seconds | Contents |
|---|---|---|
| `make all` | 110 | the four lines below |
| `make setup` | 23 | venv from `requirements.txt`, tools on PATH |
| `make netlists` | 1 | 15 netlists |
| `make layouts` | 2 | 15 GDS in one KLayout process, the placement search included |
| `make signoff` | 79 | `signoff run signoff/primitives.toml`, of which drc 14, lvs 14, pex 16 (rc), spec 74 and faults 10 as signoff prints them |
| `make params-check` | 1 | sizing rewritten into `build/params` and compared with `cells/params` |
| `make test` | 5 | pytest (267 tests, ngspice on stand-in cells among them) and the layout check over the 15 built cells |
| Total | 116 | |

The `make all`, `make params-check` and `make test` lines come from `build/ci_times.txt` of the CI run. The four lines under `make all` come from running those targets one by one on a second clean clone of the same commit, also on two cores. signoff's own check times overlap, so they add up to more than its line. The spec line holds six benches at six corners (three of them the wiring benches, which run once) and 40 mismatch samples of each sampled row at tt. The detector quad and converter steps of the plan's budget are not built yet and not measured.
