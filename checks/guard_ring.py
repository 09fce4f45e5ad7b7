#!/usr/bin/env python3
# Guard ring check

import argparse
import os
import sys

import klayout.db as db

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "nwell": (64, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
}

# GDS property that Magic writes with each device's instance name
NAME_PROPERTY = 61

# Largest distance from any point of a ring to a contact on it, in um
CONTACT_REACH = 0.5

RINGS = {
    "nmos": "substrate tap",
    "pmos": "n-well tap",
}


class Unrunnable(Exception):
    pass


class Parser(argparse.ArgumentParser):
    # Usage errors fail with a verdict line like every other failure to run
    def error(self, message):
        self.print_usage(sys.stdout)
        say(f"FAIL, {message}")
        sys.exit(1)


def say(text):
    print(f"guard_ring: {text}", flush=True)


def microns(value, unit):
    return f"{value * unit:.3f}"


def point_text(x, y, unit):
    return f"({microns(x, unit)}, {microns(y, unit)})"


def box_text(box, unit):
    return f"{point_text(box.left, box.bottom, unit)} to {point_text(box.right, box.top, unit)} um"


# Read the layout and find the top cell
def read_layout(path, cell_name):
    if not os.path.isfile(path):
        raise Unrunnable(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unrunnable(f"cannot read {path}: {str(error).splitlines()[0]}")
    top = layout.cell(cell_name)
    if top is None:
        raise Unrunnable(f"no cell {cell_name} in {path}")
    return layout, top


# Flatten one layer under the top cell, or None when the layer is absent
def flat_layer(layout, top, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return None
    region = db.Region(top.begin_shapes_rec(index))
    # Keep shapes that meet only at a corner apart, so a ring closed by a
    # kissing corner, which has no width there, is not taken as closed.
    region.min_coherence = True
    if region.is_empty():
        return None
    return region


# Take each named device's diffusion boxes in top cell coordinates
def find_devices(layout, top, names, findings):
    diff_index = layout.find_layer(*LAYERS["diff"])
    found = {}
    for instance in top.each_inst():
        name = instance.property(NAME_PROPERTY)
        if name is None or str(name) not in names:
            continue
        name = str(name)
        if name in found:
            findings.append((name, f"{name}: FAIL, named by more than one instance of {top.name}"))
            found[name] = None
            continue

        # use the diffusion, not the whole cell, so the device's own tap and wiring stay out
        boxes = []
        local = instance.cell.bbox_per_layer(diff_index) if diff_index is not None else db.Box()
        if local.empty():
            findings.append((name, f"{name}: FAIL, cell {instance.cell.name} has no diff {layer_text('diff')}"))
            found[name] = None
            continue
        for transformation in instance.cell_inst.each_cplx_trans():
            boxes.append(local.transformed(transformation))
        found[name] = boxes

    for name in names:
        if name not in found:
            findings.append((name, f"{name}: FAIL, no instance of {top.name} has property {NAME_PROPERTY} = '{name}'"))
    return {name: boxes for name, boxes in found.items() if boxes is not None}


def layer_text(name):
    layer, datatype = LAYERS[name]
    return f"{layer}/{datatype}"


# Build each ring kind's tap region from the flattened layers
def tap_regions(layers, kinds):
    regions = {}
    if "nmos" in kinds:
        substrate = layers["tap"] & layers["psdm"]
        if layers["nwell"] is not None:
            substrate -= layers["nwell"]
        regions["nmos"] = substrate
    if "pmos" in kinds:
        regions["pmos"] = layers["tap"] & layers["nsdm"] & layers["nwell"]
    for region in regions.values():
        region.min_coherence = True
    return regions


# List the holes of every merged polygon as regions
def rings_of(region):
    rings = []
    for polygon in region.merged(True, 0).each():
        if polygon.holes() == 0:
            continue
        holes = [db.Region(db.Polygon(list(polygon.each_point_hole(hole)))) for hole in range(polygon.holes())]
        rings.append((polygon, holes))
    return rings


# Test that each box lies within one hole
def inside_hole(boxes, holes):
    for box in boxes:
        if not any((db.Region(box) - hole).is_empty() for hole in holes):
            return False
    return True


# Check the licon1 contacts along one ring and return its faults
def contact_faults(polygon, layers, reach, unit):
    ring = db.Region(polygon)
    if layers["licon1"] is None:
        return ["no licon1 contact on the ring"]
    contacts = layers["licon1"].inside(ring)
    if contacts.is_empty():
        return ["no licon1 contact on the ring"]

    faults = []
    li1 = layers["li1"] if layers["li1"] is not None else db.Region()
    bare = sorted((contact.bbox().center() for contact in contacts.not_inside(li1).each()),
                  key=lambda centre: (centre.x, centre.y))
    if bare:
        faults.append(f"{len(bare)} of {contacts.count()} licon1 contacts on the ring not covered by"
                      f" li1 {layer_text('li1')}, the first at {point_text(bare[0].x, bare[0].y, unit)} um")
    covered = contacts.inside(li1)

    # Size each covered contact by the reach, so its box holds every point
    # within the reach in x and in y, and take what is left of the ring.
    uncovered = (ring - covered.sized(reach)).merged(True, 0)
    for piece in uncovered.each():
        box = piece.bbox()
        length = max(box.width(), box.height())
        centre = box.center()
        faults.append(f"{microns(length, unit)} um of ring without a contact within {CONTACT_REACH} um,"
                      f" centred at {point_text(centre.x, centre.y, unit)} um")
    return faults


def check(arguments):
    findings = []
    names = {"nmos": arguments.nmos.split(), "pmos": arguments.pmos.split()}
    everyone = names["nmos"] + names["pmos"]
    if not everyone:
        raise Unrunnable("no device named in --nmos or --pmos")
    repeated = sorted({name for name in everyone if everyone.count(name) > 1})
    if repeated:
        raise Unrunnable(f"named more than once: {', '.join(repeated)}")
    kinds = [kind for kind in ("nmos", "pmos") if names[kind]]

    # read the layout
    layout, top = read_layout(arguments.gds, arguments.cell)
    unit = layout.dbu
    say(f"reading {arguments.gds}, cell {top.name}, database unit {unit:g} um")

    # find the devices
    devices = find_devices(layout, top, set(everyone), findings)
    say(f"found {len(devices)} of {len(everyone)} named devices in {top.name}")
    for name, line in findings:
        say(line)

    # flatten the layers under the top cell
    layers = {name: flat_layer(layout, top, name) for name in LAYERS}
    needed = ["diff", "tap", "licon1", "li1"]
    if "nmos" in kinds:
        needed.append("psdm")
    if "pmos" in kinds:
        needed += ["nsdm", "nwell"]
    absent = [f"{name} {layer_text(name)}" for name in needed if layers[name] is None]
    if absent:
        raise Unrunnable(f"no shapes of {', '.join(absent)} under {top.name}")

    reach = int(round(CONTACT_REACH / unit))
    regions = tap_regions(layers, kinds)
    for kind in kinds:
        label = RINGS[kind]
        rings = rings_of(regions[kind])
        count = regions[kind].merged(True, 0).count()
        say(f"{label}: {count} merged polygon{'' if count == 1 else 's'}, {len(rings)} with a hole")

        # enclose each device in a ring of its own kind
        enclosers = {name: [] for name in names[kind] if name in devices}
        for number, (polygon, holes) in enumerate(rings, 1):
            inside = [name for name in enclosers if inside_hole(devices[name], holes)]
            for name in inside:
                enclosers[name].append(number)
            say(f"{label} ring {number}: extent {box_text(polygon.bbox(), unit)},"
                f" encloses {' '.join(inside) if inside else 'none of the named devices'}")
        for name, numbers in enclosers.items():
            if not numbers:
                box = devices[name][0]
                findings.append((name, f"{name}: FAIL, diff at {box_text(box, unit)} is inside no {label} ring"))
                say(findings[-1][1])

        # contact every ring that encloses a device
        for number, (polygon, holes) in enumerate(rings, 1):
            inside = [name for name, numbers in enclosers.items() if number in numbers]
            if not inside:
                continue
            faults = contact_faults(polygon, layers, reach, unit)
            if not faults:
                say(f"{label} ring {number}: contacted, every point within {CONTACT_REACH} um of a licon1 under li1")
            for fault in faults:
                for name in inside:
                    findings.append((name, fault))
                say(f"{label} ring {number}: FAIL, {fault}")

    failed = [name for name in everyone if any(name == finding for finding, _ in findings)]
    if failed:
        say(f"FAIL, {len(failed)} of {len(everyone)} devices out: {', '.join(failed)}")
        return 1
    say(f"PASS, all {len(everyone)} devices inside closed, contacted rings")
    return 0


def main():
    parser = Parser(description="Check that each named device sits inside a closed, contacted guard ring.")
    parser.add_argument("gds", help="GDS file to read")
    parser.add_argument("--cell", required=True, help="top cell")
    parser.add_argument("--nmos", default="", help="NMOS instance names, separated by spaces")
    parser.add_argument("--pmos", default="", help="PMOS instance names, separated by spaces")
    arguments = parser.parse_args()
    try:
        return check(arguments)
    except Unrunnable as error:
        say(f"FAIL, {error}")
    except Exception as error:
        say(f"FAIL, {type(error).__name__}: {error}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
