import sys

import klayout.db as db

LAYER_NAMES = {
    (64, 20): "nwell", (64, 16): "nwell pin", (64, 5): "nwell text", (64, 59): "pwell text",
    (122, 16): "pwell pin", (65, 20): "diff", (65, 44): "tap", (66, 20): "poly", (66, 44): "licon1",
    (67, 20): "li1", (67, 16): "li1 pin", (67, 5): "li1 text", (67, 44): "mcon", (68, 20): "met1",
    (68, 16): "met1 pin", (68, 5): "met1 text", (93, 44): "nsdm", (94, 20): "psdm", (95, 20): "npc",
    (125, 44): "lvtn", (78, 44): "hvtp", (81, 4): "areaid.standardc", (235, 4): "prBoundary",
}


def layer_label(pair):
    name = LAYER_NAMES.get(pair)
    return "%d/%d" % pair + (" (%s)" % name if name else "")


def um(value, dbu):
    return "%.3f" % (value * dbu)


def box_text(box, dbu):
    return "(%s %s) (%s %s)" % (um(box.left, dbu), um(box.bottom, dbu), um(box.right, dbu), um(box.top, dbu))


def read(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:  # KLayout raises RuntimeError for any stream error
        raise SystemExit("cannot read %s: %s" % (path, str(error).splitlines()[0]))
    if not layout.has_cell(cell_name):
        raise SystemExit("%s holds no structure named %s" % (path, cell_name))
    top = layout.cell(cell_name)

    # shapes and texts per layer in 1 nm units
    scale = db.ICplxTrans(layout.dbu / 0.001)
    shapes = {}
    texts = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        pair = (info.layer, info.datatype)
        region = db.Region(top.begin_shapes_rec(index)).transformed(scale)
        region.merge()
        shapes[pair] = region
        iterator = top.begin_shapes_rec(index)
        iterator.shape_flags = db.Shapes.STexts
        while not iterator.at_end():
            text = iterator.shape().text.transformed(iterator.trans()).transformed(scale)
            texts.append((pair, text.string, text.x, text.y))
            iterator.next()
    return shapes, texts


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: xor_compare.py EMITTED.gds MAGIC.gds CELL")
    emitted_path, magic_path, cell_name = sys.argv[1:]
    emitted, emitted_texts = read(emitted_path, cell_name)
    magic, magic_texts = read(magic_path, cell_name)

    # EMPTY SIDES
    for shapes, side in ((emitted, "the kinrow GDS " + emitted_path), (magic, "Magic's stream of the .mag")):
        if all(region.is_empty() for region in shapes.values()):
            raise SystemExit("%s has no shapes in %s" % (side, cell_name))

    # GEOMETRY
    # Every layer with shapes on either side is compared, pin purposes included, because Magic writes its pin
    # rectangles from the same label boxes that kinrow writes. Layers that hold only texts on both sides are
    # compared as texts below.
    failures = []
    for pair in sorted(set(emitted) | set(magic)):
        ours = emitted.get(pair, db.Region())
        theirs = magic.get(pair, db.Region())
        if ours.is_empty() and theirs.is_empty():
            continue
        only_ours = sorted((polygon.bbox() for polygon in (ours - theirs).each()),
                           key=lambda box: (box.bottom, box.left, box.top, box.right))
        only_theirs = sorted((polygon.bbox() for polygon in (theirs - ours).each()),
                             key=lambda box: (box.bottom, box.left, box.top, box.right))
        if only_ours:
            failures.append("layer %s: %d shape(s) only in the kinrow GDS, first %s"
                            % (layer_label(pair), len(only_ours), box_text(only_ours[0], 0.001)))
        if only_theirs:
            failures.append("layer %s: %d shape(s) only in Magic's GDS, first %s"
                            % (layer_label(pair), len(only_theirs), box_text(only_theirs[0], 0.001)))

    # TEXTS
    remaining = list(magic_texts)
    missing = []
    for text in sorted(emitted_texts):
        if text in remaining:
            remaining.remove(text)
        else:
            missing.append(text)
    for text in missing:
        failures.append("text '%s' on %s at (%s %s) only in the kinrow GDS"
                        % (text[1], layer_label(text[0]), um(text[2], 0.001), um(text[3], 0.001)))
    for text in sorted(remaining):
        failures.append("text '%s' on %s at (%s %s) only in Magic's GDS"
                        % (text[1], layer_label(text[0]), um(text[2], 0.001), um(text[3], 0.001)))

    if failures:
        raise SystemExit("; ".join(failures))


if __name__ == "__main__":
    main()
