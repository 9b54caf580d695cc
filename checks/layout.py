#!/usr/bin/env python3

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from fractions import Fraction
from itertools import combinations
from pathlib import Path

import klayout.db as db

GRID_NM = 5

# sky130 GDS layer and datatype
LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "poly_res": (66, 13),
    "capm": (89, 44),
}

CHECKS = ("centroid", "row-ends", "ring")
HEADER_KEYWORDS = {"timestamp", "version", "tech", "style", "resistclasses", "parameters"}
DEVICE_KINDS = {"msubckt": "mos", "rsubckt": "res", "csubckt": "cap"}
TOKEN = re.compile(r'"[^"]*"|\S+')
WIDTH_IN_NAME = re.compile(r"_(\d+)p(\d+)$")


class Unjudged(Exception):
    pass


@dataclass
class Device:
    kind: str
    model: str
    x: int
    y: int
    area: Fraction
    ends: list
    gate: str = None
    others: list = field(default_factory=list)


@dataclass
class Unit:
    kind: str
    model: str
    devices: list
    ends: tuple
    gates: set

    @property
    def dummy(self):
        return len(set(self.ends) | self.gates) == 1

    @property
    def key(self):
        return (self.model, tuple(sorted(self.ends)))


@dataclass
class Extraction:
    path: Path
    nm: Fraction
    ports: set
    devices: list


def quoted(token):
    return len(token) >= 2 and token[0] == '"' and token[-1] == '"'


def integer(token):
    return re.fullmatch(r"-?\d+", token) is not None


def short(model):
    return model.removeprefix("sky130_fd_pr__")


def nm_text(value):
    return f"{float(value):g}"


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def parse_device(tokens, nm):
    if len(tokens) < 8 or tokens[1] not in DEVICE_KINDS or not all(integer(t) for t in tokens[3:7]):
        raise ValueError
    kind = DEVICE_KINDS[tokens[1]]
    model = tokens[2]
    x, y = int(tokens[3]), int(tokens[4])

    rest = tokens[7:]
    parameters = {}
    while rest and not quoted(rest[0]):
        name, equals, value = rest[0].partition("=")
        if not equals or not integer(value):
            raise ValueError
        parameters[name] = int(value)
        rest = rest[1:]
    if not rest or (len(rest) - 1) % 3:
        raise ValueError
    substrate = rest[0][1:-1]
    nets = []
    for name, length, attributes in zip(rest[1::3], rest[2::3], rest[3::3]):
        if not quoted(name) or not integer(length) or quoted(attributes):
            raise ValueError
        nets.append(name[1:-1])

    if "l" not in parameters:
        raise Unjudged(f"{model} at {x} {y} has no length")
    width = parameters.get("w")
    if width is None:
        # fixed-width resistors carry their width in the model name only
        match = WIDTH_IN_NAME.search(model)
        if not match:
            raise Unjudged(f"{model} at {x} {y} has no width")
        width = Fraction(f"{match[1]}.{match[2]}") * 1000 / nm
    area = width * parameters["l"]

    expected = {"mos": 3, "res": 3, "cap": 2}[kind]
    if len(nets) != expected:
        raise Unjudged(f"{model} at {x} {y} has {plural(len(nets), 'terminal')}, expected {expected}")
    if kind == "cap":
        return Device(kind, model, x, y, area, nets, others=[substrate] + nets)
    gate = nets[0] if kind == "mos" else None
    return Device(kind, model, x, y, area, nets[1:], gate, [substrate, nets[0]])


def read_extraction(path):
    if not path.is_file():
        raise Unjudged(f"no extraction file {path}")
    nm = None
    ports = set()
    alias = {}
    devices = []

    def canonical(net):
        while net in alias:
            net = alias[net]
        return net

    for number, line in enumerate(path.read_text().splitlines(), 1):
        tokens = TOKEN.findall(line)
        if not tokens:
            continue
        keyword = tokens[0]
        try:
            if keyword in HEADER_KEYWORDS:
                continue
            elif keyword == "scale":
                if len(tokens) != 4 or not all(integer(t) for t in tokens[1:]) or int(tokens[3]) <= 0:
                    raise ValueError
                # the third factor is the length of one unit in 1e-5 nm
                nm = Fraction(int(tokens[3]), 100000)
            elif keyword in ("node", "substrate"):
                if len(tokens) < 6 or not quoted(tokens[1]):
                    raise ValueError
            elif keyword == "port":
                if len(tokens) != 8 or not quoted(tokens[1]):
                    raise ValueError
                ports.add(tokens[1][1:-1])
            elif keyword == "equiv":
                if len(tokens) != 3 or not all(quoted(t) for t in tokens[1:]):
                    raise ValueError
                first, second = canonical(tokens[1][1:-1]), canonical(tokens[2][1:-1])
                if first != second:
                    alias[second] = first
            elif keyword == "device":
                if nm is None:
                    raise Unjudged(f"{path} line {number} has a device before the scale line")
                devices.append(parse_device(tokens, nm))
            else:
                raise ValueError
        except ValueError:
            raise Unjudged(f"{path} line {number} is not read: {line.strip()[:70]}") from None

    if nm is None:
        raise Unjudged(f"{path} has no scale line")
    if not devices:
        raise Unjudged(f"no devices in {path}")
    for device in devices:
        device.ends = [canonical(net) for net in device.ends]
        device.others = [canonical(net) for net in device.others]
        if device.gate is not None:
            device.gate = canonical(device.gate)
    return Extraction(path, nm, {canonical(port) for port in ports}, devices)


# series chains of MOS and resistor devices, capacitors one by one
def units_of(extraction):
    end_touches = defaultdict(list)
    other_touches = defaultdict(int)
    for index, device in enumerate(extraction.devices):
        for net in device.others:
            other_touches[net] += 1
        if device.kind != "cap":
            for net in device.ends:
                end_touches[net].append(index)

    def internal(net):
        return net not in extraction.ports and len(end_touches[net]) == 2 and other_touches[net] == 0

    units = []
    chained = set()
    for start, device in enumerate(extraction.devices):
        if device.kind == "cap":
            units.append(Unit("cap", device.model, [device], tuple(device.ends), set()))
            continue
        if start in chained or all(internal(net) for net in device.ends):
            continue
        outer = device.ends[0] if not internal(device.ends[0]) else device.ends[1]
        chain = [start]
        net = device.ends[1] if outer == device.ends[0] else device.ends[0]
        while internal(net):
            following = [i for i in end_touches[net] if i != chain[-1]]
            if len(following) != 1 or following[0] in chain:
                raise Unjudged(f"devices at net {net} of {extraction.path} form a loop")
            chain.append(following[0])
            ends = extraction.devices[following[0]].ends
            net = ends[1] if ends[0] == net else ends[0]
        chained.update(chain)
        members = [extraction.devices[i] for i in chain]
        models = "+".join(sorted({member.model for member in members}))
        gates = {member.gate for member in members if member.gate is not None}
        units.append(Unit(device.kind, models, members, (outer, net), gates))

    loose = [d for i, d in enumerate(extraction.devices) if d.kind != "cap" and i not in chained]
    if loose:
        raise Unjudged(f"{len(loose)} devices of {extraction.path} form a closed series loop")

    # an end net that reaches nothing else is a series link left open, which would
    # otherwise split one string into two groups of their own
    def dangling(net):
        return net not in extraction.ports and len(end_touches[net]) == 1 and other_touches[net] == 0

    for unit in units:
        if unit.kind == "cap" or unit.dummy:
            continue
        for net, other in (unit.ends, unit.ends[::-1]):
            if dangling(net):
                model = "+".join(short(part) for part in unit.model.split("+"))
                count = len(unit.devices)
                chain = f"a lone {model} device" if count == 1 else f"a series chain of {count} {model} devices"
                raise Unjudged(f"garbled group: {chain} from {other} ends at net {net}, "
                               f"which is no port and touches nothing else (a broken series link)")
    return units


def centroid(units):
    total = sum(device.area for unit in units for device in unit.devices)
    x = sum(device.area * device.x for unit in units for device in unit.devices) / total
    y = sum(device.area * device.y for unit in units for device in unit.devices) / total
    return x, y


def group_name(key):
    model, nets = key
    return f"{'+'.join(short(part) for part in model.split('+'))} {'/'.join(nets)}"


def check_centroid(cell, build):
    return centroid_verdict(read_extraction(build / "ext" / f"{cell}.ext"))


def centroid_verdict(extraction):
    units = units_of(extraction)
    groups = defaultdict(list)
    for unit in units:
        if not unit.dummy:
            groups[unit.key].append(unit)
    if not groups:
        return False, f"all {len(units)} units are dummies, no group to judge"

    points = {group_name(key): centroid(members) for key, members in sorted(groups.items())}
    if len(points) == 1:
        points["all units"] = centroid(units)
    worst = None
    for (name_a, a), (name_b, b) in combinations(points.items(), 2):
        dx = (b[0] - a[0]) * extraction.nm
        dy = (b[1] - a[1]) * extraction.nm
        if worst is None or max(abs(dx), abs(dy)) > max(abs(worst[4]), abs(worst[5])):
            worst = (name_a, a, name_b, b, dx, dy)

    name_a, a, name_b, b, dx, dy = worst
    nm = extraction.nm
    where = (f"{name_a} at ({nm_text(a[0] * nm)}, {nm_text(a[1] * nm)}) nm, "
             f"{name_b} at ({nm_text(b[0] * nm)}, {nm_text(b[1] * nm)}) nm, "
             f"dx {nm_text(dx)} nm, dy {nm_text(dy)} nm")
    if abs(dx) <= GRID_NM and abs(dy) <= GRID_NM:
        return True, where
    if abs(dx) == abs(dy):
        axis = "x and y"
    else:
        axis = "x" if abs(dx) > abs(dy) else "y"
    return False, (f"{name_a} and {name_b} are {nm_text(max(abs(dx), abs(dy)))} nm apart in {axis}, "
                   f"more than one {GRID_NM} nm grid step: {where}")


def line_ends(lines, first, last, axis, nm):
    misses = []
    for position in sorted(lines):
        members = sorted(lines[position], key=lambda member: member[0])
        for end, (_, unit) in ((first, members[0]), (last, members[-1])):
            if not unit.dummy:
                misses.append(f"{axis} {nm_text(position * nm)} nm has {group_name(unit.key)} "
                              f"at its {end} end, not a dummy")
    return misses


def check_row_ends(cell, build):
    return row_ends_verdict(read_extraction(build / "ext" / f"{cell}.ext"))


def row_ends_verdict(extraction):
    units = units_of(extraction)
    if len(units) == 1:
        return None, f"single device ({group_name(units[0].key)}), no row to judge"

    # rows are taken device by device, because a string's columns interleave with
    # other strings along a row and may run on into the next row
    rows = defaultdict(list)
    columns = defaultdict(list)
    for unit in units:
        for device in unit.devices:
            rows[device.y].append((device.x, unit))
            if unit.kind == "cap":
                columns[device.x].append((device.y, unit))
    misses = line_ends(rows, "left", "right", "row at y", extraction.nm)
    misses += line_ends(columns, "bottom", "top", "column at x", extraction.nm)
    if misses:
        return False, "; ".join(misses)
    text = f"dummies at both ends of {plural(len(rows), 'row')}"
    if columns:
        text += f" and {plural(len(columns), 'column')}"
    return True, text


def read_gds(cell, build):
    path = build / "gds" / f"{cell}.gds"
    if not path.is_file():
        raise Unjudged(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unjudged(f"{path} is not read: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise Unjudged(f"{path} has no cell {cell}")
    return path, layout, top


def check_ring(cell, build):
    path, layout, top = read_gds(cell, build)

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    return ring_verdict(path, layout.dbu, region("tap"), region("diff"), region("poly"), region("poly_res"),
                        region("capm"), region("licon"))


def ring_verdict(path, um, tap, diff, poly, poly_res, capm, licon):
    devices = (poly & diff) + poly_res + capm
    devices.merge()
    if devices.is_empty():
        raise Unjudged(f"no device shapes (gates, resistor bodies, capacitor plates) in {path}")

    if tap.is_empty():
        if diff.is_empty():
            return None, ("no guard ring and no diffusion device (capacitor plates or resistor bodies only), "
                          "nothing to judge")
        return False, "diffusion devices and no guard ring"

    pieces = list(tap.each())
    holes = sum(piece.holes() for piece in pieces)
    if len(pieces) != 1 or holes != 1:
        return False, (f"tap is not one closed loop: {plural(len(pieces), 'piece')}, "
                       f"{plural(holes, 'hole')}")

    ring = pieces[0]
    inside = db.Region(db.Polygon([point for point in ring.each_point_hole(0)]))
    outside = devices - inside
    misses = []
    if not outside.is_empty():
        box = outside.bbox()
        misses.append(f"{plural(outside.count(), 'device shape')} outside the ring, "
                      f"within ({box.left * um:g}, {box.bottom * um:g}; "
                      f"{box.right * um:g}, {box.top * um:g}) um")

    outer = ring.bbox()
    hole = inside.bbox()
    sides = {
        "bottom": db.Box(hole.left, outer.bottom, hole.right, hole.bottom),
        "top": db.Box(hole.left, hole.top, hole.right, outer.top),
        "left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
        "right": db.Box(hole.right, hole.bottom, outer.right, hole.top),
    }
    contacts = licon & tap
    counts = {side: (contacts & db.Region(box)).count() for side, box in sides.items()}
    for side, count in counts.items():
        if count == 0:
            misses.append(f"no tap contacts on the {side} side of the ring")
    if misses:
        return False, "; ".join(misses)
    return True, (f"one closed loop around {plural(devices.count(), 'device shape')}, contacts "
                  + ", ".join(f"{side} {count}" for side, count in counts.items()))


# a block: primitives placed as subcells inside the block's own ring, a
# placed primitive being a subcell with an extraction of its own in the build.
# Each placed primitive is judged as its own cell is, on the devices of the block's
# flat extraction that lie in its box, with every net that also reaches a
# device outside the box taken as a port; the block's ring is the tap that no
# placed primitive holds, and it must enclose every device of the block.
def read_block(cell, build):
    path, layout, top = read_gds(cell, build)
    # a placed primitive is a subcell that the build extracted on its own
    parts = []
    for instance in top.each_inst():
        if not (build / "ext" / f"{instance.cell.name}.ext").is_file():
            continue
        if instance.is_regular_array():
            raise Unjudged(f"{path}: array instance of {instance.cell.name}, which the block check does not read")
        parts.append(instance)
    if not parts:
        raise Unjudged(f"{path}: cell {cell} places no built primitive (no subcell with an extraction in {build / 'ext'}), so it is no block")
    parts.sort(key=lambda instance: (instance.cell.name, instance.bbox().left, instance.bbox().bottom))
    named = []
    counts = defaultdict(int)
    for instance in parts:
        counts[instance.cell.name] += 1
    seen = defaultdict(int)
    for instance in parts:
        seen[instance.cell.name] += 1
        name = instance.cell.name
        if counts[name] > 1:
            name += f"#{seen[instance.cell.name]}"
        named.append((name, instance))
    return path, layout, top, named


def block_parts(cell, build):
    path, layout, top, named = read_block(cell, build)
    extraction = read_extraction(build / "ext" / f"{cell}.ext")
    unit_nm = extraction.nm * 1000 * layout.dbu  # extraction units in database units
    owner = {}
    for index, device in enumerate(extraction.devices):
        x, y = device.x * unit_nm, device.y * unit_nm
        holders = [name for name, instance in named if instance.bbox().contains(db.Point(round(x), round(y)))]
        if len(holders) != 1:
            where = f"({nm_text(device.x * extraction.nm)}, {nm_text(device.y * extraction.nm)}) nm"
            if not holders:
                raise Unjudged(f"{short(device.model)} device at {where} of {cell} lies in no placed primitive")
            raise Unjudged(f"{short(device.model)} device at {where} of {cell} lies in "
                           f"{' and '.join(holders)}")
        owner[index] = holders[0]
    # the placed primitives whose devices touch each net
    touching = defaultdict(set)
    for index, device in enumerate(extraction.devices):
        for net in device.ends + device.others + ([device.gate] if device.gate is not None else []):
            touching[net].add(owner[index])
    parts = []
    for name, instance in named:
        inside = [i for i, holder in owner.items() if holder == name]
        if not inside:
            raise Unjudged(f"{name} of {cell} holds no extracted device")
        outside_nets = {net for net, holders in touching.items() if holders - {name}}
        ports = set(extraction.ports) | outside_nets
        parts.append((name, instance, Extraction(extraction.path, extraction.nm, ports,
                                                 [extraction.devices[i] for i in inside])))
    return path, layout, top, parts


def block_centroid(cell, build):
    _, _, _, parts = block_parts(cell, build)
    return [(f"{cell}/{name}", *centroid_verdict(part)) for name, _, part in parts]


def block_row_ends(cell, build):
    _, _, _, parts = block_parts(cell, build)
    return [(f"{cell}/{name}", *row_ends_verdict(part)) for name, _, part in parts]


def block_ring(cell, build):
    path, layout, top, named = read_block(cell, build)

    def region_of(name, cell_, trans=None):
        region = db.Region(cell_.begin_shapes_rec(layout.layer(*LAYERS[name])))
        if trans is not None:
            region.transform(trans)
        return region.merged()

    names = ("tap", "diff", "poly", "poly_res", "capm", "licon")
    results = []
    held = db.Region()
    for name, instance in named:
        regions = [region_of(layer, instance.cell, instance.cplx_trans) for layer in names]
        held += regions[0]
        results.append((f"{cell}/{name}", *ring_verdict(path, layout.dbu, *regions)))
    whole = [region_of(layer, top) for layer in names]
    own_tap = (whole[0] - held).merged()
    results.append((cell, *ring_verdict(path, layout.dbu, own_tap, *whole[1:])))
    return results


RUN = {"centroid": check_centroid, "row-ends": check_row_ends, "ring": check_ring}
BLOCK_RUN = {"centroid": block_centroid, "row-ends": block_row_ends, "ring": block_ring}


def main():
    parser = argparse.ArgumentParser(description="Layout checks of built cells: centroid, row ends and guard ring.")
    parser.add_argument("--build", type=Path, default=Path("build"),
                        help="build folder holding ext/CELL.ext and gds/CELL.gds")
    parser.add_argument("--only", default=",".join(CHECKS),
                        help="comma-separated checks out of " + ", ".join(CHECKS))
    parser.add_argument("--block", action="store_true",
                        help="the cells are blocks: each placed primitive is judged in place, and the block's own ring")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    arguments = parser.parse_args()
    chosen = arguments.only.split(",")
    unknown = [name for name in chosen if name not in CHECKS]
    if unknown:
        parser.error(f"no check named {', '.join(unknown)}")

    failed = False
    for cell in arguments.cells:
        for name in chosen:
            try:
                if arguments.block:
                    verdicts = BLOCK_RUN[name](cell, arguments.build)
                else:
                    verdicts = [(cell, *RUN[name](cell, arguments.build))]
            except Unjudged as error:
                verdicts = [(cell, False, str(error))]
            for where, passed, message in verdicts:
                status = {True: "pass", False: "FAIL", None: "n/a"}[passed]
                failed |= passed is False
                print(f"{name} {status} {where}: {message}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
