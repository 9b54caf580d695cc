#!/usr/bin/env python3
# python3 tests/rects_to_gds.py CASE.rects OUT.gds
# one rectangle a line (layer x1 y1 x2 y2, nm), written into a cell named after the case

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "checks"))
from layout import LAYERS


def main(source, target):
    source = Path(source)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(source.stem)
    for number, line in enumerate(source.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 5 or words[0] not in LAYERS:
            sys.exit(f"{source} line {number}: expected a layer out of {', '.join(LAYERS)} and x1 y1 x2 y2")
        x1, y1, x2, y2 = (int(word) for word in words[1:])
        cell.shapes(layout.layer(*LAYERS[words[0]])).insert(db.Box(x1, y1, x2, y2))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: rects_to_gds.py CASE.rects OUT.gds")
    main(*sys.argv[1:])
