"""Floorplan sketch of the modulator: block sizes from the drawn cells' GDS, wire lengths and loads.

The blocks sit where layout/floorplan.toml puts them, unrotated, or flipped top to bottom where the file
says flip = true. A drawn block takes its size and pin
positions from its GDS (the port labels of its top cell); a block not drawn yet takes the estimated
size and pins given in the file. Each wire runs from pin to pin in the order listed, as horizontal and
vertical segments, and its load is that length of the given metal over substrate, from the area and
fringe capacitances of Magic's sky130A technology file. Coupling to neighbouring wires is not in it.

Generated files: doc/floorplan.png and doc/floorplan.json, by `make floorplan` after `make layout`.
"""

import argparse
import json
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Magic's sky130A tech file: defaultareacap (aF/um^2) and defaultperimeter (aF/um) to substrate
METAL_CAPACITANCE = {"metal1": (25.78, 40.57), "metal2": (17.5, 37.76), "metal3": (12.37, 40.99),
                     "metal4": (8.42, 36.68)}


class FloorplanError(Exception):
    pass


def gds_view(path):
    """Size and port labels of a GDS's top cell, with its lower left corner as the origin."""
    import klayout.db as db

    if not os.path.isfile(path):
        raise FloorplanError(f"{path}: no such file; run make layout first")
    layout = db.Layout()
    layout.read(path)
    cell = layout.top_cell()
    box = cell.dbbox()
    pins = {}
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.text
                pins.setdefault(text.string.upper(),
                                (text.x * layout.dbu - box.left, text.y * layout.dbu - box.bottom))
    return box.width(), box.height(), pins


def blocks_of(plan, root):
    blocks = {}
    for entry in plan.get("block", []):
        name = entry["name"]
        if "cell" in entry:
            width, height, pins = gds_view(os.path.join(root, "build", "layout", entry["cell"] + ".gds"))
            drawn = True
        else:
            width, height = entry["size"]
            pins = {pin.upper(): tuple(place) for pin, place in entry.get("pins", {}).items()}
            drawn = False
        if entry.get("flip", False):
            pins = {pin: (x, height - y) for pin, (x, y) in pins.items()}
        blocks[name] = {"name": name, "cell": entry.get("cell", ""), "about": entry.get("about", ""),
                        "x": float(entry["x"]), "y": float(entry["y"]), "width": width, "height": height,
                        "pins": pins, "drawn": drawn, "flip": bool(entry.get("flip", False))}
    return blocks


def pin_place(blocks, reference):
    block_name, _, pin = reference.partition(".")
    if block_name not in blocks:
        raise FloorplanError(f"{reference}: no block {block_name}")
    block = blocks[block_name]
    if pin.upper() not in block["pins"]:
        raise FloorplanError(f"{reference}: block {block_name} has no pin {pin}")
    x, y = block["pins"][pin.upper()]
    return block["x"] + x, block["y"] + y


def wire_of(entry, blocks):
    layer = entry.get("layer", "metal3")
    if layer not in METAL_CAPACITANCE:
        raise FloorplanError(f"wire {entry['net']}: no capacitance for {layer}")
    width = float(entry.get("width", 0.3))
    points = [pin_place(blocks, reference) for reference in entry["pins"]]
    if len(points) < 2:
        raise FloorplanError(f"wire {entry['net']}: fewer than two pins")
    length = sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(points, points[1:]))
    area, perimeter = METAL_CAPACITANCE[layer]
    load = length * (area * width + 2 * perimeter) / 1000
    return {"net": entry["net"], "pins": entry["pins"], "layer": layer, "width_um": width,
            "length_um": round(length, 1), "load_ff": round(load, 1), "points": points}


def draw(blocks, wires, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(9, 5.5))
    for block in blocks.values():
        face = "#dde6f2" if block["drawn"] else "#f4f4f4"
        axes.add_patch(plt.Rectangle((block["x"], block["y"]), block["width"], block["height"],
                                     facecolor=face, edgecolor="black", linestyle="-" if block["drawn"] else "--"))
        label = block["name"] + (" (flipped)" if block["flip"] else "")
        axes.text(block["x"] + block["width"] / 2, block["y"] + block["height"] / 2, label,
                  ha="center", va="center", fontsize=8)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, wire in enumerate(wires):
        xs, ys = [], []
        for (x0, y0), (x1, y1) in zip(wire["points"], wire["points"][1:]):
            xs += [x0, x1, x1]
            ys += [y0, y0, y1]
        axes.plot(xs, ys, color=colours[index % len(colours)], linewidth=1.2,
                  label=f"{wire['net']} {wire['length_um']:.0f} um")
    axes.set_aspect("equal")
    axes.autoscale_view()
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    axes.set_title("Floorplan sketch (solid: drawn, from GDS; dashed: estimated)", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("plan", help="the floorplan file, layout/floorplan.toml")
    parser.add_argument("json", help="the summary to write")
    parser.add_argument("png", help="the sketch to write")
    parser.add_argument("--root", default=ROOT)
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.plan, "rb") as handle:
            plan = tomllib.load(handle)
    except OSError as error:
        raise FloorplanError(f"{arguments.plan}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise FloorplanError(f"{arguments.plan}: {error}") from None
    blocks = blocks_of(plan, arguments.root)
    wires = [wire_of(entry, blocks) for entry in plan.get("wire", [])]
    draw(blocks, wires, arguments.png)
    summary = {"plan": os.path.relpath(arguments.plan, arguments.root),
               "blocks": [{key: block[key] for key in ("name", "cell", "about", "x", "y", "width", "height", "drawn", "flip")}
                          for block in blocks.values()],
               "wires": [{key: wire[key] for key in ("net", "pins", "layer", "width_um", "length_um", "load_ff")}
                         for wire in wires]}
    with open(arguments.json, "w") as handle:
        json.dump(summary, handle, indent=1)
        handle.write("\n")
    for wire in wires:
        print(f"{wire['net']:10s} {wire['length_um']:7.1f} um {wire['load_ff']:6.1f} fF")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FloorplanError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        sys.exit(1)
