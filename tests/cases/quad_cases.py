import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from modcellkit.cell import Cell
from modcellkit.describe import load

ROOT = Path(__file__).resolve().parents[2]
ACTIV = (1, 0)
GATPOLY = (5, 0)
ENDCAP = 180

BUILD = """
import sys
import modcellkit
from modcellkit.cell import Cell
from modcellkit.describe import load
print(modcellkit.__file__)
Cell(load(sys.argv[1])).write_gds(sys.argv[2])
"""


def build_quad(description, folder):
    return Cell(load(description)).write_gds(folder)


def build_patched(description, patch, folder):
    """The quad built by a copy of modcellkit with `patch` applied, in a Python of its own."""
    folder = Path(folder).resolve()
    source = folder / "patched"
    shutil.copytree(ROOT / "modcellkit", source / "modcellkit", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--batch", "--fuzz=0", "-d", str(source), "-i", str(ROOT / patch)],
                   check=True, capture_output=True, text=True)

    # The editable install would otherwise import the library from the worktree.
    env = dict(os.environ, PYTHONPATH=str(source))
    result = subprocess.run([sys.executable, "-c", BUILD, str(description), str(folder)], cwd=source, env=env,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"patched build failed: {result.stderr.strip()}")
    if not result.stdout.splitlines()[0].startswith(str(source)):
        raise RuntimeError(f"patched build imported {result.stdout.splitlines()[0]}")
    return folder / f"{load(description).params()['cell']}.gds"


class Flat:
    """The top cell of a GDS file flattened, with its device rows from the bottom up."""

    def __init__(self, path, cell_name):
        self.path = path
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.cell(cell_name)
        self.cell.flatten(-1, True)
        self.activ = self.layout.layer(*ACTIV)
        self.poly = self.layout.layer(*GATPOLY)
        activ = db.Region(self.cell.shapes(self.activ))
        self.gates = db.Region(self.cell.shapes(self.poly)) & activ
        pieces = [piece for piece in activ.merged().each() if not (db.Region(piece) & self.gates).is_empty()]
        self.rows = sorted(pieces, key=lambda piece: (piece.bbox().bottom, piece.bbox().left))

    def row_gates(self, row):
        return sorted((self.gates & db.Region(self.rows[row])).each(), key=lambda gate: gate.bbox().left)

    def write(self):
        self.layout.write(str(self.path))
        return self.path


def shift_gate(path, cell_name, row, gate, dx):
    """Move the poly finger of one gate, counted from the left of a row, by dx nm along the row."""
    flat = Flat(path, cell_name)
    box = flat.row_gates(row)[gate].bbox()
    shapes = flat.cell.shapes(flat.poly)
    moved = [shape for shape in shapes.each() if shape.bbox().overlaps(box)]
    if len(moved) != 1:
        raise ValueError(f"{len(moved)} poly shapes over gate {gate} of row {row}")
    shapes.transform(moved[0], db.Trans(db.Vector(dx, 0)))
    return flat.write()


def cut_ring(path, cell_name, row, gap=5):
    """Cut the Activ of the tap ring around a row across its right side, `gap` nm wide."""
    flat = Flat(path, cell_name)
    inside = flat.rows[row].bbox()
    activ = db.Region(flat.cell.shapes(flat.activ)).merged()
    for polygon in activ.each():
        for hole in range(polygon.holes()):
            box = db.Polygon(list(polygon.each_point_hole(hole))).bbox()
            if box.contains(inside.p1) and box.contains(inside.p2):
                middle = box.center().y
                slot = db.Box(box.right, middle, polygon.bbox().right, middle + gap)
                flat.cell.shapes(flat.activ).clear()
                flat.cell.shapes(flat.activ).insert(activ - db.Region(slot))
                return flat.write()
    raise ValueError(f"no Activ ring around row {row}")


def add_finger(path, cell_name, row, reach=1000, length=500):
    """Lengthen a row by `reach` nm to the right and lay a second poly finger, `length` nm long, across the new
    diffusion, which is left floating."""
    flat = Flat(path, cell_name)
    box = flat.rows[row].bbox()
    flat.cell.shapes(flat.activ).insert(db.Box(box.right, box.bottom, box.right + reach, box.top))
    left = box.right + (reach - length) // 2
    flat.cell.shapes(flat.poly).insert(db.Box(left, box.bottom - ENDCAP, left + length, box.top + ENDCAP))
    return flat.write()


def move_label(path, cell_name, text, onto):
    """Move every label `text` to where the label `onto` stands."""
    flat = Flat(path, cell_name)
    labels = {}
    for index in flat.layout.layer_indexes():
        for shape in flat.cell.shapes(index).each():
            if shape.is_text() and shape.text_string in (text, onto):
                labels.setdefault(shape.text_string, []).append(shape)
    if len(labels.get(onto, [])) != 1 or not labels.get(text):
        raise ValueError(f"{len(labels.get(onto, []))} labels {onto} and {len(labels.get(text, []))} labels {text}")
    target = labels[onto][0].text_pos
    for shape in labels[text]:
        shape.text_pos = target
    return flat.write()


def drop_label(path, cell_name, text):
    flat = Flat(path, cell_name)
    for index in flat.layout.layer_indexes():
        shapes = flat.cell.shapes(index)
        for shape in [shape for shape in shapes.each() if shape.is_text() and shape.text_string == text]:
            shapes.erase(shape)
    return flat.write()
