import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def run_bench(tmp_path, bench, standins, params, iref=None):
    """Run a bench deck on stand-in cells and return what it prints as name = value."""
    lines = (ROOT / "benches" / "primitives" / bench).read_text().splitlines()
    if iref is not None:
        # Rewrite the deck's own .param iref, because ngspice takes the last of two.
        found = [index for index, line in enumerate(lines) if re.match(r"^\.param iref = \S+$", line)]
        assert len(found) == 1, f"{bench} holds {len(found)} lines .param iref"
        lines[found[0]] = f".param iref = {iref}"
    parameters = " ".join(f"{name}={value}" for name, value in {"vdd": 1.2, **params}.items())
    deck = [lines[0], f".param {parameters}", f".include {CASES / standins}"] + lines[1:]
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


# MIRROR_DC

MIRRORS = {"small_gain": 1.001, "medium_gain": 1.002}


@pytest.mark.parametrize("gains, worst", [
    ((1.003, 0.995, 1.001, 1.0), -0.5),
    ((1.0, 1.001, 0.995, 1.003), -0.5),
    ((0.997, 1.006, 1.0, 0.999), 0.6),
    ((0.999, 1.0, 1.006, 0.997), 0.6),
])
def test_mirror_bench_reports_largest_error_with_sign(tmp_path, gains, worst):
    params = dict(MIRRORS, **{f"gain{index + 1}": gain for index, gain in enumerate(gains)})
    figures = run_bench(tmp_path, "mirror_dc.sp", "mirror_standins.sp", params)
    assert figures["error_large_pct"] == pytest.approx(worst, abs=1e-6)
    assert figures["error_large_out1_pct"] == pytest.approx((gains[0] - 1) * 100, abs=1e-6)
    assert figures["error_small_pct"] == pytest.approx(0.1, abs=1e-6)
    assert figures["error_medium_pct"] == pytest.approx(0.2, abs=1e-6)
    assert figures["error_large_0v6_pct"] == pytest.approx(worst, abs=1e-6)


def test_mirror_bench_gm_id_of_a_resistor(tmp_path):
    # 10 uA into 50 kohm: d ln(I) / dV = 1 / 0.5 V
    params = dict(MIRRORS, gain1=1, gain2=1, gain3=1, gain4=1)
    figures = run_bench(tmp_path, "mirror_dc.sp", "mirror_standins.sp", params)
    assert figures["gm_id_small"] == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("gains, worst", [((1.003, 0.995, 1.001, 1.0), -0.5), ((0.999, 1.0, 1.006, 0.997), 0.6)])
def test_mirror_bench_reads_the_same_errors_at_30u(tmp_path, gains, worst):
    params = dict(MIRRORS, **{f"gain{index + 1}": gain for index, gain in enumerate(gains)})
    at_10u = run_bench(tmp_path, "mirror_dc.sp", "mirror_standins.sp", params, iref="10u")
    at_30u = run_bench(tmp_path, "mirror_dc.sp", "mirror_standins.sp", params, iref="30u")
    errors = [name for name in at_10u if name.startswith("error_")]
    assert len(errors) == 10
    for name in errors:
        assert at_30u[name] == pytest.approx(at_10u[name], abs=1e-6), name
    assert at_30u["error_large_pct"] == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("size", ["small", "medium", "large"])
def test_mirror_bench_gm_id_of_a_resistor_at_30u(tmp_path, size):
    # 30 uA into 50 kohm: d ln(I) / dV = 1 / 1.5 V
    params = dict(MIRRORS, gain1=1, gain2=1, gain3=1, gain4=1)
    figures = run_bench(tmp_path, "mirror_dc.sp", "mirror_standins.sp", params, iref="30u")
    assert figures[f"gm_id_{size}"] == pytest.approx(1 / 1.5, rel=1e-3)


def test_mirror_bench_without_a_cell_prints_nothing(tmp_path):
    params = dict(MIRRORS, gain1=1, gain2=1, gain3=1, gain4=1)
    figures = run_bench(tmp_path, "mirror_dc.sp", "pair_standins.sp", params)
    assert "error_large_pct" not in figures


# PAIR_DC

@pytest.mark.parametrize("offset", [150e-6, -150e-6])
def test_pair_bench_reads_a_known_offset(tmp_path, offset):
    params = {"offset_small": offset, "offset_medium": -offset, "offset_large": offset / 2}
    figures = run_bench(tmp_path, "pair_dc.sp", "pair_standins.sp", params)
    assert figures["offset_small_uv"] == pytest.approx(offset * 1e6, abs=0.01)
    assert figures["offset_medium_uv"] == pytest.approx(-offset * 1e6, abs=0.01)
    assert figures["offset_large_uv"] == pytest.approx(offset * 0.5e6, abs=0.01)


def test_pair_bench_offset_outside_its_sweep_prints_nothing(tmp_path):
    params = {"offset_small": 0.06, "offset_medium": 0, "offset_large": 0}
    figures = run_bench(tmp_path, "pair_dc.sp", "pair_standins.sp", params)
    assert "offset_small_uv" not in figures


# RESISTOR_DC

def ladder(**changed):
    segments = {f"segment{index}": 1000 for index in range(1, 17)}
    segments.update(changed)
    return dict(segments, small_a=2600, small_b=2600, medium_a=27000, medium_b=27000)


def test_resistor_bench_reads_ab_ratio_both_ways(tmp_path):
    params = dict(ladder(), small_a=2602.6, small_b=2600, medium_a=27000, medium_b=27027)
    figures = run_bench(tmp_path, "resistor_dc.sp", "array_standins.sp", params)
    assert figures["error_small_pct"] == pytest.approx(0.1, rel=1e-5)
    assert figures["error_medium_pct"] == pytest.approx((27000 / 27027 - 1) * 100, rel=1e-5)


@pytest.mark.parametrize("changed", [{"segment1": 1016, "segment16": 992}, {"segment1": 992, "segment16": 1016}])
def test_resistor_bench_reports_largest_segment_and_tap(tmp_path, changed):
    figures = run_bench(tmp_path, "resistor_dc.sp", "array_standins.sp", ladder(**changed))
    segments = [ladder(**changed)[f"segment{index}"] for index in range(1, 17)]
    lsb = sum(segments) / 16
    taps = [sum(segments[:index]) / lsb - index for index in range(1, 16)]
    worst_tap = max(taps, key=abs)
    assert figures["error_large_pct"] == pytest.approx((1016 / lsb - 1) * 100, rel=1e-5)
    assert figures["tap_error_large_lsb"] == pytest.approx(worst_tap, rel=1e-5)
    assert abs(worst_tap) > 0.015 and (worst_tap > 0) == (changed["segment1"] > 1000)
    assert figures["tap8_error_large_lsb"] == pytest.approx(taps[7], rel=1e-5)


# CAPACITOR_AC

def test_capacitor_bench_reads_known_ratios(tmp_path):
    params = {"small_ca": "100.5f", "small_cb": "100f", "medium_ca": "400f", "medium_cb": "402f",
              "large_ca": "900f", "large_cb": "900f", "small_cab": "5f", "medium_cab": "30f", "large_cab": "70f"}
    figures = run_bench(tmp_path, "capacitor_ac.sp", "array_standins.sp", params)
    assert figures["error_small_pct"] == pytest.approx(0.5, abs=1e-6)
    assert figures["error_medium_pct"] == pytest.approx((400 / 402 - 1) * 100, abs=1e-6)
    assert figures["error_large_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["ca_small_ff"] == pytest.approx(100.5, rel=1e-6)
    assert (figures["coupling_small_ff"], figures["coupling_medium_ff"], figures["coupling_large_ff"]) == \
        pytest.approx((5.0, 30.0, 70.0), rel=1e-6)
