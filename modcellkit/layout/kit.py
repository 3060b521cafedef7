"""The kit's SG13_dev PCell library, registered in a Python that KLayout did not start."""

import os
import sys
import tempfile

import klayout.db as db


def pcell_roots():
    """Folders that may hold the kit's KLayout files: every entry of KLAYOUT_PATH, then PDK_ROOT's."""
    roots = [entry for entry in os.environ.get("KLAYOUT_PATH", "").split(os.pathsep) if entry]
    if os.environ.get("PDK_ROOT"):
        roots.append(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    if not roots:
        raise RuntimeError("neither KLAYOUT_PATH nor PDK_ROOT is set, so the kit's PCells cannot be found")
    return roots


def load_pcells(rules):
    """Register the kit's PCell library once per process, unless KLayout's autorun already did."""
    if db.Library.library_by_name(rules["pcell_library"], rules["technology"]) is not None:
        return
    roots = pcell_roots()
    found = [root for root in roots if os.path.isdir(os.path.join(root, "python", "sg13g2_pycell_lib"))]
    if not found:
        raise RuntimeError(f"no SG13_dev PCell library (python/sg13g2_pycell_lib) under {', '.join(roots)}")
    root = found[0]
    package = os.path.join(root, "python", "sg13g2_pycell_lib")
    for folder in (os.path.join(root, "python"), os.path.join(root, "python", "pycell4klayout-api", "source", "python")):
        if folder not in sys.path:
            sys.path.append(folder)

    # The library writes preprocessed modules into the temp folder under fixed
    # names, so two processes at once would collide: each gets a folder of its own.
    # Without psutil the library warns once for every conditional module on
    # standard output, which a caller may be reading, so its warnings go to
    # standard error.
    saved = tempfile.tempdir
    sys.stdout.flush()
    stdout = os.dup(1)
    os.dup2(2, 1)
    with tempfile.TemporaryDirectory(prefix="modcellkit-pcells-") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = saved
            sys.stdout.flush()
            os.dup2(stdout, 1)
            os.close(stdout)
    if db.Library.library_by_name(rules["pcell_library"], rules["technology"]) is None:
        raise RuntimeError(f"the kit's PCell library {rules['pcell_library']} did not register from {package}")
