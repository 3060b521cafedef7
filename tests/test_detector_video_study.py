import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "benches" / "studies" / "detector_video" / "am.py"


def run_study(tmp_path, *arguments):
    return subprocess.run([sys.executable, str(STUDY), str(tmp_path / "out"), *arguments], capture_output=True,
                          text=True, cwd=tmp_path)


def test_missing_netlist_fails(tmp_path):
    result = run_study(tmp_path, "--netlist", str(tmp_path / "detector_quad.spice"))
    assert result.returncode != 0
    assert "is missing" in result.stderr
    assert not (tmp_path / "out").exists()


def test_unknown_corner_fails(tmp_path):
    netlist = tmp_path / "detector_quad.spice"
    netlist.write_text("* stand-in\n")
    result = run_study(tmp_path, "--corner", "nokit_tt", "--netlist", str(netlist))
    assert result.returncode != 0
    assert "no corner nokit_tt" in result.stderr


def test_netlist_without_the_quad_fails(tmp_path):
    netlist = tmp_path / "detector_quad.spice"
    netlist.write_text("* no subcircuit here\n")
    result = run_study(tmp_path, "--netlist", str(netlist))
    assert result.returncode != 0
    assert "unknown subckt" in result.stderr
    assert not (tmp_path / "out" / "am_tt.json").exists()
