# modcellkit

modcellkit is a library of analog layout primitives, and the blocks built from them, on the IHP SG13G2 1.2 V CMOS process. The primitives (common-centroid pairs, mirrors with dummies, resistor and capacitor arrays, guard rings) feed a 5 GHz square-law detector quad and a 4-bit flash converter for a CMOS-only six-port receiver.

Every cell is generated from code. Sizes live in one parameter file per cell (`cells/params/CELL.json`, written by `modcellkit/sizing`). The circuits are Hdl21 generators (`modcellkit/circuits`) that write the schematic netlist, and the layouts are klayout.db scripts (`modcellkit/layout`) that place the kit's SG13_dev PCells and draw the wiring. Both read the same parameter file, so schematic and layout cannot drift apart.

## Fresh machine

    make all     # builds every netlist and layout and signs each design off
    make test    # runs the tests, then the layout check over every built cell

`make all` first creates `.venv-hdl21`, a Python 3.11 venv of its own with ihp-hdl21 and the other pinned packages of `requirements.txt`. Every target sets `PDK=ihp-sg13g2`, because the machine's default kit is sky130A.

The last line of `make all` reads `SIGNOFF OPEN primitives (not signed off)`, and that is the expected end today. signoff's lvs stops on a schematic that holds no device, and the three guard ring cells hold none because their taps are wires, so those three lvs items stand in `signoff/pending` as `tool:` rows with our layout check of the closed ring in their place. Every other check passes. OPEN exits 0, while FAIL or ERROR (a check failing that no pending row covers) stops `make all` with an error.

## Tools

The flow needs KLayout, ngspice, Magic, Netgen and `signoff` on PATH, and the IHP kit under `$PDK_ROOT`.

`signoff` is the project's sign-off. `make signoff` runs `signoff run signoff/NAME.toml` for each design, and a design is signed off only when the last line of that run reads SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the one list of what is not met or not built yet. The specification's corners and rows are the locked `signoff/*.limits.toml` files, which must stay byte-equal to the specification.

## Cells

| Cell | Structure | Ports |
|---|---|---|
| pair_small | NMOS pair, units ABBABAAB, finger 0.5 um, L 0.5 um, 8 fingers a device | DA, DB, GA, GB, S, VSS |
| pair_medium | NMOS pair, units ABBABAAB, finger 2 um, L 1 um, 8 fingers a device | DA, DB, GA, GB, S, VSS |
| pair_large | PMOS pair in an ntap ring, units ABBABAAB, finger 1 um, L 0.5 um, 8 fingers a device | DA, DB, GA, GB, S, VDD, VSS |
| mirror_small | NMOS 1:1, finger 0.5 um, L 1 um, 8 fingers a device | IREF, IOUT1, VSS |
| mirror_medium | NMOS 1:2, finger 1 um, L 2 um, 8 reference fingers | IREF, IOUT1, VSS |
| mirror_large | NMOS 1:1:1:1:1, finger 0.5 um, L 2 um, 8 fingers a device | IREF, IOUT1 to IOUT4, VSS |
| resistor_array_small | rppd A B B A, segments 2 um x 10 um, two a resistor | A1, A2, B1, B2, VSS |
| resistor_array_medium | rhigh A B B A, segments 1 um x 10 um, two a resistor | A1, A2, B1, B2, VSS |
| resistor_array_large | rppd ladder of 16 segments 2 um x 8 um, every tap a port | T0 to T16, VSS |
| capacitor_array_small, _medium, _large | cap_cmim units of 6.2 um x 6.2 um at a pitch of 8 um, a 2 x 2, 4 x 4 or 6 x 6 checkerboard of A and B in a ring of dummy units, top plates wired on TopMetal2 | TA, TB, BOT, VSS |
| guard_ring_small, _medium, _large | closed ptap ring, 0.4, 1 or 2 um wide with 1, 2 or 3 contact rows, around a 5, 10 or 20 um square hole | VSS |

Every cell has a closed ptap ring on VSS, 1 um wide with two contact rows because the cells will sit beside the detector's RF inputs, and its supply pin carries as many vias as the pin holds. Every device row ends in a dummy that is shorted or fully off, and every array ends in dummy segments or a ring of dummy units.

The units of every matched device are spread over the row so that all devices share one centroid and their second moments about it differ by less than 5 % of the squared half-length, which keeps a quadratic gradient from reaching a mirror output or one side of a pair. The order comes from an exhaustive search in `modcellkit/sizing/placement.py` and is written into the parameter file. A pair is wired as two mirror images, DA and GB above the row and DB and GA below it in the same places, each gate on the side away from its own drain. Its binding `pair_drain_cap_*` rows hold the extracted wiring capacitance of DA against DB within 0.05 %, and `pair_gate_cap_*` that of GA against GB within 2 %. A mirror's output buses each run between two VSS shields. `doc/primitives.md` gives each cell's area and matching figures from one signoff run, and `make datasheet` writes it again from a clean tree.


## Layout

| Path | Contents |
|---|---|
| `modcellkit/layout` | rules, via stacks, tap rings, the device row, pair and mirror, and `build.py`, which writes every GDS in one KLayout process |
| `modcellkit/circuits` | Hdl21 generators and `build.py`, which writes every netlist |
| `modcellkit/sizing` | sizing code that writes `cells/params` |
| `modcellkit/checks` | the layout check (closed ring, end dummies, centroids, second moments), the Pelgrom comparison and the wiring capacitance of the pairs |
| `modcellkit/views` | the datasheet writer |
| `benches` | ngspice decks, one folder per design |
| `signoff` | configurations, locked limits and the pending list |
| `tests` | pytest suites, `cases` (inputs we write), `fixtures` (files taken from elsewhere), `faults` (planted-bug patches) |
| `doc` | design notes, the design review, CI times |

Built files go to `build/` and are never committed.
