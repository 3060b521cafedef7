import itertools
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "detector_quad"))
from detection import read_schedule, read_video  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from modcellkit.checks.wiring import WiringError, logical_lines  # noqa: E402

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
KIT_RESISTORS = {"rhigh", "rppd", "rsil"}
KIT_CAPACITORS = {"cap_cmim", "cap_rfcmim"}
FIT_POINTS = 6
FIT_GRID = 400
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", re.MULTILINE)
ERROR = re.compile(r"^\s*(?:error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                   r"no such command|unable to open|undefined parameter|could not find a valid modelname|"
                   r"too (?:few|many) parameters for subcircuit", re.IGNORECASE | re.MULTILINE)
TRAN = re.compile(r"^([ \t]*)tran[ \t]+(\S+)[ \t]+(\S+)(.*)$", re.IGNORECASE | re.MULTILINE)


class StudyError(Exception):
    pass


# TIME AND LOGS

def read_cpu(path):
    """User, system and elapsed seconds, as /usr/bin/time -f '%U %S %e' -o path writes them."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1:
        raise StudyError(f"{path}: {len(lines)} lines, not one line of user, system and elapsed seconds")
    words = lines[0].split()
    if len(words) != 3:
        raise StudyError(f"{path}: {lines[0]!r} is not user, system and elapsed seconds")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise StudyError(f"{path}: {lines[0]!r} holds a word that is not a number") from None
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise StudyError(f"{path}: {lines[0]!r} holds a negative or endless time")
    return tuple(values)


def log_errors(text):
    """The lines of an ngspice log that void its run."""
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def log_figures(text):
    """Every 'name = number' line of a log, in order."""
    return [(name, float(value)) for name, value in FIGURE.findall(text)]


def log_values(text, names):
    """The value printed once under each name."""
    found = {}
    for name in names:
        lines = re.findall(rf"^\s*{name}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
        if len(lines) != 1:
            raise StudyError(f"{name} is printed {len(lines)} times, not once")
        if not re.fullmatch(NUMBER, lines[0]) or not math.isfinite(float(lines[0])):
            raise StudyError(f"{name} = {lines[0]!r} is not a number")
        found[name] = float(lines[0])
    return found


# NETLISTS

def cards(text):
    """The lines of a netlist with continuations joined, and without comments or blank lines."""
    try:
        return [line for _, line in logical_lines(text)]
    except WiringError as error:
        raise StudyError(str(error)) from None


def element(card):
    """Letter, nodes, model (None for R and C) and parameters of an element card."""
    words = card.split()
    letter = words[0][0].lower()
    if letter in "rc":
        if len(words) < 4:
            raise StudyError(f"{card!r}: an {letter.upper()} card needs two nodes and a value")
        return letter, words[1:3], None, {}
    if letter in "xm":
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise StudyError(f"{card!r}: no nodes and model")
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        return letter, plain[:-1], plain[-1].lower(), {name.lower(): value.strip("'\"") for name, value in parameters.items()}
    raise StudyError(f"{card!r}: the study counts R, C, M and X cards only")


def elements(text):
    return [element(card) for card in cards(text) if not card.startswith(".")]


def base(node):
    """The net that a piece of an extracted net belongs to: NET__anything is NET."""
    return node.split("__", 1)[0]


def count_elements(text, ground="VSS"):
    counts = dict.fromkeys(["mos", "fingers", "resistors", "ground_resistors", "capacitors", "kit_resistors",
                            "kit_capacitors", "nodes"], 0)
    nodes = set()
    for letter, pins, model, parameters in elements(text):
        nodes.update(pins)
        if letter == "r":
            counts["resistors"] += 1
            counts["ground_resistors"] += any(base(pin) == ground for pin in pins)
        elif letter == "c":
            counts["capacitors"] += 1
        elif model in MOS_MODELS:
            counts["mos"] += 1
            counts["fingers"] += round(float(parameters.get("ng", 1)) * float(parameters.get("m", 1)))
        elif model in KIT_RESISTORS:
            counts["kit_resistors"] += 1
        elif model in KIT_CAPACITORS:
            counts["kit_capacitors"] += 1
    if not counts["mos"]:
        raise StudyError("the netlist holds no sg13_lv_nmos or sg13_lv_pmos")
    counts["nodes"] = len(nodes - {"0"})
    return counts


def join_pieces(text, nets=None):
    """The netlist with every wire resistor of the nets named (default all) shorted.

    Each piece NET__* becomes NET, and the R and C cards left with both ends on one node go.
    """
    kept, shorted = [], 0
    for card in cards(text):
        if card.startswith("."):
            kept.append(card)
            continue
        letter, pins, _, _ = element(card)
        words = card.split()
        renamed = [base(pin) if "__" in pin and (nets is None or base(pin) in nets) else pin for pin in pins]
        if letter in "rc" and renamed[0] == renamed[1] and pins[0] != pins[1]:
            shorted += letter == "r"
            continue
        names = iter(renamed)
        words = [words[0]] + [next(names) if index <= len(pins) else word for index, word in enumerate(words[1:], 1)]
        kept.append(" ".join(words))
    if not shorted:
        raise StudyError(f"no wire resistor lies within {'any net' if nets is None else ', '.join(sorted(nets))}")
    return "\n".join(kept) + "\n"


def drop_capacitors(text):
    kept = [card for card in cards(text) if card.startswith(".") or element(card)[0] != "c"]
    if len(kept) == len(cards(text)):
        raise StudyError("the netlist holds no capacitor card")
    return "\n".join(kept) + "\n"


# DECKS

def transient(deck):
    """The deck's one tran line in its control section as (indent, step, stop, rest), or None."""
    if re.search(r"^[ \t]*\.tran\b", deck, re.IGNORECASE | re.MULTILINE):
        raise StudyError("the deck has a .tran card, and the study times a tran command in .control")
    found = TRAN.findall(deck)
    if len(found) > 1:
        raise StudyError(f"{len(found)} tran lines, and the study times one")
    return found[0] if found else None


def probed(deck, stop_ns, probe):
    """The deck stopped at stop_ns, echoing the stop it had (cost_stop), the time it reached (cost_end) and probe at the end."""
    line = transient(deck)
    if line is None:
        raise StudyError("the deck has no tran line")
    indent, step, stop, rest = line
    lines = [f"let cost_stop = {stop}", 'echo "cost_stop = $&cost_stop"', f"tran {step} {stop_ns:.12g}n{rest}",
             "let cost_end = time[length(time) - 1]", 'echo "cost_end = $&cost_end"',
             f"let cost_probe = {probe}[length(time) - 1]", 'echo "cost_probe = $&cost_probe"']
    return TRAN.sub(lambda _: "\n".join(indent + text for text in lines), deck, count=1)


def stopped(deck, stop_ns):
    """The deck with its transient run to stop_ns."""
    indent, step, _, rest = transient(deck) or (None,) * 4
    if step is None:
        raise StudyError("the deck has no tran line")
    return TRAN.sub(lambda _: f"{indent}tran {step} {stop_ns:.12g}n{rest}", deck, count=1)


def _loads(deck, nets):
    pattern = re.compile(rf"^[ \t]*c\S*[ \t]+({'|'.join(map(re.escape, nets))})[ \t]+0[ \t]+(\S+)[ \t]*\n",
                         re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(deck)
    named = sorted(net.lower() for net, _ in found)
    if found and named != sorted(net.lower() for net in nets):
        raise StudyError(f"the loads found are on {', '.join(named)}, not one on each of {', '.join(nets)}")
    return pattern, {value.lower() for _, value in found}


def with_loads(deck, nets, value):
    """The deck with a capacitor of value from each net named to ground, added where it has none."""
    _, values = _loads(deck, nets)
    if values:
        if values != {value.lower()}:
            raise StudyError(f"the deck's loads are {', '.join(sorted(values))}, not {value}")
        return deck
    start = re.search(r"^[ \t]*\.control\b", deck, re.IGNORECASE | re.MULTILINE)
    if start is None:
        raise StudyError("the deck has no .control section to put the loads before")
    cards = "".join(f"cload_{net} {net} 0 {value}\n" for net in nets)
    return deck[:start.start()] + cards + deck[start.start():]


def without_loads(deck, nets):
    """The deck without its capacitors from the nets named to ground, if it has them."""
    pattern, _ = _loads(deck, nets)
    return pattern.sub("", deck)


# CONFIGURATION

def read_config(path, root):
    """The configuration and the files it includes, with their lists of tables joined."""
    root = Path(root)
    data = tomllib.loads((root / path).read_text())
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        part = read_config(include, root)
        for key, value in part.items():
            if isinstance(value, list) and key != "include":
                data[key] = data.get(key, []) + value
            elif key not in data:
                data[key] = value
    for key in ("bench", "corner", "spec", "fault"):
        data.setdefault(key, [])
    return data


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float, str)):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(map(toml_value, value)) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise StudyError(f"{value!r} has no TOML form here")


def toml_table(name, table):
    return f"[{name}]\n" + "".join(f"{key} = {toml_value(value)}\n" for key, value in table.items())


def row_runs(row, corners):
    """The runs one row needs: (corner, seed, sweep point) for each corner, sample and point of its at."""
    unknown = [corner for corner in row.get("corners", []) if corner not in corners]
    if unknown:
        raise StudyError(f"row {row['name']} names corners {', '.join(unknown)} that the configuration lacks")
    samples = row.get("samples", 0)
    seeds = range(1, samples + 1) if samples else [None]
    sweep = row.get("at", {})
    points = [tuple(zip(sweep, values)) for values in itertools.product(*[value if isinstance(value, list) else [value]
                                                                          for value in sweep.values()])]
    return {(corner, seed, point) for corner in row.get("corners", corners) for seed in seeds for point in points}


def bench_runs(config):
    """Runs of each bench in a sign-off, by its rows and by each fault that names one of them.

    Returns {bench: {"rows": runs, "faults": {fault: runs}}}, the rows whose bench is missing
    and the faults that simulate nothing.
    """
    corners = [corner["name"] for corner in config["corner"]]
    benches = [bench["name"] for bench in config["bench"]]
    cells = config.get("library", {}).get("cells", [])
    rows = {row["name"]: row for row in config["spec"]}
    runs = {bench: {"keys": set(), "faults": {}} for bench in benches}
    unbenched = []
    for row in rows.values():
        bench = row["figure"].split(".")[0]
        if bench in runs:
            runs[bench]["keys"] |= row_runs(row, corners)
        elif bench not in cells:
            unbenched.append(row["name"])
    silent = []
    for fault in config["fault"]:
        target = fault.get("fails", "")
        if not target.startswith("spec:"):
            silent.append(fault["name"])
            continue
        row = rows.get(target.split(":", 1)[1])
        if row is None:
            raise StudyError(f"fault {fault['name']} fails {target}, a row the configuration lacks")
        bench = row["figure"].split(".")[0]
        if bench not in runs:
            raise StudyError(f"fault {fault['name']} fails {target}, whose bench {bench} the configuration lacks")
        runs[bench]["faults"][fault["name"]] = len(row_runs(row, corners))
    counted = {bench: {"rows": len(found["keys"]), "faults": found["faults"]} for bench, found in runs.items()}
    return counted, unbenched, silent


def sampled(config, bench):
    """The most samples any row of the bench asks for."""
    return max([row.get("samples", 0) for row in config["spec"] if row["figure"].split(".")[0] == bench], default=0)


# COST ARITHMETIC

def step_cost(short, long):
    """Seconds of one core per simulated ns, from (ns, seconds) of a short and a long run of one deck."""
    (short_ns, short_seconds), (long_ns, long_seconds) = short, long
    if not long_ns > short_ns:
        raise StudyError(f"the long run, {long_ns:g} ns, is not longer than the short one, {short_ns:g} ns")
    cost = (long_seconds - short_seconds) / (long_ns - short_ns)
    if not cost > 0:
        raise StudyError(f"{long_seconds:g} s for {long_ns:g} ns against {short_seconds:g} s for {short_ns:g} ns gives no "
                         f"positive step cost; lengthen the long run")
    return cost


def estimate(short, cost, ns):
    """Seconds of a run of ns, from (ns, seconds) of a short run and the step cost in s/ns."""
    short_ns, short_seconds = short
    if ns < short_ns:
        raise StudyError(f"{ns:g} ns is shorter than the run it is estimated from, {short_ns:g} ns")
    return short_seconds + cost * (ns - short_ns)


def median(values):
    values = list(values)
    if not values:
        raise StudyError("no run to take a median of")
    return float(numpy.median(values))


# SETTLING

def window_means(time, values, start, width):
    """Means of a piecewise-linear waveform over consecutive windows of width from start.

    Returns each window's middle, counted from start, and its mean.
    """
    time, values = numpy.asarray(time, float), numpy.asarray(values, float)
    if start < time[0] or start + width > time[-1] * (1 + 1e-12):
        raise StudyError(f"no whole window of {width:.6g} s from {start:.6g} s in a record of {time[0]:.6g} to {time[-1]:.6g} s")
    count = int(math.floor((time[-1] - start) / width * (1 + 1e-9)))
    edges = start + width * numpy.arange(count + 1)
    integral = numpy.concatenate([[0.0], numpy.cumsum(numpy.diff(time) * (values[1:] + values[:-1]) / 2)])
    segment = numpy.clip(numpy.searchsorted(time, edges, side="right") - 1, 0, len(time) - 2)
    at_edges = numpy.interp(edges, time, values)
    area = integral[segment] + (edges - time[segment]) * (values[segment] + at_edges) / 2
    return edges[:-1] + width / 2 - start, numpy.diff(area) / width


def _residual(time, values, tau):
    basis = numpy.column_stack([numpy.ones_like(time), numpy.exp(-(time - time[0]) / tau)])
    coefficients, _, _, _ = numpy.linalg.lstsq(basis, values, rcond=None)
    return float(numpy.sum((basis @ coefficients - values) ** 2)), coefficients


def fit_exponential(time, values, limit=None):
    """a, b and tau of the least-squares a + b exp(-(time - time[0]) / tau), and the rms residual over |b|.

    tau is sought between half the shortest spacing and limit, by default a third of the
    record's span; a best fit at either end raises StudyError.
    """
    time, values = numpy.asarray(time, float), numpy.asarray(values, float)
    if len(time) < FIT_POINTS:
        raise StudyError(f"{len(time)} points, and the fit needs at least {FIT_POINTS}")
    if time.shape != values.shape or not numpy.all(numpy.isfinite(time)) or not numpy.all(numpy.isfinite(values)):
        raise StudyError("the record is not finite, or its columns differ in length")
    spacing = numpy.diff(time)
    if numpy.any(spacing <= 0):
        raise StudyError("time does not rise at every point")
    if numpy.ptp(values) == 0:
        raise StudyError("the record does not move")
    span = time[-1] - time[0]
    limit = span / 3 if limit is None else limit
    shortest = spacing.min() / 2
    if not limit > shortest:
        raise StudyError(f"the limit {limit:.6g} s is below the spacing of the record")
    grid = numpy.geomspace(shortest, limit, FIT_GRID)
    errors = [_residual(time, values, tau)[0] for tau in grid]
    best = int(numpy.argmin(errors))
    if best == len(grid) - 1:
        raise StudyError(f"tau fits best at the limit of {limit:.6g} s or past it; run longer")
    if best == 0:
        raise StudyError(f"tau fits best at {shortest:.6g} s or below, faster than the record resolves")

    # Golden-section search in log tau between the neighbours of the best grid point
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if _residual(time, values, math.exp(left))[0] < _residual(time, values, math.exp(right))[0]:
            high = right
        else:
            low = left
    tau = math.exp((low + high) / 2)
    error, (a, b) = _residual(time, values, tau)
    return float(a), float(b), tau, math.sqrt(error / len(time)) / abs(b)


def settling(folder, width_periods, detectors=4):
    """tau and relative residual of each detector's V(OUT) - V(REF) from the RF start, read from a run's folder."""
    folder = Path(folder)
    schedule = read_schedule(folder / "schedule.txt", ["frequency", "ton"])
    time, videos = read_video(folder / "video.txt", detectors)
    width = width_periods / schedule["frequency"]
    fits = []
    for video in videos:
        middles, means = window_means(time, video, schedule["ton"], width)
        _, _, tau, residual = fit_exponential(middles, means)
        fits.append((tau, residual))
    return fits, time[-1] - schedule["ton"]


def slowest(taus):
    """Index and value of the longest time constant."""
    taus = list(taus)
    if not taus:
        raise StudyError("no time constant to compare")
    index = max(range(len(taus)), key=taus.__getitem__)
    return index, taus[index]

