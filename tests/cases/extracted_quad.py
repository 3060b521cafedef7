import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted" / "detector_quad.spice"


def extracted_netlist():
    """The quad's netlist extracted by signoff from the built layout, extracted first where it is missing."""
    if not EXTRACTED.is_file():
        result = subprocess.run(["signoff", "extract", "signoff/detector_quad.toml", "detector_quad"], cwd=ROOT,
                                capture_output=True, text=True, timeout=300, env=dict(os.environ, PDK="ihp-sg13g2"))
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return EXTRACTED
