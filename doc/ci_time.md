# CI time

CI must end within 60 minutes on a two-core machine. We measure it on a clean clone with an empty HOME, pinned to two cores:

    d=$(mktemp -d) && git clone -q . $d && cd $d && HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

`.ci/run` writes the time of each of its steps to `build/ci_times.txt`, and `signoff` prints the seconds of each of its checks.

## Measured

Run at commit c914473, two cores (`nproc` read 2 under taskset).

| Step | Seconds | Contents |
|---|---|---|
| `make all` | 83 | the four lines below |
| `make setup` | 20 | venv from `requirements.txt`, tools on PATH |
| `make netlists` | 1 | 15 netlists |
| `make layouts` | 2 | 15 GDS in one KLayout process |
| `make signoff` | 58 | `signoff run signoff/primitives.toml`, of which drc 13, lvs 9, pex 13 (rc), spec 55 and faults 4 as signoff prints them |
| `make params-check` | 0 | sizing rewritten into `build/params` and compared with `cells/params` |
| `make test` | 2 | pytest (174 tests, ngspice on stand-in cells among them) and the layout check over the 15 built cells |
| Total | 85 | |

The `make all`, `make params-check` and `make test` lines come from `build/ci_times.txt` of the CI run. The four lines under `make all` come from running those targets one by one on a second clean clone of the same commit, also on two cores. signoff's own check times overlap, so they add up to more than its line. The spec line holds four benches at six corners and 40 mismatch samples of each at tt. The detector quad and converter steps of the plan's budget are not built yet and not measured.
