import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from modcellkit.checks import wiring

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def run_wiring(netlist, *options):
    return subprocess.run([sys.executable, "-m", "modcellkit.checks.wiring", str(netlist), *options],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def printed(netlist, cell="pair_case"):
    result = run_wiring(netlist, "--cell", cell)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


# KNOWN CAPACITANCES

def test_known_pair_sums_each_net():
    figures = printed(CASES / "wiring_pair.spice")
    assert figures["wiring_da_ff"] == pytest.approx(4.75, rel=1e-5)
    assert figures["wiring_db_ff"] == pytest.approx(2.75, rel=1e-5)
    assert figures["wiring_ga_ff"] == pytest.approx(1.0, rel=1e-5)
    assert figures["wiring_gb_ff"] == pytest.approx(0.9, rel=1e-5)
    assert figures["drain_pct"] == pytest.approx((4.75 / 2.75 - 1) * 100, rel=1e-5)
    assert figures["gate_pct"] == pytest.approx((1.0 / 0.9 - 1) * 100, rel=1e-5)


def test_capacitor_within_one_net_is_left_out():
    elements = wiring.capacitors((CASES / "wiring_pair.spice").read_text(), "pair_case")
    assert ("DA__p0", "DA__p1", pytest.approx(10e-15)) in elements
    assert wiring.wiring_capacitance(elements, "DA") == pytest.approx(4.75e-15)


def test_only_the_named_cell_is_read():
    figures = printed(CASES / "wiring_pair.spice", "other_case")
    assert figures["drain_pct"] == pytest.approx(100.0, rel=1e-6)
    assert figures["gate_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("node, net", [("DA", "DA"), ("da__p1", "DA"), ("DAX__p0", "DAX"), ("0", "0")])
def test_piece_belongs_to_its_net(node, net):
    assert wiring.net_of(node) == net


@pytest.mark.parametrize("text, farads", [
    ("1f", 1e-15), ("1.5fF", 1.5e-15), ("400a", 4e-16), ("6.85175e-16", 6.85175e-16), ("2E-15", 2e-15),
    ("1meg", 1e6), ("1m", 1e-3), ("0", 0.0),
])
def test_spice_numbers(text, farads):
    assert wiring.spice_number(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["1,5f", "1.5x", "f", "", "1e", "1.5ff2"])
def test_garbled_numbers(text):
    with pytest.raises(ValueError):
        wiring.spice_number(text)


# SIGN AND LIMIT

@pytest.mark.parametrize("case, drain, gate", [
    ("wiring_da_larger.spice", 50.0, -100 / 3),
    ("wiring_db_larger.spice", -100 / 3, 50.0),
])
def test_imbalance_sign_both_ways(case, drain, gate):
    figures = printed(CASES / case)
    assert figures["drain_pct"] == pytest.approx(drain, rel=1e-5)
    assert figures["gate_pct"] == pytest.approx(gate, rel=1e-5)


def test_just_past_the_limits():
    figures = printed(CASES / "wiring_past_limit.spice")
    assert figures["drain_pct"] == pytest.approx(0.051, abs=1e-5)
    assert figures["gate_pct"] == pytest.approx(-2.05, abs=1e-4)
    assert figures["drain_pct"] > 0.05 and figures["gate_pct"] < -2


def test_just_inside_the_limits():
    figures = printed(CASES / "wiring_inside_limit.spice")
    assert figures["drain_pct"] == pytest.approx(0.049, abs=1e-5)
    assert figures["gate_pct"] == pytest.approx(-1.95, abs=1e-4)
    assert -2 < figures["gate_pct"] and figures["drain_pct"] < 0.05


# INPUTS THAT MUST FAIL

@pytest.mark.parametrize("case, says", [
    ("wiring_garbled.spice", "cannot read the value"),
    ("wiring_model_capacitor.spice", "cannot read capacitor"),
    ("wiring_negative.spice", "has value"),
    ("wiring_without_db.spice", "net DB has no capacitance"),
    ("wiring_zero_db.spice", "net DB has zero capacitance"),
])
def test_bad_netlist_fails(case, says):
    result = run_wiring(CASES / case, "--cell", "pair_case")
    assert result.returncode != 0
    assert says in result.stderr
    assert "drain_pct" not in result.stdout


def test_missing_netlist_fails(tmp_path):
    result = run_wiring(tmp_path / "none.spice", "--cell", "pair_case")
    assert result.returncode != 0
    assert "cannot read netlist" in result.stderr


def test_unreadable_netlist_fails(tmp_path):
    result = run_wiring(tmp_path, "--cell", "pair_case")
    assert result.returncode != 0
    assert "cannot read netlist" in result.stderr


def test_netlist_without_cell_option_fails():
    result = run_wiring(CASES / "wiring_pair.spice")
    assert result.returncode != 0
    assert "drain_pct" not in result.stdout


def test_absent_cell_fails():
    result = run_wiring(CASES / "wiring_pair.spice", "--cell", "pair_absent")
    assert result.returncode != 0
    assert "no .subckt pair_absent" in result.stderr


# AGAINST AN AC SIMULATION

@pytest.mark.parametrize("net", ["DA", "DB", "GA", "GB"])
def test_sum_equals_ac_current(tmp_path, net):
    # The 5 ohm pieces are far below the reactance of a few fF at 1 MHz, and
    # every other port is held at ac ground, which leaves omega C as the current.
    frequency = 1e6
    ports = ["DA", "DB", "GA", "GB", "S", "VSS"]
    sources = [f"v{port} {port.lower()} 0 dc 0 ac {1 if port == net else 0}" for port in ports]
    deck = ["wiring_ac: capacitance seen by one net", f".include {CASES / 'wiring_pair.spice'}",
            "xcase da db ga gb s vss pair_case", *sources,
            ".control", f"ac lin 1 {frequency:g} {frequency:g}",
            f"let capacitance = mag(i(v{net})) / (2 * pi * {frequency:g}) * 1e15",
            'echo "capacitance_ff = $&capacitance"', ".endc", ".end"]
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60, env=dict(os.environ, OMP_NUM_THREADS="1"))
    simulated = dict(FIGURE.findall(result.stdout))
    assert "capacitance_ff" in simulated, result.stdout + result.stderr

    elements = wiring.capacitors((CASES / "wiring_pair.spice").read_text(), "pair_case")
    summed = wiring.wiring_capacitance(elements, net) * 1e15
    assert math.isclose(float(simulated["capacitance_ff"]), summed, rel_tol=0.01)
