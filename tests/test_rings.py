import klayout.db as db
import pytest

from modcellkit.layout.draw import Canvas, via1_array
from modcellkit.layout.guard_ring import contact_offsets, draw_guard_ring, ring_port, tap_ring
from modcellkit.layout.rules import kit_rules

RULES = kit_rules("ihp-sg13g2")


def canvas():
    layout = db.Layout()
    layout.dbu = RULES["dbu"]
    return Canvas(layout, layout.create_cell("case"), RULES)


def cuts(drawn):
    return sorted((shape.bbox() for shape in drawn.cell.each_shape(drawn.layer("Via1"))),
                  key=lambda box: (box.left, box.bottom))


@pytest.mark.parametrize("width, rows, offsets", [(400, 1, [200]), (1000, 2, [150, 850]), (2000, 3, [150, 1000, 1850])])
def test_contact_rows_spread_over_the_ring(width, rows, offsets):
    assert contact_offsets(RULES, width, rows) == offsets


@pytest.mark.parametrize("width, rows", [(900, 3), (400, 2), (1000, 0)])
def test_contact_rows_that_do_not_fit_are_refused(width, rows):
    with pytest.raises(ValueError):
        contact_offsets(RULES, width, rows)


def test_contact_rows_just_fitting():
    # two rows 340 nm apart (a contact and a space) need 640 nm of ring
    assert contact_offsets(RULES, 640, 2) == [150, 490]


# 2000 nm holds five cuts along x with their 50 nm endcaps; 620 nm is the least height for two rows.
@pytest.mark.parametrize("height, rows", [(260, 1), (619, 1), (620, 2), (1200, 3)])
def test_via_array_fills_the_pad(height, rows):
    drawn = canvas()
    assert via1_array(drawn, db.Box(0, 0, 2000, height)) == 5 * rows


def test_large_via_array_takes_the_wider_space():
    drawn = canvas()
    count = via1_array(drawn, db.Box(0, 0, 2000, 2000))
    boxes = cuts(drawn)
    assert count == len(boxes) == 20
    rows = sorted({box.bottom for box in boxes})
    assert min(upper - lower for lower, upper in zip(rows, rows[1:])) - RULES["via_size"] >= RULES["via_space_array"]


def test_pad_too_small_for_a_via_is_refused():
    with pytest.raises(ValueError):
        via1_array(canvas(), db.Box(0, 0, 250, 200))


@pytest.mark.parametrize("width, rows, vias", [(0.4, 1, 5), (1.0, 2, 10), (2.0, 3, 20)])
def test_supply_pin_holds_every_via_that_fits(width, rows, vias):
    drawn = canvas()
    params = {"inner_width_um": 5.0, "inner_height_um": 5.0, "ring_width_um": width, "ring_rows": rows}
    draw_guard_ring(drawn.layout, drawn.cell, params, RULES)
    assert len(cuts(drawn)) == vias


def test_tall_pad_takes_its_endcaps_along_y():
    drawn = canvas()
    assert via1_array(drawn, db.Box(0, 0, 260, 2000)) == 5
    assert {box.left for box in cuts(drawn)} == {35}


@pytest.mark.parametrize("side", ["left", "right", "bottom"])
def test_supply_pin_on_each_side(side):
    drawn = canvas()
    outer = tap_ring(drawn, db.Box(0, 0, 5000, 5000), "ptap", 1000, 2)
    ring_port(drawn, outer, "VSS", 1000, 2, side=side)
    assert len(cuts(drawn)) == 10


def test_unknown_pin_side_is_refused():
    with pytest.raises(ValueError):
        ring_port(canvas(), db.Box(0, 0, 5000, 5000), "VSS", side="top")


# Every accepted ring width, on the 5 nm grid from the least for its rows to 3 um
def accepted_widths(rows):
    least = 2 * 150 + (rows - 1) * 340
    return range(least, 3001, RULES["grid"])


@pytest.mark.parametrize("rows", [1, 2, 3, 4])
def test_contacts_on_grid_and_enclosed_at_every_accepted_width(rows):
    half = RULES["cont_size"] // 2
    for width in accepted_widths(rows):
        offsets = contact_offsets(RULES, width, rows)
        assert all(offset % RULES["grid"] == 0 for offset in offsets), (width, offsets)
        assert offsets[0] - half >= RULES["activ_over_cont"], (width, offsets)
        assert width - offsets[-1] - half >= RULES["activ_over_cont"], (width, offsets)
        assert all(second - first >= RULES["cont_size"] + RULES["cont_space"]
                   for first, second in zip(offsets, offsets[1:])), (width, offsets)


@pytest.mark.parametrize("rows", [1, 2, 3, 4])
def test_ring_just_under_the_least_width_is_refused(rows):
    with pytest.raises(ValueError):
        contact_offsets(RULES, accepted_widths(rows)[0] - RULES["grid"], rows)
