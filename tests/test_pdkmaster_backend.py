"""Tests of the PDKMaster layout back end."""

import copy
import importlib
import sys
from pathlib import Path

import gdstk
import pytest

from kirpa.layout import LayoutError
from kirpa.layout.__main__ import build

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "and2"
SIZES = ROOT / "sizes" / "kirpa_and2_1.toml"
SPEC = ROOT / "spec" / "kirpa.toml"

# GDS layers of diffusion and poly in PDKMaster's map of c4m-pdk-sky130
DIFFTAP = (65, 20)
POLY = (66, 20)


@pytest.fixture(scope="module")
def backend():
    # Fail, never skip, when PDKMaster or the kit package is missing
    try:
        return importlib.import_module("kirpa.layout.pdkmaster_backend")
    except (ImportError, LayoutError) as error:
        pytest.fail(f"the PDKMaster back end cannot be imported by {sys.executable}: {error}", pytrace=False)


@pytest.fixture(scope="module")
def drawn(backend, tmp_path_factory):
    canvas, description = build(CELL, SIZES, SPEC)
    path = tmp_path_factory.mktemp("pdkmaster") / "kirpa_and2_1.gds"
    print(f"writing {path} through the PDKMaster back end")
    backend.write(canvas, path)
    library = gdstk.read_gds(str(path))
    return canvas, description, library


def test_gds_holds_the_cell_and_every_pin_label(drawn):
    canvas, description, library = drawn
    names = [cell.name for cell in library.cells]
    print(f"cells: {' '.join(names)}")
    assert names == [canvas.name]

    labels = {label.text for label in library.cells[0].labels}
    print(f"labels: {' '.join(sorted(labels))}")
    assert labels == set(description["ports"])


def test_one_transistor_per_schematic_device(drawn):
    canvas, _, library = drawn
    cell = library.cells[0]

    # Intersect diffusion with poly
    diffusion = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == DIFFTAP]
    poly = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == POLY]
    gates = gdstk.boolean(diffusion, poly, "and")
    print(f"{len(gates)} gate regions for {len(canvas.devices)} schematic devices")
    assert len(gates) == len(canvas.devices)

    # Compare gate sizes with the sized schematic
    sizes = []
    for gate in gates:
        (x0, y0), (x1, y1) = gate.bounding_box()
        sizes.append((round(x1 - x0, 3), round(y1 - y0, 3)))
    expected = [(round(device.length, 3), round(device.width, 3)) for device in canvas.devices.values()]
    assert sorted(sizes) == sorted(expected)


def test_contact_outside_any_feature_is_refused(backend):
    canvas, _ = build(CELL, SIZES, SPEC)
    stray = copy.deepcopy(canvas)
    stray.box("licon", 0.1, 2.0, 0.27, 2.17)
    with pytest.raises(LayoutError, match="belongs to no recorded") as error:
        backend.render(stray)
    print(error.value)


def test_rule_differences_are_listed(backend):
    differences = {kit_rule: (theirs, ours) for _, kit_rule, theirs, ours in backend.differences()}
    for kit_rule, (theirs, ours) in differences.items():
        print(f"{kit_rule}: PDKMaster {theirs}, project {ours}")
    assert differences["licon.9 + psdm.5a"] == (0.11, 0.235)
    assert differences["licon.15"] == (None, 0.1)
