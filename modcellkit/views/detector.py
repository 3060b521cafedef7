"""The detector quad's document, doc/detector_quad.md, from its sizing and one signoff run.

Run as: python -m modcellkit.views.detector --commit abc1234 (make detector-doc)
"""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_hot_low", "ff_cold_high", "ss_cold_low", "ff_hot_low", "ff_hot_high"]

# Rows of the specification, in the order of the table, with the way a figure of several detectors is read
ROWS = [
    ("resp_m40", "Responsivity at -40 dBm (V/W)", "least", ">= 1000"),
    ("flatness", "Flatness, -60 to -25 dBm (dB)", "greatest", "<= 1"),
    ("s11", "S11 at 5 GHz (dB)", "greatest", "<= -10"),
    ("video_bw", "Video bandwidth into 0.5 pF (MHz)", "least", ">= 2"),
    ("current", "Current per detector (uA)", "greatest", "<= 25"),
    ("noise_1mhz", "Output noise at 1 MHz (nV/sqrt(Hz)), stretch", "greatest", "none"),
]
SPREAD = ["spread_a", "spread_b", "spread_c", "spread_d"]

# Predicted figure of the sizing code against the row it is compared with
PREDICTED = [
    ("current_per_detector_ua", "current", "Current per detector (uA)"),
    ("resp_m40", "resp_m40", "Responsivity at -40 dBm (V/W)"),
    ("s11_db", "s11", "S11 at 5 GHz (dB)"),
    ("video_bw_mhz", "video_bw", "Video bandwidth (MHz)"),
    ("flat_db", "flatness", "Flatness (dB)"),
]

CIRCUIT = """\
<!-- Written by modcellkit/views/detector.py (make detector-doc) from its sizing and one signoff run; do not edit. -->

# Detector quad

The quad holds four square-law detectors for the six-port receiver, with a replica beside each and one shared bias. Each detector couples its 50 ohm input through CC onto the gate of M1, an sg13_lv_nmos in weak inversion whose gate rectifies the RF, so that its drain current rises with input power and its drain falls on the load RL. The replica M1R is the same device on the same bias with no RF, and followers SF and SFR drive OUT and REF. The detected signal is OUT - REF, which falls with input power, and every responsivity is read as -Delta(V(OUT) - V(REF)) / P from the zero-drive value of the same run.

| Element | Device | Size | Role |
|---|---|---|---|
| RT | rppd | {rt_width_um} um x {rt_length_um} um | 50 ohm termination, RFIN to VSS |
| CC | cap_cmim | {cc_side_um} um x {cc_side_um} um | couples RF to the gate, bottom plate on RFIN |
| RG, RGR | rhigh | {rhigh_width_um} um x {rg_length_um} um | gate feeds from VB |
| M1, M1R, MB | sg13_lv_nmos | {m1_fingers} fingers of {m1_finger_width_um} um, L {m1_length_um} um | square-law device, replica, bias diode |
| RL, RLR, RB | rhigh | {rhigh_width_um} um x {rl_length_um} um | drain loads, bias resistor |
| MS | sg13_lv_nmos | {shift_width_um} um, L {shift_length_um} um | holds MB's drain one VGS above VB |
| SF, SFR | sg13_lv_nmos | {follower_fingers} fingers of {follower_finger_width_um} um, L {follower_length_um} um | followers onto OUT and REF |
| MN and its sinks | sg13_lv_nmos | {sink_width_um} um, L {sink_length_um} um | follower and MS current sinks |
| RBN | rhigh | {rhigh_width_um} um x {rbn_length_um} um | reference of the follower current |

| Port | Direction | Notes |
|---|---|---|
| RFIN1 to RFIN4 | in | 50 ohm RF inputs |
| OUT1 to OUT4 | out | detector outputs, fall with input power |
| REF1 to REF4 | out | replica outputs |
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |

MB mirrors into every M1 and M1R at 1:1. A plain diode would sit at VDS = VB (0.04 to 0.26 V) while M1 sits near 0.5 to 0.8 V, and the sizing code finds that M1 would then carry {diode_low} to {diode_high} times MB's current. MS therefore lifts MB's drain one VGS above VB, and RB is RL's resistor, so MB and M1 carry one current at one drain voltage, VDD - I RL. RL and RB are the same rhigh, so I_D times RL is (VDD - V(X)) times a resistor ratio, and rhigh's spread cancels in the drain drop.

M1 is simulated as the plain sg13_lv_nmos (rfmode 0), the device our standard nmos layout extracts to. {rfmode}

## Sizing

`modcellkit/sizing/detector.py` (`make sizing`) writes `blocks/detector_quad.json`. It reads the rhigh and rppd resistances, the drain current of M1, MS and the sink device against VGS, M1's output conductance and gate capacitance, the coupling capacitance and the follower's gain from small ngspice runs of the kit's models at every locked corner. RL and RBN are chosen for {drain_ua} uA in M1 and {follower_ua} uA in each follower at tt, and RT for 50 ohm. The responsivity is gm' / 4 times the gate amplitude squared on RL || rds through the follower, with gm' the model's own second derivative and the gate amplitude from the input network at 5 GHz, and the current per detector is two M1 currents, two follower currents and a quarter of the bias. The table sets each prediction against the schematic run below, the worst detector where a bench prints four.

"""

STUDIES = """\
## Studies

{studies}
"""


class DetectorDocError(Exception):
    pass


def read_values(path):
    """Schematic figures of every row, as row -> where -> [values]."""
    try:
        with open(path) as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise DetectorDocError(f"cannot read {path}: {error}") from None
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise DetectorDocError(f"{path} is not a values table")
    values = {}
    for line in rows[1:]:
        if len(line) < 3:
            raise DetectorDocError(f"{path}: unreadable line {line}")
        row, where, value = line[:3]
        row = row.split("/")[0]
        try:
            values.setdefault(row, {}).setdefault(where, []).append(float(value))
        except ValueError:
            raise DetectorDocError(f"{path}: {row} at {where} is {value!r}") from None
    return values


def pick(found, way):
    return min(found) if way == "least" else max(found)


def figure(values, row, corner, way):
    found = values.get(row, {}).get(corner)
    if not found:
        raise DetectorDocError(f"no figure of {row} at {corner}")
    return pick(found, way)


def spread_bounds(values, row, corner):
    """Mean less and plus 3 sigma of one spread row at one corner."""
    for where, found in values.get(row, {}).items():
        if where.split(",")[0].strip() == corner:
            if len(found) != 2:
                raise DetectorDocError(f"{row} at {corner} has {len(found)} values, mean less and plus 3 sigma are two")
            return min(found), max(found)
    raise DetectorDocError(f"no figure of {row} at {corner}")


def widest_spread(values, corner):
    return max(max(abs(bound) for bound in spread_bounds(values, row, corner)) for row in SPREAD)


def op_levels(run_dir, corner):
    """OUT and REF of every detector, from the op bench's log at one corner."""
    log = Path(run_dir) / "spec" / "op" / corner / "run.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise DetectorDocError(f"cannot read {log}: {error}") from None
    levels = {}
    for name in [f"out{index}_v" for index in range(1, 5)] + [f"ref{index}_v" for index in range(1, 5)]:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if len(found) != 1:
            raise DetectorDocError(f"{log} prints {len(found)} values of {name}")
        levels[name] = float(found[0])
    return levels


def number(value):
    return f"{value:.4g}"


def write(description_path, run_dir, commit, out, studies=""):
    description = json.loads(Path(description_path).read_text())
    predicted = description.get("predicted")
    if not predicted:
        raise DetectorDocError(f"{description_path} holds no predicted figures")
    run_dir = Path(run_dir)
    try:
        report = json.loads((run_dir / "report.json").read_text())
    except (OSError, ValueError) as error:
        raise DetectorDocError(f"cannot read {run_dir / 'report.json'}: {error}") from None
    if report.get("name") != "detector_quad":
        raise DetectorDocError(f"{run_dir} is not a run of signoff/detector_quad.toml")
    values = read_values(run_dir / "spec" / "values.csv")

    ratios = [predicted[corner]["plain_diode_ratio"] for corner in CORNERS]
    text = CIRCUIT.format(**description, diode_low=min(ratios), diode_high=max(ratios),
                          drain_ua=predicted["tt"]["drain_current_ua"],
                          follower_ua=predicted["tt"]["follower_current_ua"], rfmode=RFMODE)
    lines = [text.rstrip(), "",
             "| Figure | " + " | ".join(CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    for key, row, label in PREDICTED:
        way = next(way for name, _, way, _ in ROWS if name == row)
        cells = [f"{number(predicted[corner][key])} / {number(figure(values, row, corner, way))}" for corner in CORNERS]
        lines.append(f"| {label}, predicted / simulated | " + " | ".join(cells) + " |")
    cells = [f"{number(predicted[corner]['spread_3sigma_db'])} / {number(widest_spread(values, corner))}"
             for corner in CORNERS]
    lines.append("| Spread against the quad mean, 3 sigma (dB), predicted / simulated worst detector | "
                 + " | ".join(cells) + " |")

    lines += ["", "## Schematic figures", "",
              f"Every figure below comes from `signoff run signoff/detector_quad.toml` at commit {commit}, whose "
              f"verdict was SIGNOFF {report.get('verdict')}. The layout is not built yet, so every row was run on the "
              "schematic netlist, without parasitics. Where a bench prints one figure per detector the worst of the "
              "four is shown.", "",
              "| Row (limit) | " + " | ".join(CORNERS) + " |",
              "|---|" + "---|" * len(CORNERS)]
    for row, label, way, limit in ROWS:
        cells = [number(figure(values, row, corner, way)) for corner in CORNERS]
        lines.append(f"| {label} ({limit}) | " + " | ".join(cells) + " |")
    for index, row in enumerate(SPREAD, start=1):
        cells = ["{:+.3f} to {:+.3f}".format(*spread_bounds(values, row, corner)) for corner in CORNERS]
        lines.append(f"| Spread of detector {index} against the quad mean, mean less and plus 3 sigma of 40 samples "
                     f"(dB) (within -1 to 1) | " + " | ".join(cells) + " |")

    lines += ["", "## Output levels", "",
              "The converter takes its input range from these levels (doc/flash_adc.md). They come from the `op` "
              "bench of the same run.", "",
              "| Corner | OUT (V) | REF (V) |", "|---|---|---|"]
    for corner in CORNERS:
        levels = op_levels(run_dir, corner)
        outs = [levels[f"out{index}_v"] for index in range(1, 5)]
        refs = [levels[f"ref{index}_v"] for index in range(1, 5)]
        lines.append(f"| {corner} | {min(outs):.3f} to {max(outs):.3f} | {min(refs):.3f} to {max(refs):.3f} |")
    if studies:
        lines += ["", STUDIES.format(studies=studies).rstrip()]
    Path(out).write_text("\n".join(lines) + "\n")


RFMODE = ("On the sized quad the kit's RF model (rfmode 1, with NQS and gate resistance) read 5.3 % more at tt and "
          "-40 dBm (6473 against 6150 V/W, `benches/studies/detector_window`, run at commit 5c011cc), so the benches "
          "under-read by about that much if it is the closer model.")

STUDY_TEXT = """\
- **Transient windows.** The response bench averages up to 145 ns after the RF starts and each power level lasts 140 ns, because the hot corners at low supply settled to 0.1 % only after 119 to 131 ns on the first sizes of the quad (`benches/studies/detector_window`, `settling.sh` at commit cdfe624). The RF starts at the peak of its sine, since a sine from zero pushes the shared VB off for over 150 ns.
- **Short mismatch window (D17).** The mismatch bench stops 55 ns after the RF starts. Against runs to 251 ns on the same 40 seeds, each detector's 3 sigma agreed within 0.0173 dB at ss_hot_low and 0.0038 dB at ss_cold_low (`run.sh` at commit 5c011cc), against the 0.05 dB allowed. The other corners settle faster and were not compared on these sizes.
- **RF on VB.** At 5 GHz VB carries about 8 % of a gate's RF (v(VB) / v(G1) = 0.056 - j0.062 at tt), because RG is 3.56 kohm at tt and VB is held only by the gate capacitance of nine devices. It reaches the other detectors' gates through their RG, about 1 % in amplitude, and the replicas. The response bench drives all four inputs alike and does not show it, and the receiver bench of milestone 0.3 is where input-to-input coupling is judged.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m modcellkit.views.detector")
    parser.add_argument("--description", default="blocks/detector_quad.json")
    parser.add_argument("--run", default="build/signoff/detector_quad")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--out", default="doc/detector_quad.md")
    args = parser.parse_args(argv)
    try:
        write(args.description, args.run, args.commit, args.out, STUDY_TEXT)
    except (DetectorDocError, KeyError, OSError, ValueError) as error:
        print(f"detector doc: {error}")
        return 1
    print(f"detector doc: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
