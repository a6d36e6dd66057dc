import sys

import klayout.db as db

THICK_GATE_OXIDE = (44, 0)


def fail(message):
    sys.stderr.write(f"oxide: {message}\n")
    sys.exit(1)


def read_lines(path):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")

    box = None
    cutouts = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] not in ("box", "cutout") or len(words) != 5:
            fail(f"{path}:{number}: not a box or cutout line: {line!r}")
        try:
            x1, y1, x2, y2 = (float(w) for w in words[1:])
        except ValueError:
            fail(f"{path}:{number}: not four numbers: {line!r}")
        if x2 <= x1 or y2 <= y1:
            fail(f"{path}:{number}: empty rectangle: {line!r}")
        rect = db.DBox(x1, y1, x2, y2)
        if words[0] == "box":
            if box is not None:
                fail(f"{path}:{number}: a second box line")
            box = rect
        else:
            cutouts.append((number, rect))

    if box is None:
        fail(f"{path}: no box line")
    for number, rect in cutouts:
        if not box.contains(rect.p1) or not box.contains(rect.p2):
            fail(f"{path}:{number}: cut-out reaches outside the box")
    return box, [rect for _, rect in cutouts]


def main(gds, oxide):
    box, cutouts = read_lines(oxide)

    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(f"cannot read {gds}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{gds} has {len(tops)} top cells, not one")
    top = tops[0]

    region = db.Region(box.to_itype(layout.dbu))
    for rect in cutouts:
        region -= db.Region(rect.to_itype(layout.dbu))

    # merge with what Magic derived around thick-oxide diffusion
    layer = layout.layer(*THICK_GATE_OXIDE)
    region += db.Region(top.shapes(layer))
    region.merge()
    top.shapes(layer).clear()
    top.shapes(layer).insert(region)
    layout.write(gds)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        fail("usage: oxide.py CELL.gds CELL.oxide")
    main(sys.argv[1], sys.argv[2])
