import copy
import json
from pathlib import Path

import klayout.db as db
import pytest

from beacon_weights import layout
from beacon_weights.kits import sky130a
from beacon_weights.layout import cells
from beacon_weights.netlist import cells as netlists

SIZES = json.loads(Path("tests/cases/cell_sizes.json").read_text())


def read(path):
    drawn = db.Layout()
    drawn.read(str(path))
    return drawn, drawn.top_cell()


def region(drawn, cell, layer):
    return db.Region(cell.begin_shapes_rec(drawn.layer(*sky130a.LAYERS[layer])))


def channels(drawn, cell, implant):
    """Gate areas in um, as (width across x, length along y)."""
    found = region(drawn, cell, "diff") & region(drawn, cell, "poly") & region(drawn, cell, implant)
    return sorted((box.width() * drawn.dbu, box.height() * drawn.dbu) for box in (polygon.bbox() for polygon in found.merged().each()))


def test_both_cells_are_written(tmp_path):
    paths = layout.write(sky130a, SIZES, "dac8_sky130", tmp_path)
    assert [path.name for path in paths] == ["dac8_unit.gds", "dac8_switch.gds"]
    for path in paths:
        drawn, cell = read(path)
        assert [top.name for top in drawn.top_cells()] == [path.stem]
        assert not cell.bbox().empty()


@pytest.mark.parametrize("name, netlister", [("dac8_unit", netlists.unit), ("dac8_switch", netlists.switch)])
def test_every_port_is_labelled_on_metal_inside_the_cell(tmp_path, name, netlister):
    layout.write(sky130a, SIZES, "dac8_sky130", tmp_path)
    drawn, cell = read(tmp_path / f"{name}.gds")
    ports = netlister(sky130a, SIZES, name).splitlines()[0].split()[2:]
    labelled = {}
    for metal in ("met1", "met2"):
        shapes = region(drawn, cell, metal)
        for text in cell.shapes(drawn.layer(*sky130a.LAYERS[f"{metal}.label"])).each(db.Shapes.STexts):
            point = text.text.trans.disp.to_p()
            assert cell.bbox().contains(point), f"{text.text.string} lies outside {name}"
            assert shapes.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count(), f"{text.text.string} is on no {metal}"
            labelled[text.text.string] = metal
    assert sorted(labelled) == sorted(ports)


def test_unit_gate_is_drawn_at_the_size_asked(tmp_path):
    for width, length in ((1.5, 12.0), (2.0, 8.5)):
        sizes = copy.deepcopy(SIZES)
        sizes["unit"].update(w=width, l=length)
        drawn, cell = read(cells.unit(sky130a, sizes, "dac8_unit").write(tmp_path / "dac8_unit.gds"))
        assert channels(drawn, cell, "nsdm") == [pytest.approx((width, length))]


def test_cascode_length_follows_the_sizing(tmp_path):
    sizes = copy.deepcopy(SIZES)
    sizes["cascode"]["l"] = 0.5
    drawn, cell = read(cells.switch(sky130a, sizes, "dac8_switch").write(tmp_path / "dac8_switch.gds"))
    assert channels(drawn, cell, "nsdm") == [pytest.approx((1.0, 0.5))]
    assert sorted(channels(drawn, cell, "psdm")) == [pytest.approx((0.5, 0.42))] * 2 + [pytest.approx((0.5, 0.84))] * 2


@pytest.mark.parametrize("role, key", [("cascode", None), ("switch", "l")])
def test_missing_size_fails_clearly(tmp_path, role, key):
    sizes = copy.deepcopy(SIZES)
    if key:
        del sizes[role][key]
    else:
        del sizes[role]
    with pytest.raises(ValueError, match=role):
        layout.write(sky130a, sizes, "dac8_sky130", tmp_path)
