"""Tests of the layout interface, the gdstk back end and the LEF writer"""

import dataclasses
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import pytest

from kirpa import lef, netlist, spec as spec_module
from kirpa.layout import Canvas, LayoutError
from kirpa.layout.__main__ import build, check_slice, load_source
from kirpa.layout.gdstk_backend import merge_npc, render
from kirpa.layout.rules import LAYERS, RULES, rule, snap
from kirpa.layout.slice import track_x

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELL = ROOT / "cells" / "and2"
SIZES = ROOT / "sizes" / "kirpa_and2_1.toml"
SPEC = ROOT / "spec" / "kirpa.toml"


def sized_devices():
    """Return the sized AND2 devices by name."""
    spec = spec_module.load(SPEC)
    subckt = netlist.size(netlist.parse(CELL / "kirpa_and2_1.cdl"), SIZES, spec)
    return {device.name: device for device in subckt.devices}


def blank_canvas():
    """Return an empty slice-high canvas over the AND2 schematic."""
    return Canvas("kirpa_and2_1", 6.9, 7.82, sized_devices())


def run_build(*arguments, cwd=ROOT):
    """Run the layout build as make does and return the finished process."""
    command = [sys.executable, "-m", "kirpa.layout", *map(str, arguments)]
    print("running", " ".join(command[2:]))
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True)


# The real cell

@pytest.mark.parametrize("cell", ["and2", "xor2", "carry", "sum"])
def test_shapes_stay_on_grid_and_inside_the_cell(cell):
    canvas, _ = build(ROOT / "cells" / cell, ROOT / "sizes" / f"kirpa_{cell}_1.toml", SPEC)
    print(f"{canvas.name}: {len(canvas.shapes)} shapes in {canvas.width} x {canvas.height} um")
    for shape in canvas.shapes:
        x0, y0, x1, y1 = shape.box
        assert all(abs(value - snap(value)) < 1e-9 for value in shape.box), shape
        if shape.layer in ("diff", "tap", "poly", "li1", "met1", "met2", "licon", "mcon", "via"):
            assert x0 >= 0 and y0 >= 0 and x1 <= canvas.width and y1 <= canvas.height, shape


def test_and2_halves_mirror_the_output_lanes():
    canvas, _ = build(CELL, SIZES, SPEC)
    lower = next(pin.box for pin in canvas.pins if pin.name == "Y")
    upper = next(pin.box for pin in canvas.pins if pin.name == "Y_N")
    assert upper == (lower[0], round(7.82 - lower[3], 4), lower[2], round(7.82 - lower[1], 4))


@pytest.mark.parametrize("cell, tracks", [
    ("and2", {"B": 5, "B_N": 8}),
    ("xor2", {"A_N": 5, "A": 7}),
])
def test_gate_pads_of_a_pair_share_one_met2_track_each(cell, tracks):
    spec = spec_module.load(SPEC)
    canvas, _ = build(ROOT / "cells" / cell, ROOT / "sizes" / f"kirpa_{cell}_1.toml", SPEC)
    for net, track in tracks.items():
        x = track_x(spec, track)

        # Find the gate pads and vias of the rail, one of each in each half
        pads = sorted((values["x"], values["y"]) for kind, values in canvas.features
                      if kind == "poly_contact" and values["net"] == net)
        vias = sorted((values["x"], values["y"]) for kind, values in canvas.features
                      if kind == "via" and values["net"] == net)
        print(f"{cell} {net}: pads {pads}, vias {vias}, met2 track {track} at {x} um")
        assert len(pads) == 2 and vias == pads
        (lower_x, lower_y), (upper_x, upper_y) = pads
        assert lower_x == upper_x == x
        assert lower_y < canvas.height / 2 < upper_y
        assert lower_y == pytest.approx(canvas.height - upper_y)

        # Check that every met2 box of the rail is centred on the track and one runs from pad to pad
        metal = [shape.box for shape in canvas.shapes if shape.layer == "met2" and shape.net == net]
        assert all(abs((box[0] + box[2]) / 2 - x) < 1e-9 for box in metal), metal
        assert any(box[1] <= lower_y and box[3] >= upper_y for box in metal), metal


def test_and2_nodes_mirror_each_other():
    spec = spec_module.load(SPEC)
    canvas, _ = build(CELL, SIZES, SPEC)
    middle = canvas.height / 2

    # Return a box mirrored about the VDD line
    def mirrored(box):
        return (box[0], round(canvas.height - box[3], 4), box[2], round(canvas.height - box[1], 4))

    # Check that each network device of the upper half takes its lower twin's columns
    for lower, upper in (("XMA", "XMAN"), ("XMB1", "XMB0"), ("XMBN1", "XMBN0"), ("XP5", "XP6")):
        print(f"{lower} {canvas.placed[lower]}, {upper} {canvas.placed[upper]}")
        assert canvas.placed[lower] == canvas.placed[upper]

    # Keep each node in its own half, with its contacts mirrored and the same wire on every layer
    shapes = {net: [shape for shape in canvas.shapes if shape.net == net] for net in ("a1", "a0")}
    assert all(shape.box[3] < middle for shape in shapes["a1"])
    assert all(shape.box[1] > middle for shape in shapes["a0"])
    for layer in ("licon", "li1", "mcon", "met1", "via", "met2"):
        lower = sorted(mirrored(shape.box) for shape in shapes["a1"] if shape.layer == layer)
        upper = sorted(shape.box for shape in shapes["a0"] if shape.layer == layer)
        areas = [round(sum((box[2] - box[0]) * (box[3] - box[1]) for box in boxes), 6) for boxes in (lower, upper)]
        print(f"{layer}: a1 {len(lower)} boxes {areas[0]} um2, a0 {len(upper)} boxes {areas[1]} um2")
        assert len(lower) == len(upper) and areas[0] == areas[1]
        if layer in ("licon", "li1", "mcon"):
            assert lower == upper

    # Rise a1 on met2 track 4 and a0 on track 9, at mirrored rows
    rises = {net: sorted((values["x"], values["y"]) for kind, values in canvas.features
                         if kind == "via" and values["net"] == net) for net in ("a1", "a0")}
    print(f"vias of a1 {rises['a1']}, of a0 {rises['a0']}")
    assert {x for x, _ in rises["a1"]} == {track_x(spec, 4)}
    assert {x for x, _ in rises["a0"]} == {track_x(spec, 9)}
    assert sorted(round(canvas.height - y, 4) for _, y in rises["a1"]) == sorted(y for _, y in rises["a0"])


@pytest.mark.parametrize("pitch, refused", [(0.46, False), (0.4601, True), (0.4599, True)],
                         ids=["spec", "wider", "narrower"])
def test_and2_check_tracks_follows_the_met2_pitch(pitch, refused):
    spec = spec_module.load(SPEC)
    moved = dataclasses.replace(spec, slice=dataclasses.replace(spec.slice, met2_pitch=pitch))
    source = load_source(CELL)
    print(f"met2 pitch {pitch} um: {'refused' if refused else 'kept'}")
    if refused:
        with pytest.raises(LayoutError, match="kirpa_and2_1: column at 2.07 um is off met2 track 4"):
            source.check_tracks(moved)
    else:
        source.check_tracks(moved)


def test_and2_build_stops_on_a_finer_met2_grid(tmp_path):
    # Halve the met2 pitch and double the track count, which keeps the slice pitch
    text = SPEC.read_text()
    finer = text.replace('met2_pitch = "0.46 um"\n', 'met2_pitch = "0.23 um"\n', 1)
    finer = finer.replace("met2_pitches = 17\n", "met2_pitches = 34\n", 1)
    assert finer.count('"0.23 um"') == 1 and "met2_pitches = 34" in finer
    copy = tmp_path / "kirpa.toml"
    copy.write_text(finer)
    print("kirpa_and2_1 with met2_pitch = 0.23 um and met2_pitches = 34")
    with pytest.raises(LayoutError, match="kirpa_and2_1: column at 2.07 um is off met2 track 4"):
        build(CELL, SIZES, copy)


@pytest.mark.parametrize("cell, width", [("and2", 6.9), ("xor2", 6.9), ("carry", 10.58), ("sum", 11.5)])
def test_cell_builds_with_every_device_placed(cell, width):
    folder = ROOT / "cells" / cell
    print(f"building kirpa_{cell}_1")
    spec = spec_module.load(SPEC)
    canvas, description = build(folder, ROOT / "sizes" / f"kirpa_{cell}_1.toml", SPEC)
    subckt = netlist.parse(folder / f"kirpa_{cell}_1.cdl")
    assert set(canvas.placed) == {device.name for device in subckt.devices}
    assert (canvas.width, canvas.height) == (width, 7.82)
    assert {pin.name for pin in canvas.pins} == set(description["ports"])
    check_slice(canvas, spec)


@pytest.mark.parametrize("cell, pairs", [
    ("and2", (("A", "A_N"), ("B", "B_N"), ("Y", "Y_N"), ("dy", "dyn"), ("a1", "a0"))),
    ("xor2", (("A", "A_N"), ("Y", "Y_N"), ("dy", "dyn"))),
    ("sum", (("A", "A_N"), ("B", "B_N"), ("CI", "CI_N"), ("S", "S_N"), ("dy", "dyn"))),
])
def test_rails_of_each_pair_carry_equal_wire(cell, pairs):
    canvas, _ = build(ROOT / "cells" / cell, ROOT / "sizes" / f"kirpa_{cell}_1.toml", SPEC)

    # Sum each net's drawn area per layer
    def area(net, layer):
        return round(sum((s.box[2] - s.box[0]) * (s.box[3] - s.box[1])
                         for s in canvas.shapes if s.net == net and s.layer == layer), 6)

    for first, second in pairs:
        for layer in ("li1", "met1", "met2"):
            print(f"{cell} {layer} {first} {area(first, layer)} um2, {second} {area(second, layer)} um2")
            assert area(first, layer) == area(second, layer), (first, second, layer)


def test_xor2_shares_the_and2_spines():
    and2, _ = build(CELL, SIZES, SPEC)
    xor2, _ = build(ROOT / "cells" / "xor2", ROOT / "sizes" / "kirpa_xor2_1.toml", SPEC)

    # Return the met2 boxes that run the full height, by net
    def spines(canvas):
        return {(s.net, s.box[0], s.box[2]) for s in canvas.shapes
                if s.layer == "met2" and s.box[1] == 0 and s.box[3] == canvas.height}

    print(f"AND2 spines {sorted(spines(and2))}, XOR2 spines {sorted(spines(xor2))}")
    assert spines(and2) == spines(xor2)


def test_carry_ripple_pair_crosses_the_slice_edges_on_the_spec_tracks():
    spec = spec_module.load(SPEC)
    canvas, _ = build(ROOT / "cells" / "carry", ROOT / "sizes" / "kirpa_carry_1.toml", SPEC)

    # Find each ripple pin's centre and edge
    def edge_pin(name, edge):
        found = [pin for pin in canvas.pins if pin.name == name and pin.layer == "met2"
                 and (pin.box[1] == 0 if edge == "bottom" else pin.box[3] == canvas.height)]
        assert len(found) == 1, (name, edge)
        return round((found[0].box[0] + found[0].box[2]) / 2, 4)

    for rail, track in (("CO", spec.slice.ripple_true_track), ("CO_N", spec.slice.ripple_false_track)):
        x = round(spec.slice.met2_pitch / 2 + track * spec.slice.met2_pitch, 4)
        feeds = {"CO": "CI", "CO_N": "CI_N"}[rail]
        print(f"{rail} leaves at {edge_pin(rail, 'top')} um, {feeds} enters at {edge_pin(feeds, 'bottom')} um, track {x} um")
        assert edge_pin(rail, "top") == edge_pin(feeds, "bottom") == x


def test_carry_hands_its_inputs_to_the_right_edge_on_the_spec_rows():
    spec = spec_module.load(SPEC)
    canvas, _ = build(ROOT / "cells" / "carry", ROOT / "sizes" / "kirpa_carry_1.toml", SPEC)
    for rail, row in spec.slice.handoff.items():
        found = [pin for pin in canvas.pins if pin.name == rail and pin.layer == "met1"
                 and pin.box[2] == canvas.width]
        print(f"{rail} at the right edge on {[(pin.box[1] + pin.box[3]) / 2 for pin in found]} um, spec {row} um")
        assert [round((pin.box[1] + pin.box[3]) / 2, 4) for pin in found] == [row]


def test_carry_shares_the_and2_spines():
    and2, _ = build(CELL, SIZES, SPEC)
    carry, _ = build(ROOT / "cells" / "carry", ROOT / "sizes" / "kirpa_carry_1.toml", SPEC)

    # Return the met2 boxes that run the full height, by net
    def spines(canvas):
        return {(s.net, s.box[0], s.box[2]) for s in canvas.shapes
                if s.layer == "met2" and s.box[1] == 0 and s.box[3] == canvas.height}

    print(f"AND2 spines {sorted(spines(and2))}, carry spines {sorted(spines(carry))}")
    assert spines(and2) == spines(carry)


def test_sum_takes_its_inputs_through_the_left_edge_on_the_carry_rows():
    spec = spec_module.load(SPEC)
    carry, _ = build(ROOT / "cells" / "carry", ROOT / "sizes" / "kirpa_carry_1.toml", SPEC)
    sum_cell, _ = build(ROOT / "cells" / "sum", ROOT / "sizes" / "kirpa_sum_1.toml", SPEC)

    # Return the met1 boxes of a net that touch one edge, as their rows
    def edge_rows(canvas, net, x):
        return sorted({round((s.box[1] + s.box[3]) / 2, 4) for s in canvas.shapes
                       if s.layer == "met1" and s.net == net and s.box[0] <= x <= s.box[2]})

    for rail, row in spec.slice.handoff.items():
        left = edge_rows(sum_cell, rail, 0)
        right = edge_rows(carry, rail, carry.width)
        print(f"{rail}: carry's right edge {right} um, sum's left edge {left} um, spec {row} um")
        assert left == right == [row]


def test_sum_shares_the_carry_ground_and_clock_spines():
    carry, _ = build(ROOT / "cells" / "carry", ROOT / "sizes" / "kirpa_carry_1.toml", SPEC)
    sum_cell, _ = build(ROOT / "cells" / "sum", ROOT / "sizes" / "kirpa_sum_1.toml", SPEC)

    # Return the met2 boxes of VSS and CLK that run the full height
    def spines(canvas):
        return {(s.net, s.box[0], s.box[2]) for s in canvas.shapes if s.layer == "met2" and s.net in ("VSS", "CLK")
                and s.box[1] == 0 and s.box[3] == canvas.height}

    print(f"carry spines {sorted(spines(carry))}, sum spines {sorted(spines(sum_cell))}")
    assert spines(carry) == spines(sum_cell) and len(spines(carry)) == 2


@pytest.mark.parametrize("cell, key, value, message", [
    ("carry", "ripple_true_track", "7", "crosses the slice edge on met2 track 6"),
    ("carry", "CI", '"1.87 um"', "CI leaves the right edge on row 2.21 um"),
    ("carry", "A", '"6.29 um"', "A leaves the right edge on row 5.27 um"),
    ("sum", "CI", '"1.87 um"', "CI comes in through the left edge on row 2.21 um"),
    ("sum", "B_N", '"4.59 um"', "B_N comes in through the left edge on row 4.93 um"),
    ("sum", "clk_track", "3", "the CLK spine on met2 track 3 meets another met2 track"),
])
def test_cell_refuses_a_spec_that_moves_its_edges(tmp_path, cell, key, value, message):
    text = SPEC.read_text()
    line = next(line for line in text.splitlines() if line.startswith(f"{key} = "))
    copy = tmp_path / "kirpa.toml"
    copy.write_text(text.replace(line + "\n", f"{key} = {value}\n", 1))
    print(f"kirpa_{cell}_1 with {key} = {value}")
    with pytest.raises(LayoutError, match=message):
        build(ROOT / "cells" / cell, ROOT / "sizes" / f"kirpa_{cell}_1.toml", copy)


def test_slice_check_limits():
    spec = spec_module.load(SPEC)
    canvas, _ = build(CELL, SIZES, SPEC)
    check_slice(canvas, spec)

    # Move the nwell to just inside and just past its inset
    inset = spec.slice.nwell_inset_min
    for shift, fails in ((0.0, False), (0.01, True)):
        moved = blank_canvas()
        moved.shapes = [shape for shape in canvas.shapes if shape.layer != "nwell"]
        moved.box("nwell", 0, inset - shift, moved.width, 4.0)
        print(f"nwell {inset - shift:.2f} um from the edge: {'fails' if fails else 'passes'}")
        if fails:
            with pytest.raises(LayoutError, match="slice.nwell_inset_min"):
                check_slice(moved, spec)
        else:
            check_slice(moved, spec)

    # Drop the VDD rail, then make the width miss the grid
    without = blank_canvas()
    without.shapes = [shape for shape in canvas.shapes if shape.net != "VDD" or shape.layer != "met1"]
    with pytest.raises(LayoutError, match="no met1 VDD rail"):
        check_slice(without, spec)
    narrow = blank_canvas()
    narrow.shapes = canvas.shapes
    narrow.width = 6.89
    with pytest.raises(LayoutError, match="not a multiple of slice.width_step"):
        check_slice(narrow, spec)


# Rows against the schematic

def test_row_rejects_a_device_absent_from_the_schematic():
    canvas = blank_canvas()
    with pytest.raises(LayoutError, match="XMZ, which the schematic does not have"):
        canvas.row("n", 0.40, +1, ["Y", "XMZ", "VSS"], [0.33, 0.89])


def test_row_rejects_nets_that_differ_from_the_schematic():
    canvas = blank_canvas()
    with pytest.raises(LayoutError, match="XNY joins"):
        canvas.row("n", 0.40, +1, ["Y", "XNY", "foot"], [0.33, 0.89])


def test_row_rejects_the_wrong_device_kind():
    canvas = blank_canvas()
    with pytest.raises(LayoutError, match="is a pfet, placed in a row of nfets"):
        canvas.row("n", 0.40, +1, ["Y", "XPY", "VDD"], [0.33, 0.89])


def test_row_rejects_a_device_placed_twice():
    canvas = blank_canvas()
    canvas.row("n", 0.40, +1, ["Y", "XNY", "VSS"], [0.33, 0.89])
    with pytest.raises(LayoutError, match="placed twice"):
        canvas.row("n", 0.40, +1, ["Y", "XNY", "VSS"], [2.33, 2.89])


def test_row_contact_spacing_limit():
    least = rule("poly_width") + 2 * rule("licon_to_gate") + rule("licon")
    print(f"least contact spacing {least:.3f} um")
    blank_canvas().row("n", 0.40, +1, ["sy", "XN3", "dy"], [1.0, 1.0 + least])
    with pytest.raises(LayoutError, match="apart, less than"):
        blank_canvas().row("n", 0.40, +1, ["sy", "XN3", "dy"], [1.0, 1.0 + least - 0.01])


def test_row_narrow_gate_clearance_on_both_sides():
    # XNY (0.42 um) beside the wider XNF1 (0.84 um), with XNF1 on its right
    clearance = 0.125 + 0.075 + 0.075
    good = 0.33 + 2 * clearance
    blank_canvas().row("n", 0.40, +1, ["Y", "XNY", "VSS", "XNF1", "foot"], [0.33, good, good + 0.48])
    with pytest.raises(LayoutError, match="wider XNF1"):
        blank_canvas().row("n", 0.40, +1, ["Y", "XNY", "VSS", "XNF1", "foot"], [0.33, good - 0.02, good + 0.46])

    # The same pair in the other order, XNF1 on the narrow device's left
    blank_canvas().row("n", 0.40, +1, ["foot", "XNF1", "VSS", "XNY", "Y"], [0.33, 0.81, 0.81 + 2 * clearance])
    with pytest.raises(LayoutError, match="wider XNF1"):
        blank_canvas().row("n", 0.40, +1, ["foot", "XNF1", "VSS", "XNY", "Y"], [0.33, 0.81, 0.81 + 2 * clearance - 0.02])


def test_check_complete_names_the_missing_devices():
    canvas = blank_canvas()
    canvas.row("n", 0.40, +1, ["Y", "XNY", "VSS"], [0.33, 0.89])
    with pytest.raises(LayoutError, match="not placed: .*XP1"):
        canvas.check_complete()


def test_mirror_maps_boxes_about_the_slice():
    canvas = blank_canvas()
    with canvas.mirrored():
        canvas.box("met1", 0, 0, 1, 0.24)
    assert canvas.shapes[-1].box == (0, 7.58, 1, 7.82)


def test_unknown_rule_and_layer_fail():
    with pytest.raises(KeyError, match="no rule named"):
        rule("poly_to_nothing")
    with pytest.raises(LayoutError, match="unknown layer"):
        blank_canvas().box("met9", 0, 0, 1, 1)


# Back end

def test_npc_merge_limit():
    space = RULES["npc_space"]
    near = merge_npc([(0, 0, 0.37, 0.37), (0.37 + space - 0.01, 0, 0.74 + space, 0.37)])
    far = merge_npc([(0, 0, 0.37, 0.37), (0.37 + space, 0, 0.74 + space, 0.37)])
    print(f"npc boxes {space - 0.01:.2f} um apart merge into {len(near)}; {space:.2f} um apart stay {len(far)}")
    assert len(near) == 1 and len(far) == 2


def test_gds_has_labels_for_every_port():
    canvas, description = build(CELL, SIZES, SPEC)
    cell = render(canvas).cells[0]
    labels = {label.text for label in cell.labels}
    assert labels == set(description["ports"])
    layers = {(polygon.layer, polygon.datatype) for polygon in cell.polygons}
    assert LAYERS["boundary"] in layers and LAYERS["npc"] in layers


# LEF writer

def test_lef_lists_ports_in_order_with_directions():
    canvas, description = build(CELL, SIZES, SPEC)
    text = lef.text(canvas, description, "test")
    assert text.splitlines()[0] == "# Generated by test; do not edit"
    order = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert order == description["ports"]
    assert "PIN Y\n    DIRECTION OUTPUT" in text and "PIN CLK\n    DIRECTION INPUT" in text
    assert "SIZE 6.9 BY 7.82 ;" in text


def test_lef_obstruction_leaves_out_shapes_inside_pins():
    canvas, description = build(CELL, SIZES, SPEC)
    text = lef.text(canvas, description, "test")
    obstruction = text[text.index("  OBS"):]
    pin_box = next(pin.box for pin in canvas.pins if pin.name == "A")
    assert lef.rect(pin_box) not in obstruction
    assert "LAYER met2" in obstruction


def test_lef_fails_on_a_port_without_a_pin():
    canvas, description = build(CELL, SIZES, SPEC)
    canvas.pins = [pin for pin in canvas.pins if pin.name != "B_N"]
    with pytest.raises(ValueError, match="port B_N has no pin shape"):
        lef.text(canvas, description, "test")


def test_lef_number_format():
    assert [lef.number(value) for value in (0, 0.5, 1.235, 7.82, 12.0)] == ["0", "0.5", "1.235", "7.82", "12"]


# Bad input stops the build and changes nothing

def check_stopped(result, message, tmp_path):
    """Check a failed build: its exit, its message and untouched outputs."""
    print(result.stderr.strip())
    assert result.returncode == 1
    assert message in result.stderr
    assert (tmp_path / "cell.gds").read_text() == "before"
    assert (tmp_path / "cell.lef").read_text() == "before"
    assert not list(tmp_path.glob(".*partial"))


def outputs(tmp_path):
    """Return the output arguments, with outputs that hold old content."""
    for name in ("cell.gds", "cell.lef"):
        (tmp_path / name).write_text("before")
    return ["--gds", tmp_path / "cell.gds", "--lef", tmp_path / "cell.lef"]


def test_build_stops_on_a_garbled_spec(tmp_path):
    result = run_build(CELL, SIZES, "--spec", CASES / "spec" / "garbled_value.toml", *outputs(tmp_path))
    check_stopped(result, "slice.pitch", tmp_path)


def test_build_stops_on_an_unknown_device(tmp_path):
    result = run_build(CASES / "netlist" / "unknown_model", SIZES, *outputs(tmp_path))
    check_stopped(result, "unknown model", tmp_path)


def test_build_stops_on_a_missing_size(tmp_path):
    result = run_build(CELL, CASES / "netlist" / "missing_size.toml", *outputs(tmp_path))
    check_stopped(result, "has no size", tmp_path)


@pytest.mark.parametrize("source, message", [
    ("absent_device.py", "layout names device XMZ"),
    ("unplaced_device.py", "devices not placed"),
])
def test_build_stops_on_a_layout_that_differs_from_the_schematic(tmp_path, source, message):
    cell_dir = tmp_path / "and2"
    shutil.copytree(CELL, cell_dir)
    shutil.copy(CASES / "layout" / source, cell_dir / "layout.py")
    result = run_build(cell_dir, SIZES, *outputs(tmp_path))
    check_stopped(result, message, tmp_path)


def test_build_writes_gds_and_lef(tmp_path):
    result = run_build(CELL, SIZES, "--gds", tmp_path / "cell.gds", "--lef", tmp_path / "cell.lef")
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    library = gdstk.read_gds(str(tmp_path / "cell.gds"))
    assert [cell.name for cell in library.cells] == ["kirpa_and2_1"]
    with open(CELL / "cell.toml", "rb") as handle:
        ports = tomllib.load(handle)["ports"]
    assert all(f"PIN {port}\n" in (tmp_path / "cell.lef").read_text() for port in ports)
