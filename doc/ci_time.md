# CI time

CI must end within 60 minutes on a two-core machine. We measure it on a clean clone with an empty HOME, pinned to two cores:

    d=$(mktemp -d) && git clone -q . $d && cd $d && HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

`.ci/run` writes the time of each of its steps to `build/ci_times.txt`, and `signoff` prints the seconds of each of its checks.

## Measured

Run at commit 1964e9d, two cores (`nproc` read 2 under taskset).

| Step | Seconds | Contents |
|---|---|---|
| `make all` | 52 | the four lines below |
| `make setup` | 20 | venv from `requirements.txt`, tools on PATH |
| `make netlists` | 1 | two netlists |
| `make layouts` | 2 | two GDS in one KLayout process |
| `make signoff` | 29 | `signoff run signoff/primitives.toml`, of which drc 9, lvs 1, pex 1, spec 25 and faults 3 as signoff prints them |
| `make params-check` | 0 | sizing rewritten into `build/params` and compared with `cells/params` |
| `make test` | 1 | pytest (41 tests) and the layout check over both built cells |
| Total | 53 | |

The `make all`, `make params-check` and `make test` lines come from `build/ci_times.txt` of the CI run. The four lines under `make all` come from running those targets one by one on a second clean clone of the same commit, also on two cores. signoff's own check times overlap, so they add up to more than its line. The detector quad and converter steps of the plan's budget are not built yet and not measured.
