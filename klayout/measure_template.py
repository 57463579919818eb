# Kit row template measurement

import argparse
import hashlib
import math
import os
import shlex
import sys

import klayout.db as db

REFERENCE_CELLS = [
    "sg13g2_inv_1",
    "sg13g2_inv_2",
    "sg13g2_nand2_1",
    "sg13g2_nor2_1",
    "sg13g2_and2_1",
    "sg13g2_a221oi_1",
]

LAYERS = {
    "prBoundary": (189, 4),
    "Activ": (1, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "NWell": (31, 0),
    "pSD": (14, 0),
}

FIELDS = [
    "row_height",
    "vss_rail",
    "vdd_rail",
    "nwell_y",
    "nwell_overhang",
    "psd_tie_y",
    "psd_pmos_y",
    "psd_overhang",
    "sub_tie_activ_y",
    "well_tie_activ_y",
    "tie_cont_size",
    "tie_cont_pitch",
    "tie_cont_offset",
]

KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
REPO_ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT_NAME = "klayout/measure_template.py"


class MeasureError(Exception):
    pass


def fail(cell, field, text):
    raise MeasureError(f"{cell}: {field}: {text}")


def report(text):
    print(f"measure_template: {text}", file=sys.stderr, flush=True)


class CellShapes:
    def __init__(self, layout, cell, name):
        self.layout = layout
        self.cell = cell
        self.name = name
        self.shift = db.Trans(0, 0)

    def region(self, layer, field):
        layer_number, datatype = LAYERS[layer]
        index = self.layout.find_layer(layer_number, datatype)
        if index is None:
            fail(self.name, field, f"layer {layer} {layer_number}/{datatype} is missing from the GDS")
        region = db.Region(self.cell.begin_shapes_rec(index)).merged()
        return region.transformed(self.shift)

    def polygons(self, layer, field):
        return list(self.region(layer, field).each())


def box_text(box):
    return f"({box.left},{box.bottom};{box.right},{box.top}) dbu"


def measure_boundary(shapes):
    boundary = shapes.polygons("prBoundary", "row_height")
    if len(boundary) != 1:
        fail(shapes.name, "row_height", f"found {len(boundary)} merged prBoundary polygons, expected exactly one")
    if not boundary[0].is_box():
        fail(shapes.name, "row_height", "prBoundary is not a rectangle")
    box = boundary[0].bbox()
    if box.width() <= 0 or box.height() <= 0:
        fail(shapes.name, "row_height", f"prBoundary {box_text(box)} is empty")
    shapes.shift = db.Trans(-box.left, -box.bottom)
    return box.width(), box.height()


def measure_rail(shapes, metal, width, y, field):
    # Pick the Metal1 polygon under the rail centre
    probe = db.DPoint(width / 2, y)
    holders = [polygon for polygon in metal if db.DPolygon(polygon).inside(probe)]
    if len(holders) != 1:
        fail(shapes.name, field, f"found {len(holders)} merged Metal1 polygons at ({width / 2}, {y}) dbu, expected exactly one")
    polygon = holders[0]
    box = polygon.bbox()

    # Clip the covered band around y by every gap across [0, W]
    gaps = db.Region(db.Box(0, box.bottom, width, box.top)) - db.Region(polygon)
    bottom, top = box.bottom, box.top
    for gap in gaps.each():
        for piece in gap.decompose_trapezoids():
            piece_box = piece.bbox()
            if piece_box.bottom < y < piece_box.top:
                fail(shapes.name, field, f"Metal1 does not cover [0, {width}] dbu at y={y} dbu")
            if piece_box.top <= y:
                bottom = max(bottom, piece_box.top)
            else:
                top = min(top, piece_box.bottom)
    if top <= bottom:
        fail(shapes.name, field, f"Metal1 covers [0, {width}] dbu only on a line at y={y} dbu")
    return bottom, top


def measure_nwell(shapes, width):
    wells = shapes.polygons("NWell", "nwell_y")
    if len(wells) != 1:
        fail(shapes.name, "nwell_y", f"found {len(wells)} merged NWell polygons, expected exactly one")
    box = wells[0].bbox()
    left_overhang = -box.left
    right_overhang = box.right - width
    if left_overhang != right_overhang:
        fail(shapes.name, "nwell_overhang", f"left overhang {left_overhang} dbu differs from right overhang {right_overhang} dbu")
    return (box.bottom, box.top), left_overhang


def measure_psd(shapes, width):
    implants = shapes.polygons("pSD", "psd_tie_y")
    if len(implants) != 2:
        fail(shapes.name, "psd_tie_y", f"found {len(implants)} merged pSD polygons, expected exactly two")
    boxes = [polygon.bbox() for polygon in implants]
    ties = [box for box in boxes if box.bottom <= 0 <= box.top]
    if len(ties) != 1:
        fail(shapes.name, "psd_tie_y", f"found {len(ties)} merged pSD polygons whose y-range contains 0, expected exactly one")
    tie = ties[0]
    pmos = boxes[0] if boxes[1] is tie else boxes[1]

    # Check that both implants share one overhang on both sides
    overhangs = {-tie.left, tie.right - width, -pmos.left, pmos.right - width}
    if len(overhangs) != 1:
        fail(shapes.name, "psd_overhang", f"pSD overhangs differ: tie {box_text(tie)}, pmos {box_text(pmos)}, W {width} dbu")
    return (tie.bottom, tie.top), (pmos.bottom, pmos.top), overhangs.pop()


def measure_tie_activ(shapes, width, y, field):
    boxes = [polygon.bbox() for polygon in shapes.polygons("Activ", field)]
    ties = [box for box in boxes if box.left <= 0 and box.right >= width and box.bottom <= y <= box.top]
    if len(ties) != 1:
        fail(shapes.name, field, f"found {len(ties)} merged Activ polygons spanning [0, {width}] dbu at y={y} dbu, expected exactly one")
    return ties[0].bottom, ties[0].top


def measure_tie_contacts(shapes):
    contacts = [polygon for polygon in shapes.polygons("Cont", "tie_cont_size") if polygon.bbox().bottom + polygon.bbox().top == 0]
    if not contacts:
        fail(shapes.name, "tie_cont_size", "no Cont shapes are centred on y=0")

    # Check that every contact is the same square
    sizes = set()
    doubled_centres = set()
    for polygon in contacts:
        box = polygon.bbox()
        if not polygon.is_box() or box.width() != box.height():
            fail(shapes.name, "tie_cont_size", f"Cont {box_text(box)} is not a square")
        sizes.add(box.width())
        doubled_centres.add(box.left + box.right)
    if len(sizes) != 1:
        fail(shapes.name, "tie_cont_size", f"Cont sizes differ: {sorted(sizes)} dbu")

    # Keep centres on the database grid
    if any(centre % 2 for centre in doubled_centres):
        fail(shapes.name, "tie_cont_offset", "a Cont centre lies between database grid points")
    centres = sorted(centre // 2 for centre in doubled_centres)
    if len(centres) < 2:
        fail(shapes.name, "tie_cont_pitch", f"found {len(centres)} distinct Cont centres on y=0, need at least two")

    # Check a single pitch
    pitches = {right - left for left, right in zip(centres, centres[1:])}
    if len(pitches) != 1:
        fail(shapes.name, "tie_cont_pitch", f"Cont pitches differ: {sorted(pitches)} dbu")
    return sizes.pop(), pitches.pop(), centres[0]


def measure_cell(layout, name):
    cell = layout.cell(name)
    shapes = CellShapes(layout, cell, name)
    width, height = measure_boundary(shapes)

    # Measure the rails
    metal = shapes.polygons("Metal1", "vss_rail")
    values = {"row_height": (height,)}
    values["vss_rail"] = measure_rail(shapes, metal, width, 0, "vss_rail")
    values["vdd_rail"] = measure_rail(shapes, metal, width, height, "vdd_rail")

    # Measure wells and implants
    values["nwell_y"], overhang = measure_nwell(shapes, width)
    values["nwell_overhang"] = (overhang,)
    values["psd_tie_y"], values["psd_pmos_y"], overhang = measure_psd(shapes, width)
    values["psd_overhang"] = (overhang,)

    # Measure the ties
    values["sub_tie_activ_y"] = measure_tie_activ(shapes, width, 0, "sub_tie_activ_y")
    values["well_tie_activ_y"] = measure_tie_activ(shapes, width, height, "well_tie_activ_y")
    size, pitch, offset = measure_tie_contacts(shapes)
    values["tie_cont_size"] = (size,)
    values["tie_cont_pitch"] = (pitch,)
    values["tie_cont_offset"] = (offset,)
    return width, values


def to_micron(value, dbu, cell, field):
    # Refuse values that three decimals would round
    thousandths = value * dbu * 1000
    rounded = round(thousandths)
    if abs(thousandths - rounded) > 1e-6:
        fail(cell, field, f"{value} dbu at dbu {dbu} is not a whole number of nanometres")
    sign = "-" if rounded < 0 else ""
    return f"{sign}{abs(rounded) // 1000}.{abs(rounded) % 1000:03d}"


def display_path(path):
    absolute = os.path.abspath(path)
    pdk_root = os.environ.get("PDK_ROOT")
    if pdk_root and absolute.startswith(os.path.abspath(pdk_root) + os.sep):
        return "$PDK_ROOT/" + os.path.relpath(absolute, pdk_root)
    if absolute.startswith(REPO_ROOT + os.sep):
        return os.path.relpath(absolute, REPO_ROOT)
    return absolute


def command_line(arguments):
    words = ["$PYTHON_EXE", SCRIPT_NAME]
    if arguments.gds_given:
        words += ["--gds", display_path(arguments.gds)]
    if arguments.out:
        words += ["--out", display_path(arguments.out)]
    return " ".join(word if word.startswith("$") else shlex.quote(word) for word in words)


def main():
    parser = argparse.ArgumentParser(description="Measure the standard-cell row template from the kit cell layouts.")
    parser.add_argument("--gds", help="kit GDS (default $PDK_ROOT/" + KIT_GDS + ")")
    parser.add_argument("--out", help="output file (default stdout)")
    arguments = parser.parse_args()

    # Resolve the kit file
    arguments.gds_given = arguments.gds is not None
    if not arguments.gds_given:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            fail("-", "gds", "PDK_ROOT is not set and no --gds was given")
        arguments.gds = os.path.join(pdk_root, KIT_GDS)
    if not os.path.isfile(arguments.gds):
        fail("-", "gds", f"GDS file {arguments.gds} does not exist")

    # Read the layout
    report(f"reading {arguments.gds}")
    layout = db.Layout()
    try:
        layout.read(arguments.gds)
    except RuntimeError as error:
        fail("-", "gds", f"cannot read {arguments.gds}: {error}")
    with open(arguments.gds, "rb") as stream:
        digest = hashlib.sha256(stream.read()).hexdigest()
    dbu = layout.dbu

    # Check that every reference cell exists
    missing = [name for name in REFERENCE_CELLS if layout.cell(name) is None]
    if missing:
        fail(" ".join(missing), "cells", "not found in the GDS")

    # Measure each reference cell
    widths = {}
    measured = {}
    for name in REFERENCE_CELLS:
        widths[name], measured[name] = measure_cell(layout, name)
        report(f"{name} measured, W {to_micron(widths[name], dbu, name, 'site_width')} um")

    # Check that the cells agree
    first = REFERENCE_CELLS[0]
    for name in REFERENCE_CELLS[1:]:
        for field in FIELDS:
            if measured[name][field] != measured[first][field]:
                found = " ".join(str(value) for value in measured[name][field])
                expected = " ".join(str(value) for value in measured[first][field])
                fail(name, field, f"{found} dbu differs from {first} {expected} dbu")
    report(f"all {len(REFERENCE_CELLS)} reference cells agree")

    # Derive the site width
    site = 0
    for width in widths.values():
        site = math.gcd(site, width)

    # Format the template
    values = dict(measured[first])
    values["site_width"] = (site,)
    lines = [
        f"# Generated by {SCRIPT_NAME}, do not edit.",
        f"# Command: {command_line(arguments)}",
        f"# Kit file: {display_path(arguments.gds)}",
        f"# Kit file sha256: {digest}",
        "# Values in um, origin at each cell's prBoundary lower-left corner.",
        "cells " + " ".join(REFERENCE_CELLS),
    ]
    for field in ["row_height", "site_width"] + FIELDS[1:]:
        numbers = [to_micron(value, dbu, first, field) for value in values[field]]
        lines.append(field + " " + " ".join(numbers))
    text = "\n".join(lines) + "\n"

    # Write the result
    if arguments.out:
        with open(arguments.out, "w") as stream:
            stream.write(text)
        report(f"wrote {arguments.out}")
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"measure_template: error: {error}", file=sys.stderr)
        sys.exit(1)
