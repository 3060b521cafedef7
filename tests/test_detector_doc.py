import shutil
from pathlib import Path

import pytest

from modcellkit.views import detector

CASES = Path(__file__).parent / "cases" / "detector_doc"


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(CASES / "run", copy)
    return copy


def write(tmp_path, run):
    out = tmp_path / "doc.md"
    detector.write(CASES / "detector_quad.json", run, "abc1234", out)
    return out.read_text()


def table_line(text, label):
    found = [line for line in text.splitlines() if line.startswith(f"| {label}")]
    assert len(found) == 1, label
    return found[0]


def test_document_names_its_commit_and_verdict(tmp_path, run):
    text = write(tmp_path, run)
    assert "at commit abc1234, whose verdict was SIGNOFF OPEN" in text
    assert text.startswith("<!-- Written by modcellkit/views/detector.py")


def test_weakest_detector_of_a_least_row_and_strongest_of_a_greatest_row(tmp_path, run):
    text = write(tmp_path, run)
    assert table_line(text, "Responsivity at -40 dBm (V/W) (").count("| 4000 ") == 6
    assert table_line(text, "S11 at 5 GHz (dB) (").count("| -20 ") == 6
    assert table_line(text, "Video bandwidth into 0.5 pF (MHz) (").count("| 8 ") == 6


def test_order_of_the_detectors_does_not_matter(tmp_path, run):
    values = run / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    values.write_text("\n".join([lines[0]] + list(reversed(lines[1:]))) + "\n")
    text = write(tmp_path, run)
    assert table_line(text, "Responsivity at -40 dBm (V/W) (").count("| 4000 ") == 6


def test_spread_shows_both_bounds_and_the_widest_detector(tmp_path, run):
    text = write(tmp_path, run)
    assert table_line(text, "Spread of detector 3").count("-0.200 to +0.300") == 6
    assert table_line(text, "Spread against the quad mean").count("0.25 / 0.3 ") == 6


def test_output_levels_from_the_op_logs(tmp_path, run):
    text = write(tmp_path, run)
    assert "| tt | 0.310 to 0.340 | 0.320 to 0.350 |" in text


def test_missing_report_fails(tmp_path, run):
    (run / "report.json").unlink()
    with pytest.raises(detector.DetectorDocError):
        write(tmp_path, run)


def test_run_of_another_design_fails(tmp_path, run):
    (run / "report.json").write_text('{"name": "primitives", "verdict": "OPEN"}')
    with pytest.raises(detector.DetectorDocError):
        write(tmp_path, run)


def test_garbled_value_fails(tmp_path, run):
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("9.5,uA", "lots,uA", 1))
    with pytest.raises(detector.DetectorDocError):
        write(tmp_path, run)


def test_row_missing_at_a_corner_fails(tmp_path, run):
    values = run / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines()
                                if not line.startswith("current,ff_hot_high")) + "\n")
    with pytest.raises(detector.DetectorDocError):
        write(tmp_path, run)


def test_spread_with_one_bound_fails(tmp_path, run):
    values = run / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    dropped = next(index for index, line in enumerate(lines) if line.startswith('spread_b,"tt'))
    values.write_text("\n".join(lines[:dropped] + lines[dropped + 1:]) + "\n")
    with pytest.raises(detector.DetectorDocError):
        write(tmp_path, run)


def test_op_log_without_a_level_fails(tmp_path, run):
    log = run / "spec" / "op" / "ss_cold_low" / "run.log"
    log.write_text(log.read_text().replace("ref3_v", "ref9_v"))
    with pytest.raises(detector.DetectorDocError):
        write(tmp_path, run)


def test_description_without_predictions_fails(tmp_path, run):
    description = tmp_path / "bare.json"
    description.write_text('{"primitive": "detector_quad"}')
    with pytest.raises(detector.DetectorDocError):
        detector.write(description, run, "abc1234", tmp_path / "doc.md")
