# ----------------------------------------------------------------------
# lef_cover.py  Counts layout metal under no LEF pin or obstruction
# ----------------------------------------------------------------------
#
# Usage: klayout -b -r layout/macro/lef_cover.py -rd gds=GDS -rd lef=LEF
#            -rd cell=CELL
# Prints one line per uncovered piece of metal, 'uncovered LAYER x1 y1
# x2 y2' in um, then 'cover CELL: N uncovered pieces', and exits 1 when
# N is not zero. The LEF's rectangles are taken in the layout's frame,
# shifted by its ORIGIN, as a placement would put them over the GDS.
# A missing file, an unread line or a macro without shapes exits 2.
# Only MACRO, PIN, PORT, OBS, LAYER, RECT, ORIGIN, SIZE and END lines
# carry geometry; a POLYGON or a VIA inside a macro is refused.

import re
import sys

import klayout.db as db

# ---------------- Layers ----------------

# drawing and pin purposes of each metal, as the kit's GDS numbers them
METALS = {
    "li1":  (67, [20, 16]),
    "met1": (68, [20, 16]),
    "met2": (69, [20, 16]),
    "met3": (70, [20, 16]),
    "met4": (71, [20, 16]),
    "met5": (72, [20, 16]),
}


def fail(message):
    print(f"lef_cover.py: {message}")
    sys.exit(2)


# ---------------- LEF ----------------

def read_lef(path, cell):
    """Rectangles by layer of every PIN and OBS of one macro, and its ORIGIN."""
    try:
        with open(path) as channel:
            lines = channel.read().splitlines()
    except OSError as error:
        fail(f"cannot read LEF {path}: {error.strerror}")
    shapes = {}
    origin = (0.0, 0.0)
    inside = False
    found = False
    layer = None
    for number, line in enumerate(lines, 1):
        words = line.replace(";", " ; ").split()
        if not words:
            continue
        key = words[0]
        if key == "MACRO":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            layer = None
            continue
        if not inside:
            continue
        if key == "END" and len(words) > 1 and words[1] == cell:
            inside = False
        elif key == "ORIGIN":
            if not re.fullmatch(r"ORIGIN -?[0-9.]+ -?[0-9.]+ ;", " ".join(words)):
                fail(f"{path}:{number}: unread ORIGIN line")
            origin = (float(words[1]), float(words[2]))
        elif key == "LAYER":
            if len(words) != 3 or words[2] != ";":
                fail(f"{path}:{number}: unread LAYER line")
            layer = words[1]
        elif key == "RECT":
            if layer is None or not re.fullmatch(r"RECT( -?[0-9.]+){4} ;", " ".join(words)):
                fail(f"{path}:{number}: unread RECT line")
            x1, y1, x2, y2 = (float(value) for value in words[1:5])
            shapes.setdefault(layer, []).append((x1, y1, x2, y2))
        elif key in ("POLYGON", "VIA"):
            fail(f"{path}:{number}: {key} is not read")
        elif key in ("PIN", "PORT", "OBS", "END"):
            layer = None if key in ("PIN", "OBS") else layer
    if not found:
        fail(f"{path}: no MACRO {cell}")
    if not shapes:
        fail(f"{path}: MACRO {cell} has no RECT")
    return origin, shapes


# ---------------- Cover ----------------

def main():
    for name in ("gds", "lef", "cell"):
        if name not in globals() or not globals()[name]:
            fail(f"-rd {name}= is missing")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(f"cannot read GDS {gds}: {error}")
    top = layout.cell(cell)
    if top is None:
        fail(f"{gds} has no cell {cell}")
    origin, shapes = read_lef(lef, cell)
    scale = 1.0 / layout.dbu
    total = 0
    for name, (number, purposes) in METALS.items():
        metal = db.Region()
        for purpose in purposes:
            index = layout.find_layer(number, purpose)
            if index is not None:
                metal.insert(db.Region(top.begin_shapes_rec(index)))
        metal.merge()
        cover = db.Region()
        for x1, y1, x2, y2 in shapes.get(name, []):
            cover.insert(db.Box(round((x1 + origin[0]) * scale), round((y1 + origin[1]) * scale),
                                round((x2 + origin[0]) * scale), round((y2 + origin[1]) * scale)))
        bare = metal - cover
        for polygon in bare.each_merged():
            box = polygon.bbox()
            print(f"uncovered {name} {box.left * layout.dbu:.3f} {box.bottom * layout.dbu:.3f} "
                  f"{box.right * layout.dbu:.3f} {box.top * layout.dbu:.3f}")
            total += 1
    print(f"cover {cell}: {total} uncovered pieces")
    sys.exit(1 if total else 0)


main()
