import csv
import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cost  # noqa: E402
from cost import StudyError  # noqa: E402
from detection import RecordError  # noqa: E402

ROOT = Path(__file__).resolve().parents[3]
CONFIG = "signoff/detector_quad.toml"
CORNERS = ["tt", "ss_hot_low"]
STEP_BENCH = "response"
SHORT_NS = 1
LONG_NS = 40
DIRECT_LIMIT_S = 600
CORES = 2
GROUND = "VSS"
PROBE = "v(out1)"
LOADS = [f"{kind}{index}" for index in range(1, 5) for kind in ("out", "ref")]
LOAD = "0.5p"
WINDOW_PERIODS = 1
VARIANTS = [
    ("vss_shorted", f"{GROUND} wire resistors shorted", lambda cells: cost.join_pieces(cells, {GROUND})),
    ("wires_shorted", "every wire resistor shorted", cost.join_pieces),
    ("no_wire_c", "wire capacitors removed", cost.drop_capacitors),
]


@dataclass
class Deck:
    bench: str
    corner: str
    netlist: str
    text: str
    cells: str
    spice: Path
    stop_ns: float | None


@dataclass
class Run:
    name: str
    deck: Deck
    text: str
    cells: str
    stop_ns: float | None
    weight: float


# STUDY CONFIGURATION

def write_study(config, out):
    """A configuration whose benches are the quad's decks stopped after SHORT_NS, so that signoff writes each run's deck."""
    folder = out / "study"
    folder.mkdir(parents=True)
    main = tomllib.loads((ROOT / CONFIG).read_text())
    kept = {key: value for key, value in main.items() if key not in ("name", "bench", "fault", "spec")}
    text = "".join(f"{key} = {cost.toml_value(value)}\n" for key, value in kept.items() if not isinstance(value, dict))
    text += "".join("\n" + cost.toml_table(key, value) for key, value in kept.items() if isinstance(value, dict))
    for bench in config["bench"]:
        deck = (ROOT / bench["deck"]).read_text()
        if cost.transient(deck):
            deck = cost.probed(deck, SHORT_NS, PROBE)
        (folder / f"{bench['name']}.sp").write_text(deck)
        entry = {"name": f"cost_{bench['name']}", "deck": str(folder / f"{bench['name']}.sp")}
        entry.update({key: bench[key] for key in ("minutes", "may_fail", "as_printed") if key in bench})
        text += "\n[[bench]]\n" + "".join(f"{key} = {cost.toml_value(value)}\n" for key, value in entry.items())
        if cost.sampled(config, bench["name"]):
            if not cost.transient(deck):
                raise StudyError(f"bench {bench['name']} has samples and no tran line to probe")
            # Two samples, because signoff refuses a sampled row whose samples all print the same
            text += (f"\n[[spec]]\nname = \"cost_{bench['name']}_samples\"\nfigure = \"cost_{bench['name']}.cost_probe\"\n"
                     "min = -1000\nmax = 1000\nsamples = 2\n")
    (folder / "study.toml").write_text(text)
    return folder / "study.toml"


def write_deck(study, bench, corner, netlist, out):
    """Let signoff write and run the short deck of one bench at one corner; return its deck, cells and start-up file."""
    name = f"{bench}_{corner}_{netlist}"
    folder = out / "decks" / name
    command = ["signoff", "sim", str(study), f"cost_{bench}", "--corner", corner, "-j", "1", "--out", str(folder)]
    if netlist == "schematic":
        command.append("--schematic")
    log = out / "decks" / f"{name}.txt"
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode:
        raise StudyError(f"{' '.join(command)} exited with {done.returncode}; see {log}")
    runs = folder / "spec" / f"cost_{bench}"
    run = next((runs / candidate for candidate in (corner, f"{corner}_sample_1") if (runs / candidate).is_dir()), None)
    if run is None:
        raise StudyError(f"{runs} holds no run folder for {corner}")
    text = (run / "run.sp").read_text()
    stop_ns = None
    if cost.transient(text):
        values = cost.log_values((run / "run.log").read_text(), ["cost_stop", "cost_end"])
        if abs(values["cost_end"] * 1e9 - SHORT_NS) > 1e-6 * SHORT_NS:
            raise StudyError(f"{run}: the short run ended at {values['cost_end']:.6g} s, not {SHORT_NS} ns")
        stop_ns = values["cost_stop"] * 1e9
    return Deck(bench, corner, netlist, text, (run / "cells.spice").read_text(), folder / "spice", stop_ns)


# RUNS

def simulate(run, folder):
    """User CPU seconds of one ngspice run, which must end cleanly and, for a transient, at its stop."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(run.text)
    (folder / "cells.spice").write_text(run.cells)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(run.deck.spice), PDK="ihp-sg13g2")
    with open(folder / "run.log", "w") as stream:
        done = subprocess.run(["/usr/bin/time", "-f", "%U %S %e", "-o", "cpu.txt", "ngspice", "-b", "run.sp"],
                              cwd=folder, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    log = (folder / "run.log").read_text(errors="replace")
    if done.returncode:
        raise StudyError(f"{folder}: ngspice exited with {done.returncode}")
    errors = cost.log_errors(log)
    if errors:
        raise StudyError(f"{folder}: {errors[0]}")
    if run.stop_ns is None:
        if not cost.log_figures(log):
            raise StudyError(f"{folder}: the run printed no 'name = number'")
    else:
        end = cost.log_values(log, ["cost_end"])["cost_end"] * 1e9
        if abs(end - run.stop_ns) > 1e-6 * run.stop_ns:
            raise StudyError(f"{folder}: the run ended at {end:.6g} ns, not {run.stop_ns:.6g} ns")
    return cost.read_cpu(folder / "cpu.txt")[0]


def run_all(runs, out, record):
    """Run every run, CORES at a time and the heaviest first, and return {name: user seconds}."""
    seconds = {}
    with ThreadPoolExecutor(CORES) as pool:
        futures = {pool.submit(simulate, run, out / "runs" / run.name): run
                   for run in sorted(runs, key=lambda run: -run.weight)}
        try:
            for future in as_completed(futures):
                run = futures[future]
                seconds[run.name] = future.result()
                record.writerow([run.name, run.deck.bench, run.deck.netlist, run.deck.corner,
                                 "" if run.stop_ns is None else f"{run.stop_ns:g}", f"{seconds[run.name]:.2f}"])
                print(f"{run.name}: {seconds[run.name]:.1f} s", file=sys.stderr, flush=True)
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return seconds


def pair_runs(deck, label, repeats, cells=None):
    """Runs of a deck to SHORT_NS and to LONG_NS, each repeated."""
    factor = 1 if deck.netlist == "schematic" else 4
    return [Run(f"{label}_{length}ns_{repeat}", deck, cost.stopped(deck.text, length), deck.cells if cells is None else cells,
                length, length * factor) for length in (SHORT_NS, LONG_NS) for repeat in range(1, repeats + 1)]


def pair_cost(seconds, label, repeats):
    """(ns, median seconds) of the short runs, and the step cost in s/ns."""
    short = (SHORT_NS, cost.median(seconds[f"{label}_{SHORT_NS}ns_{repeat}"] for repeat in range(1, repeats + 1)))
    long = (LONG_NS, cost.median(seconds[f"{label}_{LONG_NS}ns_{repeat}"] for repeat in range(1, repeats + 1)))
    return short, cost.step_cost(short, long)


# TABLE

def number(value):
    if value >= 100:
        return f"{value:,.0f}"
    return f"{value:#.3g}" if value < 10 else f"{value:.1f}"


def pair(values):
    return " / ".join(number(value) for value in values)


def table(rows):
    lines = ["| Quantity | Value | Basis |", "|---|---|---|"]
    lines += [f"| {quantity} | {value} | {basis} |" for quantity, value, basis in rows]
    return "\n".join(lines)


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode or not done.stdout.strip():
        raise StudyError(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


# STUDY

def element_rows(config):
    cell = config["library"]["cells"][0]
    schematic = cost.count_elements((ROOT / config["library"]["schematic"].format(cell=cell)).read_text(), GROUND)
    extracted = cost.count_elements((ROOT / "build" / "extracted" / f"{cell}.spice").read_text(), GROUND)
    rows = []
    for key, quantity, basis in [
            ("mos", "MOS instances", "sg13_lv_nmos and sg13_lv_pmos cards"),
            ("fingers", "MOS fingers", "ng times m of each instance"),
            ("resistors", "R elements", "wire resistors and Magic's 1e15 ohm ties to ground"),
            ("ground_resistors", f"R elements on {GROUND}", f"either end on a piece of {GROUND}"),
            ("capacitors", "C elements", ""),
            ("kit_resistors", "Kit resistors", ", ".join(sorted(cost.KIT_RESISTORS))),
            ("kit_capacitors", "Kit capacitors", ", ".join(sorted(cost.KIT_CAPACITORS))),
            ("nodes", "Nodes", "inside the cell, ports included")]:
        rows.append((f"{quantity}, schematic / extracted", f"{schematic[key]} / {extracted[key]}", basis))
    return rows


def make_decks(config, benches, out):
    study_config = write_study(config, out)
    requests = [(bench, corner, "extracted") for bench in benches for corner in CORNERS]
    requests += [(STEP_BENCH, corner, "schematic") for corner in CORNERS]
    with ThreadPoolExecutor(CORES) as pool:
        decks = dict(zip(requests, pool.map(lambda request: write_deck(study_config, *request, out), requests)))
    for key, deck in decks.items():
        print(f"deck {'_'.join(key)}: {'small-signal' if deck.stop_ns is None else f'{deck.stop_ns:g} ns'}", file=sys.stderr)
    if decks[(STEP_BENCH, CORNERS[0], "extracted")].stop_ns is None:
        raise StudyError(f"bench {STEP_BENCH} has no transient to time")
    return decks


def measure(decks, benches, out, settle_ns, repeats):
    """Every timed run: step pairs, netlist variants, small-signal benches, then whole or paired transient benches and settling.

    Returns {run name: user seconds}, the step costs and short runs of STEP_BENCH, and how each transient bench was costed.
    """
    with open(out / "runs.csv", "w", newline="") as stream:
        record = csv.writer(stream)
        record.writerow(["run", "bench", "netlist", "corner", "simulated_ns", "user_s"])

        first = []
        for netlist in ("schematic", "extracted"):
            for corner in CORNERS:
                first += pair_runs(decks[(STEP_BENCH, corner, netlist)], f"step_{netlist}_{corner}", repeats)
        typical = decks[(STEP_BENCH, CORNERS[0], "extracted")]
        for slug, _, change in VARIANTS:
            first += pair_runs(typical, f"variant_{slug}", repeats, change(typical.cells))
        for bench in benches:
            for corner in CORNERS:
                deck = decks[(bench, corner, "extracted")]
                if deck.stop_ns is None:
                    first += [Run(f"bench_{bench}_{corner}_{repeat}", deck, deck.text, deck.cells, None, 0)
                              for repeat in range(1, repeats + 1)]
        seconds = run_all(first, out, record)

        steps, shorts = {}, {}
        for netlist in ("schematic", "extracted"):
            for corner in CORNERS:
                shorts[(netlist, corner)], steps[(netlist, corner)] = pair_cost(seconds, f"step_{netlist}_{corner}", repeats)

        # A run predicted past DIRECT_LIMIT_S is costed from its own short and long runs instead,
        # which keeps the study near half an hour on two cores.
        second, plans = [], {}
        for bench in benches:
            for corner in CORNERS:
                deck = decks[(bench, corner, "extracted")]
                if deck.stop_ns is None:
                    continue
                predicted = cost.estimate(shorts[("extracted", corner)], steps[("extracted", corner)], deck.stop_ns)
                if predicted <= DIRECT_LIMIT_S:
                    plans[(bench, corner)] = "direct"
                    second.append(Run(f"bench_{bench}_{corner}", deck, cost.stopped(deck.text, deck.stop_ns), deck.cells,
                                      deck.stop_ns, 4 * deck.stop_ns))
                else:
                    plans[(bench, corner)] = "paired"
                    second += pair_runs(deck, f"bench_{bench}_{corner}", repeats)
        for corner in CORNERS:
            deck = decks[(STEP_BENCH, corner, "extracted")]
            stopped = cost.stopped(deck.text, settle_ns)
            second.append(Run(f"settle_loaded_{corner}", deck, cost.with_loads(stopped, LOADS, LOAD), deck.cells, settle_ns,
                              4 * settle_ns))
            second.append(Run(f"settle_unloaded_{corner}", deck, cost.without_loads(stopped, LOADS), deck.cells, settle_ns,
                              4 * settle_ns))
        seconds.update(run_all(second, out, record))
    return seconds, steps, plans


def step_rows(seconds, steps, repeats):
    corners = " / ".join(CORNERS)
    rows = [(f"Step cost, schematic (s/ns, {corners})", pair(steps[("schematic", corner)] for corner in CORNERS),
             f"{STEP_BENCH} deck, user CPU of {LONG_NS} ns less {SHORT_NS} ns over the difference, median of {repeats}"),
            (f"Step cost, extracted (s/ns, {corners})", pair(steps[("extracted", corner)] for corner in CORNERS), "as above"),
            (f"Extracted over schematic ({corners})",
             " / ".join(f"{steps[('extracted', corner)] / steps[('schematic', corner)]:.2f}" for corner in CORNERS), "")]
    for slug, description, _ in VARIANTS:
        _, step = pair_cost(seconds, f"variant_{slug}", repeats)
        rows.append((f"Step cost, extracted, {description} (s/ns, {CORNERS[0]})", number(step),
                     f"against {number(steps[('extracted', CORNERS[0])])} s/ns as extracted"))
    return rows


def settling_rows(out):
    rows, worst = [], {}
    for load, description in (("loaded", f"with {LOAD}F loads"), ("unloaded", "without loads")):
        for corner in CORNERS:
            fits, span = cost.settling(out / "runs" / f"settle_{load}_{corner}", WINDOW_PERIODS)
            taus = [tau * 1e9 for tau, _ in fits]
            worst[(load, corner)] = cost.slowest(taus)
            rows.append((f"Settling tau {description}, {corner} (ns, detectors 1 to 4)", ", ".join(f"{tau:.1f}" for tau in taus),
                         f"{span * 1e9:.0f} ns from the RF start in {WINDOW_PERIODS}-period windows, rms residual at most "
                         f"{100 * max(residual for _, residual in fits):.2f} % of the step"))
    for load, description in (("loaded", "with loads"), ("unloaded", "without loads")):
        rows.append((f"Slowest tau {description} (ns, {' / '.join(CORNERS)})", pair(worst[(load, corner)][1] for corner in CORNERS),
                     "detector " + " / ".join(str(worst[(load, corner)][0] + 1) for corner in CORNERS)))
    return rows


def bench_rows(config, benches, decks, seconds, plans, repeats):
    counted, unbenched, silent = cost.bench_runs(config)
    rows, total_low, total_high = [], 0.0, 0.0
    for bench in benches:
        per_run, bases = [], []
        sample = ", sample 1" if cost.sampled(config, bench) else ""
        for corner in CORNERS:
            deck = decks[(bench, corner, "extracted")]
            if deck.stop_ns is None:
                per_run.append(cost.median(seconds[f"bench_{bench}_{corner}_{repeat}"] for repeat in range(1, repeats + 1)))
                bases.append(f"measured, small-signal, median of {repeats}")
            elif plans[(bench, corner)] == "direct":
                per_run.append(seconds[f"bench_{bench}_{corner}"])
                bases.append(f"measured, {deck.stop_ns:g} ns{sample}")
            else:
                short, step = pair_cost(seconds, f"bench_{bench}_{corner}", repeats)
                per_run.append(cost.estimate(short, step, deck.stop_ns))
                bases.append(f"estimated, {deck.stop_ns:g} ns at the bench's own {step:.3g} s/ns plus its {SHORT_NS} ns run{sample}")
        basis = bases[0] if len(set(bases)) == 1 else "; ".join(f"{corner} {text}" for corner, text in zip(CORNERS, bases))
        rows.append((f"`{bench}`, one run (s, {' / '.join(CORNERS)})", pair(per_run), basis))
        runs = counted[bench]["rows"] + sum(counted[bench]["faults"].values())
        low, high = runs * min(per_run), runs * max(per_run)
        total_low += low
        total_high += high
        faults = "".join(f", fault {name} {count}" for name, count in counted[bench]["faults"].items())
        rows.append((f"`{bench}` in CI (core-s)", f"{number(low)} to {number(high)}",
                     f"{runs} runs (rows {counted[bench]['rows']}{faults}) at the cheaper and at the dearer corner's cost"))
    rows.append(("All benches in CI (core-s)", f"{number(total_low)} to {number(total_high)}", "sum of the rows above"))
    rows.append(("All benches on two cores (minutes)", f"{total_low / 2 / 60:.0f} to {total_high / 2 / 60:.0f}",
                 "the limit is 60 minutes for the whole of CI"))
    if unbenched:
        rows.append(("Rows with no bench", ", ".join(unbenched), "not simulated"))
    if silent:
        rows.append(("Faults that simulate nothing", ", ".join(silent), "their rebuild and extraction are not counted"))
    return rows


def study(out, settle_ns, repeats):
    config = cost.read_config(CONFIG, ROOT)
    names = [corner["name"] for corner in config["corner"]]
    missing = [corner for corner in CORNERS if corner not in names]
    if missing:
        raise StudyError(f"{CONFIG} has no corner {', '.join(missing)}")
    benches = [bench["name"] for bench in config["bench"]]
    if STEP_BENCH not in benches:
        raise StudyError(f"{CONFIG} has no bench {STEP_BENCH}")
    for folder in ("study", "decks", "runs"):
        shutil.rmtree(out / folder, ignore_errors=True)
    (out / "decks").mkdir(parents=True)

    rows = element_rows(config)
    decks = make_decks(config, benches, out)
    seconds, steps, plans = measure(decks, benches, out, settle_ns, repeats)
    rows += step_rows(seconds, steps, repeats)
    rows += settling_rows(out)
    rows += bench_rows(config, benches, decks, seconds, plans, repeats)

    text = (f"Made by `benches/studies/detector_cost/run.sh` at {commit()}: user CPU of one ngspice thread a run, "
            f"{CORES} runs at a time.\n\n{table(rows)}\n")
    (out / "cost.md").write_text(text)
    print(text, end="")


def main(argv):
    if len(argv) != 4:
        print("usage: study.py OUT SETTLE_NS REPEATS", file=sys.stderr)
        return 2
    try:
        out, settle_ns, repeats = Path(argv[1]).resolve(), float(argv[2]), int(argv[3])
        if settle_ns <= 0 or repeats < 1:
            raise StudyError(f"settle length {settle_ns:g} ns and {repeats} repeats: both must be positive")
        study(out, settle_ns, repeats)
    except (StudyError, RecordError, OSError, ValueError, KeyError) as error:
        print(f"study.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
