"""Build one cell's GDS and LEF from its layout source"""

import argparse
import importlib.util
import sys
import tomllib
from pathlib import Path

from kirpa import lef, netlist, spec as spec_module
from kirpa.layout import Canvas, LayoutError

BACKENDS = ("gdstk", "pdkmaster")


def load_source(cell_dir):
    """Import the cell's layout source."""
    path = Path(cell_dir) / "layout.py"
    if not path.is_file():
        raise LayoutError(f"{path}: no layout source")
    module_spec = importlib.util.spec_from_file_location(f"layout_{Path(cell_dir).name}", path)
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    return module


def load_backend(name):
    """Import a back end by name."""
    if name == "gdstk":
        from kirpa.layout import gdstk_backend as backend
    elif name == "pdkmaster":
        from kirpa.layout import pdkmaster_backend as backend
    else:
        raise LayoutError(f"unknown back end {name}; choose one of {', '.join(BACKENDS)}")
    return backend


def check_slice(canvas, spec):
    """Fail unless the canvas keeps the slice floorplan of the spec."""
    floor = spec.slice
    problems = []

    # Size on the slice grid
    steps = canvas.width / floor.width_step
    if abs(steps - round(steps)) > 1e-6:
        problems.append(f"width {canvas.width} um is not a multiple of slice.width_step {floor.width_step} um")
    if abs(canvas.height - floor.pitch) > 1e-6:
        problems.append(f"height {canvas.height} um differs from slice.pitch {floor.pitch} um")

    # Wells and implants inside the slice edges
    insets = {"nwell": floor.nwell_inset_min, "nsdm": floor.implant_inset_min, "psdm": floor.implant_inset_min}
    for shape in canvas.shapes:
        if shape.layer in insets:
            inset = min(shape.box[1], canvas.height - shape.box[3])
            if inset < insets[shape.layer] - 1e-9:
                key = "slice.nwell_inset_min" if shape.layer == "nwell" else "slice.implant_inset_min"
                problems.append(f"{shape.layer} {shape.box} lies {inset:.3f} um from a slice edge, less than {key}")

    # Rails where the spec puts them
    metal = [shape.box for shape in canvas.shapes if shape.layer == "met1"]
    rails = {
        "VSS bottom": (0, 0, canvas.width, floor.vss_rail_width / 2),
        "VSS top": (0, canvas.height - floor.vss_rail_width / 2, canvas.width, canvas.height),
        "VDD": (0, canvas.height / 2 - floor.vdd_rail_width / 2, canvas.width, canvas.height / 2 + floor.vdd_rail_width / 2),
    }
    for name, rail in rails.items():
        if not any(all(abs(a - b) < 1e-6 for a, b in zip(box, rail)) for box in metal):
            problems.append(f"no met1 {name} rail at {rail}")

    if problems:
        raise LayoutError(f"{canvas.name}: " + "; ".join(problems))


def build(cell_dir, sizes, spec_path="spec/kirpa.toml"):
    """Return the drawn canvas and the cell description."""
    spec = spec_module.load(spec_path)
    with open(Path(cell_dir) / "cell.toml", "rb") as handle:
        description = tomllib.load(handle)

    # Size the schematic
    subckt = netlist.size(netlist.parse(netlist.cell_netlist(cell_dir)), sizes, spec)

    # Keep each device within the widest the slice's rows take
    for device in subckt.devices:
        widest = spec.slice.nfet_width_max if device.kind == "nfet" else spec.slice.pfet_width_max
        if device.width > widest + 1e-9:
            raise LayoutError(f"{subckt.name}: {device.name} is {device.width:g} um wide, wider than "
                              f"slice.{device.kind}_width_max {widest:g} um")

    # Draw the layout source on a slice-high canvas
    source = load_source(cell_dir)
    width = round(source.WIDTH_PITCHES * spec.slice.width_step, 4)
    canvas = Canvas(subckt.name, width, spec.slice.pitch, {device.name: device for device in subckt.devices})
    source.draw(canvas, spec)
    canvas.check_complete()
    check_slice(canvas, spec)
    return canvas, description


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kirpa.layout", description=__doc__)
    parser.add_argument("cell_dir")
    parser.add_argument("sizes")
    parser.add_argument("--backend", default="gdstk", choices=BACKENDS)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--lef")
    parser.add_argument("--spec", default="spec/kirpa.toml")
    arguments = parser.parse_args(argv)

    try:
        # Draw
        print(f"layout: drawing {arguments.cell_dir} with the {arguments.backend} back end")
        canvas, description = build(arguments.cell_dir, arguments.sizes, arguments.spec)
        backend = load_backend(arguments.backend)

        # Write GDS and LEF beside their targets, then move both into place
        outputs = [(Path(arguments.gds), lambda path: backend.write(canvas, path))]
        if arguments.lef:
            generator = f"python -m kirpa.layout {arguments.cell_dir} {arguments.sizes}"
            outputs.append((Path(arguments.lef), lambda path: lef.write(canvas, description, path, generator)))
        staged = []
        try:
            for target, writer in outputs:
                target.parent.mkdir(parents=True, exist_ok=True)
                temporary = target.with_name(f".{target.name}.partial")
                writer(temporary)
                staged.append((temporary, target))
        except BaseException:
            for temporary, _ in staged:
                temporary.unlink(missing_ok=True)
            raise
        for temporary, target in staged:
            temporary.replace(target)
            print(f"layout: wrote {target}")
        print(f"layout: {canvas.name} is {canvas.width} x {canvas.height} um")
    except (LayoutError, spec_module.SpecError, netlist.NetlistError, tomllib.TOMLDecodeError, ValueError, OSError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
