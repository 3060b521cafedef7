import json
import shutil
from pathlib import Path

import pytest

from modcellkit.checks import pelgrom
from modcellkit.views import datasheet

CASES = Path(__file__).parent / "cases"


def test_worst_corner_is_the_largest_magnitude_in_either_order():
    first = {"row": [("tt", -0.5, "%"), ("ss", 0.3, "%")]}
    second = {"row": [("ss", 0.3, "%"), ("tt", -0.5, "%")]}
    assert datasheet.worst(first, "row") == (-0.5, "%", "tt")
    assert datasheet.worst(second, "row") == (-0.5, "%", "tt")


def test_datasheet_names_its_commit_and_worst_corner(tmp_path):
    out = tmp_path / "primitives.md"
    datasheet.write(CASES / "datasheet_cells", CASES / "datasheet_run", "abc1234", out)
    text = out.read_text()
    assert "at commit abc1234" in text.splitlines()[0]
    assert "| pair_small |" in text and "-30.2 uV (ss_hot_low)" in text and "4228 uV" in text
    assert "| guard_ring_small |" in text


def copied_run(tmp_path, name="run"):
    run = tmp_path / name
    shutil.copytree(CASES / "datasheet_run", run)
    return run


def drop_lines(path, word):
    path.write_text("\n".join(line for line in path.read_text().splitlines() if word not in line) + "\n")


def write_fails(tmp_path, run, error):
    with pytest.raises(error):
        datasheet.write(CASES / "datasheet_cells", run, "abc1234", tmp_path / "out.md")


def test_missing_row_fails(tmp_path):
    run = copied_run(tmp_path)
    drop_lines(run / "spec" / "values.csv", "sigma")
    write_fails(tmp_path, run, pelgrom.PelgromError)


def test_garbled_value_fails(tmp_path):
    run = copied_run(tmp_path)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\npair_offset_small,tt,n/a,uV,layout\n")
    write_fails(tmp_path, run, datasheet.DatasheetError)


def test_run_of_another_design_or_missing_area_fails(tmp_path):
    run = copied_run(tmp_path)
    report = json.loads((run / "report.json").read_text())
    (run / "report.json").write_text(json.dumps(dict(report, name="detector_quad")))
    write_fails(tmp_path, run, datasheet.DatasheetError)
    (run / "report.json").write_text(json.dumps(dict(report, figures={})))
    write_fails(tmp_path, run, datasheet.DatasheetError)


def test_missing_run_fails(tmp_path):
    assert datasheet.main(["--run", str(tmp_path / "none"), "--commit", "abc1234", "--out", str(tmp_path / "out.md")]) == 1


def test_pair_wiring_balance_and_total(tmp_path):
    out = tmp_path / "primitives.md"
    datasheet.write(CASES / "datasheet_cells", CASES / "datasheet_run", "abc1234", out)
    text = out.read_text()
    assert "| pair_small | 0.0112 % | -0.0374 % |" in text
    assert "| 66 | 27.6 |" in text


def test_missing_wiring_figures_fail(tmp_path):
    run = copied_run(tmp_path)
    drop_lines(run / "spec" / "values.csv", "gate_cap")
    write_fails(tmp_path, run, datasheet.DatasheetError)
    run = copied_run(tmp_path, "second")
    report = json.loads((run / "report.json").read_text())
    del report["figures"]["pair_small.wiring_fF"]
    (run / "report.json").write_text(json.dumps(report))
    write_fails(tmp_path, run, datasheet.DatasheetError)
