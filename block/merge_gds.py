"""Streams the routed kr408 block to GDS: KLayout reads the DEF with the kit's technology LEF and our
cells' LEF, and each cell's layout is then taken from its own GDS.

    python3 block/merge_gds.py --def build/block/kr408_block.def --tlef TECH.tlef \
        --lef build/views/kr408/lef/*.lef --gds build/kr408/gds/*.gds -o build/block/kr408_block.gds
"""

import argparse
import os
import sys

import klayout.db as db

# The kit's GDS layers (purpose 20 drawing, 44 cuts, 16 pins, 5 labels).
METALS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
CUTS = {"mcon": 67, "via": 68, "via2": 69, "via3": 70, "via4": 71}


def layer_map():
    mapping = db.LayerMap()
    for name, number in METALS.items():
        mapping.map(f"{name}.drawing : {number}/20")
        mapping.map(f"{name}.pin : {number}/16")
        mapping.map(f"{name}.label : {number}/5")
    for name, number in CUTS.items():
        mapping.map(f"{name}.drawing : {number}/44")
    mapping.map("OUTLINE : 235/4")
    return mapping


def options(lefs):
    settings = db.LoadLayoutOptions()
    config = settings.lefdef_config
    config.dbu = 0.001
    config.layer_map = layer_map()
    config.create_other_layers = False
    config.read_lef_with_def = False
    # KLayout finds LEF files from the DEF's folder, so they are given whole.
    config.lef_files = [os.path.abspath(path) for path in lefs]
    config.produce_routing = True
    config.routing_suffix = ".drawing"
    config.routing_datatype = 20
    config.produce_special_routing = True
    config.special_routing_suffix = ".drawing"
    config.special_routing_datatype = 20
    config.produce_via_geometry = True
    config.via_geometry_suffix = ".drawing"
    config.via_geometry_datatype = 44
    config.produce_pins = True
    config.pins_suffix = ".pin"
    config.pins_datatype = 16
    config.produce_labels = True
    config.labels_suffix = ".label"
    config.labels_datatype = 5
    config.produce_lef_pins = False
    config.produce_obstructions = False
    config.produce_blockages = False
    config.produce_cell_outlines = True
    config.cell_outline_layer = "OUTLINE"
    config.produce_fills = False
    config.produce_regions = False
    config.produce_placement_blockages = False
    return settings


def merge(def_file, tlef, lefs, gds_files, out):
    for path in [def_file, tlef] + lefs + gds_files:
        if not os.path.isfile(path):
            raise SystemExit(f"merge_gds: no file {path}")
    layout = db.Layout()
    layout.read(def_file, options([tlef] + lefs))
    top = layout.top_cell()
    if top is None:
        raise SystemExit(f"merge_gds: {def_file} has no top cell")
    placed = set()
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index() and not cell.name.startswith("VIA"):
            placed.add(cell.name)
            cell.clear()
    for path in gds_files:
        layout.read(path)

    merged = db.Layout()
    merged.dbu = layout.dbu
    block = merged.create_cell(top.name)
    block.copy_tree(top)
    errors = []
    for cell in merged.each_cell():
        if cell.name in placed and cell.is_empty():
            errors.append(f"cell {cell.name} is placed but no GDS holds it")
    # Pins on the purpose 16 only are not metal to the kit's decks: each pin is drawn on metal too.
    for number in METALS.values():
        pin = merged.find_layer(number, 16)
        if pin is not None:
            drawing = merged.layer(number, 20)
            block.shapes(drawing).insert(block.shapes(pin))
    labels = sum(1 for number in METALS.values() if merged.find_layer(number, 5) is not None
                 for _ in block.shapes(merged.find_layer(number, 5)).each())
    if labels == 0:
        errors.append("the block has no port label")
    if errors:
        for error in errors:
            print(f"merge_gds: {error}", file=sys.stderr)
        raise SystemExit(1)
    merged.write(out)
    print(f"merge_gds: {top.name} with {len(placed)} cell masters and {labels} port labels written to {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--def", dest="def_file", required=True)
    parser.add_argument("--tlef", required=True)
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("-o", "--out", required=True)
    arguments = parser.parse_args()
    merge(arguments.def_file, arguments.tlef, arguments.lef, arguments.gds, arguments.out)


if __name__ == "__main__":
    main()
