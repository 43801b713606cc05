import subprocess
import sys

import pytest

from rove_sense import DesignError, build
from rove_sense.generators.mosfet import mosfet


def test_build_writes_every_view(tmp_path):
    names = build.write([mosfet("nfet_01v8_lvt", 1, 6, name="unit")], tmp_path / "gds", tmp_path / "spice")
    assert names == ["unit"]
    assert (tmp_path / "gds" / "unit.gds").stat().st_size > 0
    assert (tmp_path / "spice" / "unit.spice").read_text().startswith(".subckt unit D G S B")


def test_a_cell_without_its_body_pin_writes_nothing(tmp_path):
    cells = [mosfet("nfet_01v8_lvt", 1, 6, name="first"), mosfet("nfet_01v8_lvt", 1, 6, name="second", body="none")]
    with pytest.raises(DesignError, match="without a pin: B"):
        build.write(cells, tmp_path / "gds", tmp_path / "spice")
    assert list(tmp_path.iterdir()) == []


def test_two_cells_of_one_name_write_nothing(tmp_path):
    cells = [mosfet("nfet_01v8_lvt", 1, 6, name="twin"), mosfet("nfet_01v8_lvt", 2, 6, name="twin")]
    with pytest.raises(DesignError, match="twin"):
        build.write(cells, tmp_path / "gds", tmp_path / "spice")
    assert list(tmp_path.iterdir()) == []


def test_command_refuses_an_unknown_kit_and_writes_nothing(tmp_path):
    run = subprocess.run([sys.executable, "-m", "rove_sense.build", "--kit", "nokit", "--gds", str(tmp_path / "gds"),
                          "--spice", str(tmp_path / "spice")], capture_output=True, text=True)
    assert run.returncode == 1
    assert "nokit" in run.stderr
    assert list(tmp_path.iterdir()) == []
