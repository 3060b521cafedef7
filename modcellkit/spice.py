"""ngspice runs on the kit's models at a locked corner, laid out as signoff's run decks are."""

import os
import subprocess
from pathlib import Path

OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")


def kit_folder(pdk_root=None):
    return Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def corner_header(corner, pdk_root=None):
    """The kit's corner libraries, seed, temperature and supply of one corner of a limits file."""
    models = kit_folder(pdk_root) / "models"
    process = corner["process"]

    def spread(kind):
        return corner.get(kind) if corner.get(kind) in ("bcs", "wcs") else "typ"

    return [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{spread('res')}",
        f".lib {models}/cornerCAP.lib cap_{spread('cap')}",
        f".lib {models}/cornerHBT.lib hbt_{spread('hbt')}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]


def spiceinit(pdk_root=None, osdi=True):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    if osdi:
        lines += [f"osdi {kit_folder(pdk_root) / 'osdi' / name}.osdi" for name in OSDI]
    return "\n".join(lines) + "\n"


def run(folder, deck, pdk_root=None, osdi=True, timeout=600):
    """Run a deck text as run.sp in `folder`, with a .spiceinit of one thread, and return the finished process."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(pdk_root, osdi))
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    return subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=environment, timeout=timeout)
