"""The isolation bench's pairs against an AM transient on one input, on any netlist of the quad."""
import argparse
import hashlib
import json
import math
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "benches" / "detector_quad"))

from detection import RecordError, coherent_average, finite_number, read_record as detection_record  # noqa: E402
from test_detector_small_signal import CARRIER, CORNERS, simulate  # noqa: E402

STUDY = Path(__file__).resolve().parent
SIGNOFF = ROOT / "build" / "signoff" / "detector_quad.sim.isolation"
DETECTORS = range(1, 5)
GATES = [f"g{index}" for index in DETECTORS] + [f"gr{index}" for index in DETECTORS] + ["vb"]
COLUMNS = ["time"] + [f"video{index}" for index in DETECTORS] + GATES
PAIR = re.compile(r"pair ([gd][1-4]) to (vb|gr?[1-4]|detector [1-4]): (\S+) dB")
MODULATION = 10e6
DEPTH = 0.5
SETTLE_S = 100e-9
TOLERANCE_DB = 2
# A run of 200 ns on the extracted quad takes about 2.5 minutes of one core
TIMEOUT_S = 3600


# READING

def read_pairs(path, corner, driven):
    """The .ac figures in dB of the driven input's pairs, from the isolation bench's log.

    Returns the coupling from G<driven> to every other gate, replica gate and VB, and the
    crosstalk from D<driven> to every other detector's OUT - REF.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    text = path.read_text()
    if not re.search(rf"^Circuit: \* run at {re.escape(corner)},", text, re.MULTILINE | re.IGNORECASE):
        raise RecordError(f"{path}: not a run at {corner}")
    pairs = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("pair "):
            continue
        match = PAIR.fullmatch(line.strip())
        if not match:
            raise RecordError(f"{path}:{number}: not 'pair X to Y: number dB': {line.strip()!r}")
        source, victim, value = match.groups()
        decibels = finite_number(value, f"{path}:{number}: {source} to {victim} (dB)")
        if (source, victim) in pairs:
            raise RecordError(f"{path}:{number}: {source} to {victim} is given twice")
        pairs[source, victim] = decibels

    wanted = [(f"g{driven}", gate) for gate in GATES if gate != f"g{driven}"]
    wanted += [(f"d{driven}", f"detector {index}") for index in DETECTORS if index != driven]
    missing = [f"{source} to {victim}" for source, victim in wanted if (source, victim) not in pairs]
    if missing:
        raise RecordError(f"{path}: no line for {', '.join(missing)}")
    coupling = {victim: pairs[source, victim] for source, victim in wanted if victim in GATES}
    crosstalk = {int(victim.split()[1]): pairs[source, victim] for source, victim in wanted if victim not in GATES}
    return coupling, crosstalk


def read_record(path):
    """Time and every written vector of the deck."""
    return detection_record(path, COLUMNS)


# COHERENT DFT

def line_amplitude(time, values, frequency, end, periods, window):
    """Peak amplitude at frequency over `periods` periods of the window frequency that end at end.

    The window's mean is taken off first, because a gate sits near half a volt while its
    coupled carrier can be microvolts, and the trapezoid on uneven steps would leak the former.
    """
    cycles = periods * frequency / window
    if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-6:
        raise RecordError(f"{periods} periods of {window:g} Hz hold {cycles:g} periods of {frequency:g} Hz")
    mean = coherent_average(time, values, end, periods, window)
    phase = 2 * math.pi * frequency * time
    in_phase = coherent_average(time, (values - mean) * numpy.cos(phase), end, periods, window)
    quadrature = coherent_average(time, (values - mean) * numpy.sin(phase), end, periods, window)
    return 2 * math.hypot(in_phase, quadrature)


# COMPARISON

class Figure(NamedTuple):
    bench_pair: object
    bench_db: float
    transient_pair: object
    transient_db: float
    difference_db: float


def compare(bench, transient):
    """Rows of pair, .ac dB, transient dB and difference."""
    if sorted(bench) != sorted(transient):
        raise RecordError(f"pairs {sorted(bench)} on the bench, {sorted(transient)} in the transient")
    return [(pair, bench[pair], transient[pair], transient[pair] - bench[pair]) for pair in bench]


def largest_disagreement(rows):
    return max(rows, key=lambda row: abs(row[3]))


def figure(rows):
    """The worst pair of the bench and the worst of the transient, which need not be the same pair."""
    bench = max(rows, key=lambda row: row[1])
    measured = max(rows, key=lambda row: row[2])
    return Figure(bench[0], bench[1], measured[0], measured[2], measured[2] - bench[1])


def agrees(difference):
    return abs(difference) <= TOLERANCE_DB


def pair_name(driven, victim):
    return f"g{driven} to {victim}" if victim in GATES else f"d{driven} to detector {victim}"


def rf_reach_db(crosstalk_db, squared_db):
    """Most that a second path squared_db strong can move a line crosstalk_db strong, in dB."""
    return 20 * math.log10(1 + 10 ** ((squared_db - crosstalk_db) / 20))


# TRANSIENT

def transient(out, corner, netlist, driven, power_dbm, periods):
    """Ratios in dB at 5 GHz of every other gate and VB to G<driven>, and at 10 MHz of every OUT - REF."""
    params = {"driven": driven, "power_dbm": power_dbm, "depth": DEPTH, "fm": repr(MODULATION),
              "settle": repr(SETTLE_S), "periods": periods}
    simulate(out, STUDY / "am.sp", corner, netlist, params, timeout=TIMEOUT_S)
    time, vectors = read_record(out / "am.txt")
    end = SETTLE_S + periods / MODULATION
    carrier = {gate: line_amplitude(time, vectors[gate], CARRIER, end, periods, MODULATION) for gate in GATES}
    video = {index: line_amplitude(time, vectors[f"video{index}"], MODULATION, end, periods, MODULATION)
             for index in DETECTORS}
    silent = [gate for gate, amplitude in carrier.items() if not amplitude > 0]
    silent += [f"OUT{index} - REF{index}" for index, amplitude in video.items() if not amplitude > 0]
    if silent:
        raise RecordError(f"no line on {', '.join(silent)}")

    gate = f"g{driven}"
    coupling = {victim: 20 * math.log10(carrier[victim] / carrier[gate]) for victim in GATES if victim != gate}
    crosstalk = {index: 20 * math.log10(video[index] / video[driven]) for index in DETECTORS if index != driven}
    lines = {"carrier_v": carrier, "video_v": video,
             "gate_10mhz_v": line_amplitude(time, vectors[gate], MODULATION, end, periods, MODULATION),
             "vb_10mhz_v": line_amplitude(time, vectors["vb"], MODULATION, end, periods, MODULATION)}
    return coupling, crosstalk, lines


# REPORT

def rf_note(driven, index, bench, squared):
    """What the RF detected on detector index's own gates can do to its 10 MHz line."""
    reach = rf_reach_db(bench, squared)
    if reach > TOLERANCE_DB:
        return (f"Detector {index} detects the RF coupled onto its gates at {squared:.1f} dB of the driven "
                f"detector's line, which can move its 10 MHz line by up to {reach:.1f} dB from the .ac crosstalk "
                f"of {bench:.1f} dB. The transient reads both paths, so d{driven} to detector {index} cannot agree "
                f"on this layout until the RF coupling comes down.")
    return (f"Detector {index} detects the RF coupled onto its gates at {squared:.1f} dB, which can move its "
            f"10 MHz line by {reach:.2f} dB at most. The transient therefore reads a 10 MHz path that the bench's "
            f"current at D{driven} does not drive.")


def report(driven, coupling_rows, crosstalk_rows, lines):
    """The table, each figure with its verdict, the pairs' largest disagreement and notes on failing IF rows."""
    text = [f"{'pair':<20}{'.ac (dB)':>10}{'transient (dB)':>16}{'difference (dB)':>17}{'rf squared (dB)':>17}"]
    for victim, bench, measured, difference in coupling_rows:
        text.append(f"{pair_name(driven, victim):<20}{bench:>10.2f}{measured:>16.2f}{difference:>17.2f}")
    coupling = {row[0]: row[2] for row in coupling_rows}
    squared = {index: 2 * max(coupling[f"g{index}"], coupling[f"gr{index}"]) for index, *_ in crosstalk_rows}
    for index, bench, measured, difference in crosstalk_rows:
        text.append(f"{pair_name(driven, index):<20}{bench:>10.2f}{measured:>16.2f}{difference:>17.2f}"
                    f"{squared[index]:>17.2f}")
    text.append(f"10 MHz on OUT{driven} - REF{driven} {lines['video_v'][driven] * 1e3:.3g} mV, "
                f"on G{driven} {lines['gate_10mhz_v'] * 1e6:.3g} uV, on VB {lines['vb_10mhz_v'] * 1e6:.3g} uV")

    # Figures and pairs
    failing = []
    for name, rows in [("rf_coupling", coupling_rows), ("if_crosstalk", crosstalk_rows)]:
        result = figure(rows)
        verdict = "within" if agrees(result.difference_db) else "beyond"
        text.append(f"{name}: {result.bench_db:.2f} dB on the bench, {result.transient_db:.2f} dB in the transient, "
                    f"difference {result.difference_db:+.2f} dB, {verdict} {TOLERANCE_DB} dB")
        worst = largest_disagreement(rows)
        verdict = "within" if agrees(worst[3]) else "beyond"
        text.append(f"  pairs: largest disagreement {worst[3]:+.2f} dB ({pair_name(driven, worst[0])}), {verdict} "
                    f"{TOLERANCE_DB} dB; the figure's pairs are {pair_name(driven, result.bench_pair)} on the "
                    f"bench and {pair_name(driven, result.transient_pair)} in the transient")
        if name == "if_crosstalk":
            if not agrees(result.difference_db):
                failing.append(result.transient_pair if result.difference_db > 0 else result.bench_pair)
            failing += [row[0] for row in rows if not agrees(row[3])]

    # The rf squared column takes every responsivity as equal, so it only explains a failure, never excuses one.
    bench = {row[0]: row[1] for row in crosstalk_rows}
    for index in dict.fromkeys(failing):
        text.append(rf_note(driven, index, bench[index], squared[index]))
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", nargs="?", type=Path, default=ROOT / "build" / "studies" / "detector_isolation")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", type=Path, default=SIGNOFF / "netlists" / "detector_quad.spice")
    parser.add_argument("--log", type=Path, help="the isolation bench's run.log (default: that of the signoff run)")
    parser.add_argument("--input", type=int, choices=list(DETECTORS), default=1, help="driven input")
    parser.add_argument("--power", type=float, default=-40, help="available power of the carrier in dBm")
    parser.add_argument("--periods", type=int, default=1, help="modulation periods read after 100 ns")
    args = parser.parse_args(argv)
    corners = [corner for corner in CORNERS if corner["name"] == args.corner]
    if len(corners) != 1:
        parser.error(f"no corner {args.corner} in signoff/detector_quad.limits.toml")
    if args.periods < 1:
        parser.error("--periods must be at least 1")
    log = args.log or SIGNOFF / "spec" / "isolation" / args.corner / "run.log"
    for path in (args.netlist, log):
        if not path.is_file():
            parser.error(f"{path} is missing")

    # Both inputs are copied first, because a signoff run started meanwhile rewrites them.
    folder = args.out / args.corner / f"input{args.input}"
    folder.mkdir(parents=True, exist_ok=True)
    copies = [shutil.copyfile(args.netlist, folder / "detector_quad.spice"),
              shutil.copyfile(log, folder / "isolation.log")]
    digests = {path.name: hashlib.sha256(path.read_bytes()).hexdigest()[:12] for path in copies}

    try:
        bench_coupling, bench_crosstalk = read_pairs(copies[1], args.corner, args.input)
        coupling, crosstalk, lines = transient(folder / "run", corners[0], copies[0].resolve(), args.input,
                                               args.power, args.periods)
        coupling_rows = compare(bench_coupling, coupling)
        crosstalk_rows = compare(bench_crosstalk, crosstalk)
    except (RecordError, AssertionError, subprocess.TimeoutExpired) as error:
        sys.exit(f"detector isolation study: {error}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    core_seconds = usage.ru_utime + usage.ru_stime

    figures = {"rf_coupling": figure(coupling_rows), "if_crosstalk": figure(crosstalk_rows)}
    failed = [name for name, result in figures.items() if not agrees(result.difference_db)]

    print(report(args.input, coupling_rows, crosstalk_rows, lines))
    if failed:
        print(f"verdict: {' and '.join(failed)} beyond {TOLERANCE_DB} dB")
    else:
        print(f"verdict: both figures within {TOLERANCE_DB} dB")
    print(f"ngspice used {core_seconds:.0f} core-seconds")
    result = {"corner": args.corner, "netlist": str(args.netlist), "log": str(log), "sha256": digests,
              "input": args.input, "power_dbm": args.power, "periods": args.periods, "core_seconds": core_seconds,
              "figures_db": {name: {"bench_pair": pair_name(args.input, result.bench_pair),
                                    "bench": result.bench_db,
                                    "transient_pair": pair_name(args.input, result.transient_pair),
                                    "transient": result.transient_db, "difference": result.difference_db}
                             for name, result in figures.items()},
              "rf_pairs_db": {row[0]: row[1:] for row in coupling_rows},
              "if_pairs_db": {row[0]: row[1:] for row in crosstalk_rows}, **lines}
    (args.out / f"isolation_{args.corner}_input{args.input}.json").write_text(json.dumps(result) + "\n")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
