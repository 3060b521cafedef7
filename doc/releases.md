# Releases

A milestone is done when `signoff run --release` passes on its configurations, and a tag is cut only when `signoff/pending` holds no row but out-of-reach rows. No tag has been cut.

## Milestone 0.1, primitives

| Command | Commit | Verdict |
|---|---|---|
| `signoff run --release signoff/primitives.toml` | c914473 | SIGNOFF FAIL, failed: lvs |
| `signoff run --release signoff/primitives.toml` | 1cd589d | SIGNOFF FAIL, failed: lvs |

The second run followed the repair of the primitives (balanced pair wiring, spread mirrors, compact capacitor arrays, wider rings) and failed the same way, with the same three ring cells. Every other check of both runs passed: lock, drc and pex of all 15 cells, every binding row at its corners and samples (14 in the first run, 20 with the wiring rows in the second), and every fault (two, then three). lvs passed 12 of the 15 cells and failed the three guard ring cells, because signoff's lvs stops on a schematic that holds no device, and a ring cell holds none since its taps are wires. They stand in `signoff/pending` as `tool:` rows, with our layout check of the closed ring on VSS in their place. A `tool:` row can't stand at a release, so milestone 0.1 stays open until signoff can judge a cell without devices. The rows of the detector quad and the converter hold the tag back in any case.
