import gdstk
import pytest

from rove_sense import catalogue, load_rules
from rove_sense.figures import layout_check
from rove_sense.figures.layout_check import CheckError, check_file, main
from rove_sense.generators.matched import ratioed_mirror, unit_source_array
from rove_sense.generators.mosfet import mosfet

RULES = load_rules("sky130")
RING = "lacks a closed guard ring"
DUMMIES = "lacks its dummy ring"


# SKETCHES
class Sketch:
    """Rough geometry on the kit's layers: rows of fingers, unit islands, tap rings and wells."""

    def __init__(self):
        self.shapes = []

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = RULES.layer(layer)
        self.shapes.append(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def column(self, x, y):
        self.rect("licon", x + 0.165, y + 0.415, x + 0.335, y + 0.585)
        self.rect("li", x, y, x + 0.5, y + 1)

    def row(self, x, y, nets):
        """Fingers between contact columns one um apart; S columns meet on a metal 1 bus below the row,
        D columns on an li bar above it."""
        right = x + (len(nets) - 1) + 0.5
        self.rect("diff", x, y, right, y + 1)
        for index, net in enumerate(nets):
            left = x + index
            self.column(left, y)
            if index < len(nets) - 1:
                self.rect("poly", left + 0.5, y - 0.2, left + 1, y + 1.2)
            if net == "S":
                self.rect("li", left, y - 1, left + 0.5, y)
                self.rect("mcon", left + 0.165, y - 0.9, left + 0.335, y - 0.73)
            else:
                self.rect("li", left, y + 1, left + 0.5, y + 2)
        self.rect("met1", x, y - 1, right, y - 0.6)
        self.rect("li", x, y + 2, right, y + 2.5)

    def array(self, x, y, columns, rows, active, skip=()):
        """Islands of one finger each (L = 0.4, shorter than a row's), 2.5 um apart in x and 2 um in y; a
        dummy's li spans its gate."""
        for i in range(columns):
            for j in range(rows):
                if (i, j) in skip:
                    continue
                left, bottom = x + 2.5 * i, y + 2 * j
                self.rect("diff", left, bottom, left + 1.5, bottom + 1)
                self.rect("poly", left + 0.55, bottom - 0.2, left + 0.95, bottom + 1.2)
                self.column(left, bottom)
                self.column(left + 1, bottom)
                if not active(i, j):
                    self.rect("li", left, bottom, left + 1.5, bottom + 1)

    def ring(self, x0, y0, x1, y1, gap=False):
        side = 0.5
        self.rect("tap", x0, y0, x1, y0 + side)
        self.rect("tap", x0, y1 - side, x1, y1)
        self.rect("tap", x0, y0, x0 + side, y1)
        if gap:
            self.rect("tap", x1 - side, y0, x1, (y0 + y1) / 2 - 0.15)
            self.rect("tap", x1 - side, (y0 + y1) / 2 + 0.15, x1, y1)
        else:
            self.rect("tap", x1 - side, y0, x1, y1)

    def write(self, path, name="sketch"):
        cell = gdstk.Cell(name)
        cell.add(*self.shapes)
        return write(cell, path)


def write(layout, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(layout)
    library.write_gds(path)
    return path


def group(gap=False, ring=True):
    sketch = Sketch()
    sketch.row(0, 0, ["S", "S", "D", "S", "S"])
    if ring:
        sketch.ring(-2, -2.5, 6.5, 4, gap=gap)
    return sketch


def inner(i, j, columns=5, rows=5):
    return 0 < i < columns - 1 and 0 < j < rows - 1


def findings(path):
    return check_file(path, RULES).findings


# CLEAN CELLS
def test_clean_cell_passes(tmp_path, capsys):
    sketch = group()
    sketch.array(10, 0, 5, 5, inner)
    sketch.ring(8, -2, 22.5, 11)
    assert main([str(sketch.write(tmp_path / "clean.gds"))]) == 0
    assert capsys.readouterr().out == "layout check: 1 cell, 1 matched group, 1 unit array, all ringed\n"


def test_pmos_group_in_an_n_ring_passes(tmp_path):
    sketch = group()
    sketch.rect("nwell", -3, -3.5, 7.5, 5)
    assert findings(sketch.write(tmp_path / "pmos.gds")) == []


def test_plain_multi_finger_mosfet_is_no_group(tmp_path):
    cell = mosfet("nfet_01v8", 4, 0.15, fingers=4, body="none")
    result = check_file(write(cell.layout, tmp_path / "plain.gds"), RULES)
    assert (result.groups, result.arrays, result.findings) == (0, 0, [])


def test_three_by_two_units_are_no_array(tmp_path):
    sketch = Sketch()
    sketch.array(0, 0, 3, 2, lambda i, j: True)
    assert findings(sketch.write(tmp_path / "short.gds")) == []


# GUARD RINGS
def test_group_without_its_ring_fails(tmp_path, capsys):
    path = group(ring=False).write(tmp_path / "bare.gds", "sink_mirror")
    assert main([str(path)]) == 1
    assert "sink_mirror: matched group at (2.25, 0.50) lacks a closed guard ring" in capsys.readouterr().out


def test_ring_with_a_gap_fails(tmp_path):
    (line,) = findings(group(gap=True).write(tmp_path / "gap.gds"))
    assert RING in line


def test_pmos_group_in_a_p_ring_fails(tmp_path):
    sketch = group()
    sketch.rect("nwell", -1, -1.5, 5.5, 3)
    (line,) = findings(sketch.write(tmp_path / "wrong.gds"))
    assert RING in line and "n+" in line


def test_array_without_its_guard_ring_fails(tmp_path):
    sketch = Sketch()
    sketch.array(0, 0, 3, 3, lambda i, j: (i, j) == (1, 1))
    (line,) = findings(sketch.write(tmp_path / "bare_array.gds"))
    assert "3 x 3 unit array" in line and RING in line


# DUMMY RINGS
def test_array_missing_a_side_of_dummies_fails(tmp_path):
    sketch = Sketch()
    sketch.array(0, 0, 5, 5, lambda i, j: i < 4 and 0 < j < 4)
    sketch.ring(-2, -2, 12.5, 11)
    (line,) = findings(sketch.write(tmp_path / "side.gds"))
    assert DUMMIES in line and line.endswith("active units on its left side")


def test_array_with_a_hole_in_its_dummies_fails(tmp_path):
    sketch = Sketch()
    sketch.array(0, 0, 5, 5, inner, skip={(4, 2)})
    sketch.ring(-2, -2, 12.5, 11)
    (line,) = findings(sketch.write(tmp_path / "hole.gds"))
    assert DUMMIES in line and line.endswith("its lattice has 1 empty position")


# INPUTS THAT CAN'T BE CHECKED
def garbled(path):
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(200)))


def truncated(path):
    group().write(path)
    path.write_bytes(path.read_bytes()[:300])


def empty_cell(path):
    write(gdstk.Cell("empty"), path)


def no_cell(path):
    gdstk.Library().write_gds(path)


def two_tops(path):
    library = gdstk.Library()
    library.add(gdstk.Cell("first"), gdstk.Cell("second"))
    library.write_gds(path)


def text(path):
    path.write_text("not a layout\n")


def half_gate(path):
    sketch = Sketch()
    sketch.rect("diff", 0, 0, 2, 1)
    sketch.rect("poly", 1.5, -0.2, 2.2, 1.2)
    sketch.write(path)


@pytest.mark.parametrize("make", [garbled, truncated, empty_cell, no_cell, two_tops, text, half_gate])
def test_unreadable_or_undecided_file_fails(tmp_path, capsys, make):
    path = tmp_path / "broken.gds"
    make(path)
    with pytest.raises(CheckError):
        check_file(path, RULES)
    assert main([str(path)]) == 2
    assert str(path) in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.gds")]) == 2
    assert "absent.gds" in capsys.readouterr().err


def test_folder_without_gds_fails(tmp_path, capsys):
    (tmp_path / "notes.txt").write_text("no layout here\n")
    assert main([str(tmp_path)]) == 2
    assert "no .gds file" in capsys.readouterr().err


def test_one_bad_file_fails_the_folder(tmp_path):
    group().write(tmp_path / "good.gds")
    text(tmp_path / "bad.gds")
    assert main([str(tmp_path)]) == 2


def test_a_crash_is_no_pass(tmp_path, monkeypatch):
    def crash(*arguments):
        raise ValueError("broken extractor")
    monkeypatch.setattr(layout_check, "extract", crash)
    assert main([str(group().write(tmp_path / "clean.gds"))]) == 2


def test_unknown_kit_fails(tmp_path):
    assert main(["--kit", "nokit", str(group().write(tmp_path / "clean.gds"))]) == 2


# GENERATED CELLS
def test_catalogue_passes(every_cell, tmp_path):
    matched = {cell.name for cell in catalogue.matched()} | {"dac_core", "dac"}
    for cell in every_cell:
        cell.write(tmp_path, tmp_path)
        result = check_file(tmp_path / f"{cell.name}.gds", RULES)
        assert result.findings == [], cell.name
        assert result.groups + result.arrays == (cell.name in matched), cell.name
    assert main([str(tmp_path)]) == 0


def test_mirror_without_its_ring_fails(tmp_path):
    cell = ratioed_mirror("nfet_01v8_lvt", 5, 2, 4, name="sink_mirror")
    tap = RULES.layer("tap")
    cell.layout.remove(*[polygon for polygon in cell.layout.polygons if (polygon.layer, polygon.datatype) == tap])
    (line,) = findings(write(cell.layout, tmp_path / "sink_mirror.gds"))
    assert line.startswith("sink_mirror: matched group at") and RING in line


def test_unit_array_without_its_left_dummies_fails(tmp_path):
    cell = unit_source_array("pfet_01v8_lvt", 0.5, 6, [["P", "Q"], ["Q", "P"]], name="small_array")
    diff = RULES.layer("diff")
    islands = [polygon for polygon in cell.layout.polygons if (polygon.layer, polygon.datatype) == diff]
    left = min(polygon.bounding_box()[0][0] for polygon in islands)
    cell.layout.remove(*[polygon for polygon in islands if polygon.bounding_box()[0][0] == left])
    (line,) = findings(write(cell.layout, tmp_path / "small_array.gds"))
    assert line.startswith("small_array: 3 x 4 unit array") and line.endswith(f"{DUMMIES}: active units on its left side")
