import json
import os
import re
import subprocess
import sys
from pathlib import Path

from modcellkit.checks.layout import check_layout
from modcellkit.describe import load

ROOT = Path(__file__).resolve().parents[1]
SECTION = "## Building your own cell"


def blocks(language):
    text = (ROOT / "README.md").read_text()
    assert SECTION in text, f"README.md has no section {SECTION!r}"
    section = text.split(SECTION, 1)[1].split("\n## ", 1)[0]
    found = re.findall(rf"```{language}\n(.*?)```", section, re.S)
    assert found, f"the README section holds no {language} block"
    return found


def test_readme_example_builds_and_passes_the_layout_check(tmp_path):
    (tmp_path / "example.py").write_text(blocks("python")[0])
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    result = subprocess.run([sys.executable, "example.py"], cwd=tmp_path, capture_output=True, text=True,
                            env=environment, timeout=300)
    assert result.returncode == 0, result.stderr
    assert result.stdout == blocks("text")[0], "the README's printed output is stale"

    for description in sorted((ROOT / "examples").glob("*.json")):
        params = load(description).params()
        cell = params["cell"]
        gds = tmp_path / "build" / "gds" / f"{cell}.gds"
        assert (tmp_path / "build" / "netlist" / f"{cell}.spice").is_file()
        assert check_layout(gds, cell, params["primitive"], params["ports"]) == []


def test_readme_example_matches_the_signed_off_descriptions():
    shown = json.loads(blocks("json")[0])
    assert shown == json.loads((ROOT / "examples" / f"{shown['cell']}.json").read_text())
    code = blocks("python")[0]
    for description in sorted((ROOT / "examples").glob("*.json")):
        data = json.loads(description.read_text())
        call = re.search(rf'modcellkit\.{data["primitive"]}\("{data["cell"]}",(.*?)\)\n', code, re.S)
        assert call, f"the README builds no {data['cell']}"
        sizes = eval(f"dict({call.group(1)})")
        assert {"primitive": data["primitive"], "cell": data["cell"], **sizes} == data


def test_signoff_lists_the_example_cells():
    config = (ROOT / "signoff" / "primitives.toml").read_text()
    for description in sorted((ROOT / "examples").glob("*.json")):
        assert f'"{description.stem}"' in config
