import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from modcellkit import spice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "detector_quad"
CASES = Path(__file__).parent / "cases" / "detector"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
CORNERS = tomllib.loads((ROOT / "signoff" / "detector_quad.limits.toml").read_text())["corner"]
SIZES = json.loads((ROOT / "blocks" / "detector_quad.json").read_text())
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CARRIER = 5e9
# Every NMOS whose source is on VSS, so together they carry the whole supply current
SUNK = ["mb", "sink_ms", "mn"] + [f"{device}{index}" for index in range(1, 5)
                                  for device in ("m1_", "m1r_", "sink", "sinkr")]
CASCODES = ["mcb"] + [f"{device}{index}" for index in range(1, 5) for device in ("mc", "mcr")]


# RUNNING DECKS

def run_deck(directory, deck, header, before_end=(), timeout=600):
    """Run a deck with header lines after its title; return its figures (name -> values in order) and its log."""
    lines = Path(deck).read_text().splitlines()
    if before_end:
        ends = [index for index, line in enumerate(lines) if line.strip() == ".endc"]
        assert len(ends) == 1, f"{deck} holds {len(ends)} lines .endc"
        lines[ends[0]:ends[0]] = list(before_end)
    result = spice.run(directory, "\n".join([lines[0], *header, *lines[1:]]) + "\n", timeout=timeout)
    figures = {}
    for name, value in FIGURE.findall(result.stdout):
        figures.setdefault(name, []).append(float(value))
    return figures, result.stdout + result.stderr


def simulate(directory, deck, corner, netlist, params=None, before_end=(), timeout=600):
    """Run a deck on the quad's netlist at a corner; any ngspice error fails the test."""
    header = spice.corner_header(corner)
    if params:
        header.append(".param " + " ".join(f"{name}={value}" for name, value in params.items()))
    header.append(f".include {netlist}")
    figures, log = run_deck(directory, deck, header, before_end, timeout)
    errors = [line for line in log.splitlines() if "error" in line.lower() or "failed" in line.lower()]
    assert not errors, f"{deck} at {corner['name']}: {errors[:3]}"
    return figures


def single(figures):
    assert all(len(values) == 1 for values in figures.values()), "a figure printed twice"
    return {name: values[0] for name, values in figures.items()}


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("quad")
    subprocess.run([sys.executable, "-m", "modcellkit", "build", str(ROOT / "blocks" / "detector_quad.json"),
                    "--out", str(out)], cwd=ROOT, check=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    path = out / "netlist" / "detector_quad.spice"
    assert path.is_file()
    return path


def operating_point(directory, corner, netlist):
    params = {"rt_width": f"{SIZES['rt_width_um']}u", "rt_length": f"{SIZES['rt_length_um']}u",
              "rhigh_width": f"{SIZES['rhigh_width_um']}u", "rg_length": f"{SIZES['rg_length_um']}u",
              "cc_side": f"{SIZES['cc_side_um']}u"}
    values = single(simulate(directory, CASES / "small_op_values.sp", corner, netlist, params))
    assert len(values) == 4 + 7 * (len(SUNK) + len(CASCODES) + 9) + 8, "operating point incomplete"
    return values


# HAND CALCULATIONS

def s11_hand_db(termination, coupling, gate_capacitance, feed, frequency=CARRIER, impedance=50):
    """|S11| in dB of RT in parallel with CC in series with RG parallel to the gate capacitance.

    VB is taken as AC ground, and the gate capacitance must include the overlaps
    (PSP reports cgsol and cgdol apart from cgg).
    """
    omega = 2 * math.pi * frequency
    gate = 1 / (1j * omega * gate_capacitance)
    branch = 1 / (1j * omega * coupling) + feed * gate / (feed + gate)
    inward = termination * branch / (termination + branch)
    return 20 * math.log10(abs((inward - impedance) / (inward + impedance)))


def side_noise(values, square_law, cascode, load, follower, sink, temperature):
    """Noise density squared (V^2/Hz) at OUT or REF from one side of a detector, at 1 MHz.

    The load node sees the channel noise of M1, 2 q I_D (equal to 4 k T (n / 2) gm
    in weak inversion, where gm = I_D / (n U_T)), and the thermal noise of RG at the
    gate times gm squared, since CC is open at 1 MHz, both passed by the cascode in
    the ratio of its source conductance to that and M1's output conductance; the
    cascode's own 2 q I_D in the ratio of M1's output conductance to the same sum;
    and the thermal noise of RL. This current flows into RL
    parallel to the cascoded output resistance, and the follower passes the load
    node with gain gm / (gm + gmb + gds + gds of the sink). The follower and its sink
    add their own 2 q I_D into the same output conductance. VB and VC are common to
    M1 and M1R, so their noise cancels in OUT - REF. The video pole is left out
    because it lies about ten times above 1 MHz.
    """
    thermal = 4 * BOLTZMANN * temperature
    below = values[f"{square_law}_gds"]
    source = values[f"{cascode}_gm"] + values[f"{cascode}_gmb"] + values[f"{cascode}_gds"]
    passed = source / (source + below)
    drain_current = ((2 * CHARGE * values[f"{square_law}_ids"] + values[f"{square_law}_gm"] ** 2 * thermal
                      * values["rg_ohm"]) * passed ** 2 + thermal / values[load]
                     + 2 * CHARGE * values[f"{cascode}_ids"] * (1 - passed) ** 2)
    output = (1 + source / below) / values[f"{cascode}_gds"] + 1 / below
    drain_resistance = 1 / (1 / values[load] + 1 / output)
    conductance = (values[f"{follower}_gm"] + values[f"{follower}_gmb"] + values[f"{follower}_gds"]
                   + values[f"{sink}_gds"])
    gain = values[f"{follower}_gm"] / conductance
    own = 2 * CHARGE * (values[f"{follower}_ids"] + values[f"{sink}_ids"]) / conductance ** 2
    return drain_current * (drain_resistance * gain) ** 2 + own


def noise_hand_nv(values, index, temperature):
    """OUT - REF density in nV/sqrt(Hz): the two sides are uncorrelated, so their powers add."""
    detector = side_noise(values, f"m1_{index}", f"mc{index}", f"rl{index}_ohm", f"sf{index}", f"sink{index}",
                          temperature)
    replica = side_noise(values, f"m1r_{index}", f"mcr{index}", f"rlr{index}_ohm", f"sfr{index}", f"sinkr{index}",
                         temperature)
    return math.sqrt(detector + replica) * 1e9


def test_s11_hand_calculation_of_a_bare_termination():
    # a vanishing coupling capacitor leaves RT alone
    assert s11_hand_db(50 * (1 + 0.1) / (1 - 0.1), 1e-21, 50e-15, 3e3) == pytest.approx(-20, abs=1e-3)


# HAND CALCULATIONS AGAINST THE BENCHES

@pytest.mark.parametrize("corner", CORNERS, ids=[corner["name"] for corner in CORNERS])
def test_s11_against_hand_calculation(tmp_path, netlist, corner):
    values = operating_point(tmp_path / "op", corner, netlist)
    simulated = simulate(tmp_path / "sparam", BENCHES / "sparam.sp", corner, netlist)["s11_db"]
    assert len(simulated) == 4
    for index, s11 in enumerate(simulated, start=1):
        device = f"m1_{index}"
        gate = values[f"{device}_cgg"] + values[f"{device}_cgsol"] + values[f"{device}_cgdol"]
        hand = s11_hand_db(values["rt_ohm"], values["cc_f"], gate, values["rg_ohm"])
        assert s11 == pytest.approx(hand, abs=1), f"input {index}: {s11:.2f} dB simulated, {hand:.2f} dB from the formula"


@pytest.mark.parametrize("corner", CORNERS, ids=[corner["name"] for corner in CORNERS])
def test_noise_against_hand_sum(tmp_path, netlist, corner):
    values = operating_point(tmp_path / "op", corner, netlist)
    simulated = simulate(tmp_path / "noise", BENCHES / "noise.sp", corner, netlist)["onoise_1mhz"]
    assert len(simulated) == 4
    for index, density in enumerate(simulated, start=1):
        hand = noise_hand_nv(values, index, corner["temp"] + 273.15)
        # 5 %, tighter than the 30 % first asked: V(OUT) alone reads 9.5 to 15.7 % low and must fail
        assert density == pytest.approx(hand, rel=0.05), f"detector {index}: {density:.1f} simulated, {hand:.1f} from the formula"


@pytest.mark.parametrize("corner", CORNERS, ids=[corner["name"] for corner in CORNERS])
def test_current_against_device_currents(tmp_path, netlist, corner):
    values = operating_point(tmp_path / "op", corner, netlist)
    figures = single(simulate(tmp_path / "bench", BENCHES / "op.sp", corner, netlist))
    sunk = sum(values[f"{device}_ids"] for device in SUNK)
    assert figures["current_per_detector_ua"] == pytest.approx(sunk / 4 * 1e6, rel=1e-3)
    assert figures["current_per_detector_ua"] == pytest.approx(values["supply_a"] / 4 * 1e6, rel=1e-5)
    assert sorted(figures) == sorted(["current_per_detector_ua"] + [f"{side}{index}_v" for side in ("out", "ref")
                                                                     for index in range(1, 5)])


def test_video_bandwidth_against_am_transient(tmp_path, netlist):
    # The second modulation frequency is the bench's bandwidth of detector 1, set on a
    # whole number of carrier periods, so each window holds whole periods of both.
    corner = CORNERS[0]
    assert corner["name"] == "tt"
    bandwidths = simulate(tmp_path / "video", BENCHES / "video.sp", corner, netlist)["bw_mhz"]
    assert len(bandwidths) == 4
    low = 1e6
    high = CARRIER / round(CARRIER / (bandwidths[0] * 1e6))

    probe = ["setplot ac1", f"meas ac drop_low find drop at = {low!r}", f"meas ac drop_high find drop at = {high!r}",
             'echo "small_drop_low_db = $&drop_low"', 'echo "small_drop_high_db = $&drop_high"']
    drops = single({name: values for name, values in simulate(
        tmp_path / "probe", BENCHES / "video.sp", corner, netlist, before_end=probe).items() if name.startswith("small_")})
    assert drops["small_drop_high_db"] == pytest.approx(-3, abs=0.05)
    expected = 10 ** ((drops["small_drop_high_db"] - drops["small_drop_low_db"]) / 20)

    amplitudes = []
    for frequency, periods in ((low, 1), (high, 2)):
        params = {"power_dbm": -30, "depth": 0.5, "fm": repr(frequency), "settle": "100n", "periods": periods}
        figures = single(simulate(tmp_path / f"am_{frequency:.0f}", CASES / "small_am.sp", corner, netlist, params))
        amplitudes.append(figures["am_amplitude_v"])
    ratio = amplitudes[1] / amplitudes[0]
    assert ratio == pytest.approx(expected, rel=0.1), f"transient {ratio:.4f}, bench {expected:.4f}"


# BENCH MEASUREMENTS ON IDEAL STAND-INS

STANDINS = {"rsupply": 12e3, **{f"{name}{index}": value for index in range(1, 5) for name, value in
                                (("rt", 50), ("rvideo", 10e3), ("rref", 1e3), ("out_level", 0.3), ("ref_level", 0.3))}}


def run_standins(tmp_path, bench, cells="small_standins.sp", **changes):
    params = {**STANDINS, **changes}
    header = [".param vdd=1.2 " + " ".join(f"{name}={value}" for name, value in params.items()),
              f".include {CASES / cells}"]
    return run_deck(tmp_path, BENCHES / bench, header)


def reflection_db(resistance):
    return 20 * math.log10(abs((resistance - 50) / (resistance + 50)))


def resistance_for_bandwidth(megahertz):
    """rvideo whose pole with 0.5 pF is exactly 3 dB down at the given frequency (not 3.01 dB)."""
    return math.sqrt(10 ** 0.3 - 1) / (2 * math.pi * megahertz * 1e6 * 0.5e-12)


@pytest.mark.parametrize("first, second", [(97.04, 95.47), (95.47, 97.04)])
def test_sparam_bench_reads_each_input_near_the_limit(tmp_path, first, second):
    # -9.9 dB and -10.1 dB, either side of the row's -10 dB
    figures, _ = run_standins(tmp_path, "sparam.sp", rt1=first, rt2=second, rt3=50.5, rt4=200)
    expected = [reflection_db(value) for value in (first, second, 50.5, 200)]
    assert figures["s11_db"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("first, second", [(1.98, 2.02), (2.02, 1.98)])
def test_video_bench_reads_each_bandwidth_near_the_limit(tmp_path, first, second):
    bandwidths = (first, second, 5.0, 150.0)
    changes = {f"rvideo{index}": resistance_for_bandwidth(value) for index, value in enumerate(bandwidths, start=1)}
    figures, _ = run_standins(tmp_path, "video.sp", **changes)
    assert figures["bw_mhz"] == pytest.approx(list(bandwidths), rel=1e-4)


def test_video_bench_without_a_corner_prints_no_bandwidth_for_that_detector(tmp_path):
    # 1 ohm into 0.5 pF puts the pole of detector 2 far above the sweep, so it has no -3 dB point.
    changes = {"rvideo1": resistance_for_bandwidth(5), "rvideo2": 1, "rvideo3": resistance_for_bandwidth(10),
               "rvideo4": resistance_for_bandwidth(20)}
    figures, log = run_standins(tmp_path, "video.sp", **changes)
    assert figures["bw_mhz"] == pytest.approx([5, 10, 20], rel=1e-4)
    assert "Error" in log


@pytest.mark.parametrize("current", [25.1, 24.9])
def test_op_bench_reads_current_near_the_limit_and_each_level(tmp_path, current):
    figures, _ = run_standins(tmp_path, "op.sp", rsupply=1.2 / (4 * current * 1e-6),
                              out_level1=0.21, out_level2=0.43, ref_level3=0.25, ref_level4=0.41)
    assert figures["current_per_detector_ua"] == pytest.approx([current], rel=1e-5)
    assert [figures[f"out{index}_v"][0] for index in range(1, 5)] == pytest.approx([0.21, 0.43, 0.3, 0.3])
    assert [figures[f"ref{index}_v"][0] for index in range(1, 5)] == pytest.approx([0.3, 0.3, 0.25, 0.41])


def test_noise_bench_reads_resistor_noise_of_out_minus_ref(tmp_path):
    changes = {"rvideo1": 20e3, "rref1": 1e3, "rvideo2": 1e3, "rref2": 20e3, "rvideo3": 100e3, "rref3": 100e3}
    params = {**STANDINS, **changes}
    figures, _ = run_standins(tmp_path, "noise.sp", **changes)
    omega = 2 * math.pi * 1e6
    thermal = 4 * BOLTZMANN * (27 + 273.15)
    expected = []
    for index in range(1, 5):
        # the 50 ohm source and rt reach OUT through the stand-in's follower
        source = thermal * 50 * params[f"rt{index}"] / (50 + params[f"rt{index}"])
        power = sum((thermal * params[f"{side}{index}"] + (side == "rvideo") * source)
                    / abs(1 + 1j * omega * params[f"{side}{index}"] * 0.5e-12) ** 2 for side in ("rvideo", "rref"))
        expected.append(math.sqrt(power) * 1e9)
    assert figures["onoise_1mhz"] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("bench, figure", [("op.sp", "current_per_detector_ua"), ("sparam.sp", "s11_db"),
                                           ("video.sp", "bw_mhz"), ("noise.sp", "onoise_1mhz")])
def test_bench_without_the_cell_prints_nothing(tmp_path, bench, figure):
    figures, log = run_standins(tmp_path, bench, cells="../pair_standins.sp")
    assert figure not in figures
    assert "rror" in log
