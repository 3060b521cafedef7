# modcellkit

modcellkit is a library of analog layout primitives, and the blocks built from them, on the IHP SG13G2 1.2 V CMOS process. The primitives (common-centroid pairs, mirrors with dummies, resistor and capacitor arrays, guard rings) feed a 5 GHz square-law detector quad and a 4-bit flash converter for a CMOS-only six-port receiver.

Every cell is generated from code. Each cell has one description (`cells/CELL.json`), which gives its sizes in fingers and micrometres and is validated by `modcellkit/describe.py`. The circuits are Hdl21 generators (`modcellkit/circuits`) that write the schematic netlist, and the layouts are klayout.db code (`modcellkit/layout`) that places the kit's SG13_dev PCells and draws the wiring. Both read the parameters derived from the same description (ports, units, row order, ratios), so schematic and layout cannot drift apart.

## Fresh machine

    make all     # builds every netlist and layout and signs each design off
    make test    # runs the tests, then the layout check over every built cell

`make all` first creates `.venv-hdl21`, a Python 3.11 venv of its own with ihp-hdl21 and the other pinned packages of `requirements.txt`, and installs modcellkit into it with `pip install -e .`. It then builds the cells of `cells/`, `examples/`, `blocks/` and the range cases of `tests/cases/descriptions/built` in one process (`make cells`). Every target sets `PDK=ihp-sg13g2`, because the machine's default kit is sky130A.

`make all` signs off two designs, `primitives` and `detector_quad`. The detector quad is laid out and judged on the netlist extracted from its layout. In the clean-clone CI run at commit c13e0ab, pinned to two cores, it ended `SIGNOFF PASS`: DRC, LVS and extraction passed, every row met its limit at all six corners (the spread rows from 40 samples at each), among them our own isolation rows `rf_coupling` and `if_crosstalk`, and its five planted faults were caught, and the whole CI took 51.1 minutes (`doc/ci_time.md`). Its LEF, committed views and receiver bench are not built yet, and a row for them would cover nothing, so they are listed as comments in `signoff/pending`. The primitives end `SIGNOFF OPEN`: signoff's lvs stops on a schematic that holds no device, and the three guard ring cells hold none because their taps are wires, so those three lvs items stand in `signoff/pending` as `tool:` rows with our layout check of the closed ring in their place. Every other check passes. OPEN exits 0, while FAIL or ERROR (a check failing that no pending row covers) stops `make all` with an error.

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

The units of every matched device are spread over the row so that all devices share one centroid and their second moments about it differ by less than 5 % of the squared half-length, which keeps a quadratic gradient from reaching a mirror output or one side of a pair. The order comes from an exhaustive search in `modcellkit/sizing/placement.py`, run when the description is read. A pair is wired as two mirror images, DA and GB above the row and DB and GA below it in the same places, each gate on the side away from its own drain. Its binding `pair_drain_cap_*` rows hold the extracted wiring capacitance of DA against DB within 0.05 %, and `pair_gate_cap_*` that of GA against GB within 2 %. A mirror's output buses each run between two VSS shields. `doc/primitives.md` gives each cell's area and matching figures from one signoff run, and `make datasheet` writes it again from a clean tree.


## Detector quad

The quad holds four weak-inversion square-law detectors, each with a replica, a cascode on each of them, source followers onto OUT and REF, and one shared bias in which MB sits under a cascode of its own and so runs at the detectors' drain voltage. The cascode takes M1's drain, and the long track from the matched array, off the load node, so the detected path settles with a time constant of about 5 ns after extraction. The cascodes' gate bias VC is X through a filter of about 100 kohm and 0.5 pF, and VB is decoupled to VSS, because without them the bias loop rang for some 100 ns after the RF turned on. Its sizes are written by `modcellkit/sizing/detector.py` (`make sizing`) into `blocks/detector_quad.json`, from small runs of the kit's models at every locked corner, and `make sizing-check` repeats the sizing and compares. Its eight benches (`benches/detector_quad`) run on the netlist extracted from its layout. Shields lie between every two detectors' gates and drains in the matched array and the channel, so the `isolation` bench reads every other gate, replica gate and VB at least 30 dB under a driven gate at 5 GHz, and every other detector's output at least 30 dB under a driven one at 10 MHz. `doc/detector_quad.md` still gives the schematic run of the quad before its cascodes, with the extracted quad's worst noise and spread beside it. `doc/detector_quad_floorplan.svg` is still the layout before the cascodes.

| Port | Direction | Notes |
|---|---|---|
| RFIN1 to RFIN4 | in | 50 ohm RF inputs |
| OUT1 to OUT4 | out | detector outputs, fall with input power |
| REF1 to REF4 | out | replica outputs; the detected signal is OUT - REF |
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |

The layout (`modcellkit/layout/detector_quad.py`) puts the matched devices of all four detectors (M1, M1R and MB) in one array of two rows, in which every device has one two-finger unit per row at places turned about the centre, so all centroids fall on the array's centre, and VB's decoupling capacitor lies over the array. The loads, cascodes, followers, sinks and the bias's resistors share one block above a Metal4 channel: the loads in one row of segments placed about its centre, and under each load's end a column with its follower, cascode and sink, so that the load node runs a few micrometres on Metal1 from the resistor over the follower's gate to the cascode's drain. Every device outside the matched array is a single finger on a diffusion of its own, which keeps the extracted netlist to 68 MOS devices. The inputs enter from the four sides, each with its termination and coupling capacitor beside its pin, and each gate line runs straight into the array. RFIN1 to RFIN4 are on Metal5 at the four sides, OUT, REF and VDD on Metal4 at the top edge, and VSS on TopMetal2 at the centre of a star whose arms reach every block. Each termination returns to the star on its own arm, because a shared return put the inputs' RF on the array's ground and halved the responsivity after extraction. The inner nets that the benches probe or drive carry labels of their schematic names at a device terminal. The rings have one contact row at a 4 um pitch and the inputs, which hold no MOS device, none, which keeps the extracted VSS network, and so the benches' run time, small.

## Building your own cell

The API and the command are in the venv after `make setup` (or after `pip install -e .` in a Python 3.11 environment holding the packages of `requirements.txt`). `PDK_ROOT` (or `KLAYOUT_PATH`) must point at the kit, whose PCell library is registered in the process when it is not yet loaded. A common-centroid NMOS pair of 3 um fingers with 6 fingers a device and a 1:4 mirror are built like this:

```python
import modcellkit

# First request: L 0.3 um, and a 1:4 mirror with one reference unit
for make, sizes in [
    (modcellkit.pair, {"finger_width_um": 3, "length_um": 0.3, "fingers_per_device": 6}),
    (modcellkit.mirror, {"finger_width_um": 3, "length_um": 0.35, "reference_fingers": 2, "output_fingers": [8]}),
]:
    try:
        make("first_try", **sizes)
    except modcellkit.DescriptionError as error:
        print(error)

pair = modcellkit.pair("example_pair", finger_width_um=3, length_um=0.35, fingers_per_device=6)
mirror = modcellkit.mirror("example_mirror", finger_width_um=3, length_um=0.35,
                           reference_fingers=6, output_fingers=[24])
for cell in (pair, mirror):
    netlist, gds = cell.write("build")
    print(cell, netlist, gds)
```

It prints:

```text
first_try: length_um = 0.3: a gate length must lie between 0.35 and 10 um, because a shorter gate leaves no room for its Via1 between the stripes beside it
first_try: reference_fingers 2 with output_fingers [8]: no row order keeps every device's centroid on the centre with second moments within 5% (nearest that do: reference_fingers 6 with output_fingers [24])
<pair example_pair: DA, DB, GA, GB, S, VSS> build/netlist/example_pair.spice build/gds/example_pair.gds
<mirror example_mirror: IREF, IOUT1, VSS> build/netlist/example_mirror.spice build/gds/example_mirror.gds
```

A unit is two fingers around its drain, so 6 fingers a device is 3 units, an odd count that has no common centroid in a row of A and B alone. A dummy unit tied to S takes the middle of the row (`cell.params["order"]` reads `ABB-AAB`), and A and B keep one centroid and equal second moments. A gate shorter than 0.35 um leaves no room for its Via1 between the stripes beside it, and a single reference unit against four output units gives second moments 62 % of the squared half-length apart, so both are refused with the nearest sizes that pass. Nothing is written for a refused cell.

The same cells stand as descriptions in `examples/`, one JSON file per cell named after it, and the command builds files or folders of them:

```json
{
  "primitive": "pair",
  "cell": "example_pair",
  "finger_width_um": 3,
  "length_um": 0.35,
  "fingers_per_device": 6
}
```

    .venv-hdl21/bin/modcellkit build examples --out build     # or python -m modcellkit build
    .venv-hdl21/bin/modcellkit show examples/example_pair.json # the derived parameters
    .venv-hdl21/bin/python -m modcellkit.checks.layout --gds build/gds examples

The layout check reads the built GDS for the closed ring, the end dummies, the centroids and the second moments. A cell is signed off by listing it in a signoff configuration, as `signoff/primitives.toml` lists `example_pair` and `example_mirror` in its `[library]` cells, and running `signoff run signoff/primitives.toml`, which runs DRC, LVS and extraction on every listed cell. Only a run whose last line reads SIGNOFF PASS signs a cell off.

| Primitive | Keys (defaults) |
|---|---|
| pair | `device` (nmos) or pmos, `finger_width_um`, `length_um`, `fingers_per_device` |
| mirror | `finger_width_um`, `length_um`, `reference_fingers`, `output_fingers` (a list, one entry per output), NMOS only |
| resistor_array | `device` rppd or rhigh, `segment_width_um`, `segment_length_um`, `pattern` ABBA with `segments_per_resistor`, or ladder with `segments` |
| capacitor_array | `unit_um` (side of a cap_cmim unit), `active` (side of the checkerboard in units) |
| guard_ring | `inner_width_um`, `inner_height_um` |

Every description takes `cell`, `primitive`, `ring_width_um` (1.0), `ring_rows` (2) and a free `note`. Fingers are 0.3 to 10 um wide, gates 0.35 to 10 um long, finger counts even, and a row holds at most 24 units. A pair takes 3, 4, 6, 7, 8, 10, 11 or 12 units a device, the counts whose row order puts B's units where A's fall when the row is turned about its centre, which keeps the DA and DB wiring alike. Resistor segments are at least 0.5 um wide and 0.5 um (rppd) or 0.96 um (rhigh) long, capacitor units 6.2 to 30 um on a 10 nm step, and rings hold 1 to 4 contact rows. `tests/cases/descriptions/built` holds a description just inside each rule, and `signoff/primitives.toml` judges them with the library. Finger widths and gate lengths are snapped to 10 nm, other lengths to the kit's 5 nm grid, halves rounded up, once and for both the netlist and the layout. Under `klayout -zz -r` the API needs pydantic in KLayout's own Python (`apt-get install python3-pydantic`) and writes the GDS only, because the netlist comes from Hdl21, which is in the venv.

## Layout

| Path | Contents |
|---|---|
| `cells` | the descriptions of the library's cells |
| `examples` | the descriptions of the cells built above |
| `blocks` | the detector quad's description, written by its sizing code |
| `modcellkit/describe.py`, `cell.py`, `command.py` | the validated descriptions, the cell API and the `modcellkit` command |
| `modcellkit/layout` | rules, the kit's PCell library, via stacks, tap rings, the device row, pair, mirror and arrays |
| `modcellkit/circuits` | Hdl21 generators of the primitives and the detector quad |
| `modcellkit/sizing` | the placement search that orders the units of matched devices, and the detector quad's sizing |
| `modcellkit/checks` | the layout check (closed ring, end dummies, centroids, second moments), the Pelgrom comparison and the wiring capacitance of the pairs |
| `modcellkit/views` | the primitives' datasheet and the detector quad's document |
| `benches` | ngspice decks, one folder per design |
| `signoff` | configurations, locked limits and the pending list |
| `tests` | pytest suites, `cases` (inputs we write), `fixtures` (files taken from elsewhere), `faults` (planted-bug patches) |
| `doc` | design notes, the design review, CI times |

Built files go to `build/` and are never committed.
