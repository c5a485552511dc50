"""Streams a routed block to GDS from its DEF and the cells' GDS, and draws it.

Usage: stream_block.py DEF GDS PNG TECH_LEF CELL_LEF CELL_GDS...
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def fail(message):
    sys.exit(f"stream_block: {message}")


def stream(def_path, gds_path, tech_lef, cell_lef, cells):
    for path in [def_path, tech_lef, cell_lef, *cells]:
        if not os.path.isfile(path):
            fail(f"no file {path}")
    layer_map = os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2", "sg13g2.map")
    options = db.LoadLayoutOptions()
    options.lefdef_config.map_file = layer_map
    options.lefdef_config.lef_files = [os.path.abspath(tech_lef), os.path.abspath(cell_lef)]
    options.lefdef_config.produce_cell_outlines = False

    layout = db.Layout()
    layout.read(def_path, options)
    design = layout.top_cell().name

    # Cells come from their GDS, not from the LEF's abstracts; vias stay as
    # the DEF reader drew them
    for cell in layout.each_cell():
        if cell.name != design and not cell.name.startswith("VIA_"):
            cell.clear()
    for path in cells:
        layout.read(path)

    # the block alone, with every cell it places
    out = db.Layout()
    out.dbu = layout.dbu
    top = out.create_cell(design)
    top.copy_tree(layout.cell(design))
    empty = sorted(cell.name for cell in out.each_cell() if cell.is_empty())
    if empty:
        fail(f"no GDS for {', '.join(empty)}")
    out.write(gds_path)
    return design


def draw(gds_path, png_path):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(gds_path, True)
    props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if os.path.isfile(props):
        view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png_path, 1600, 1100)


if __name__ == "__main__":
    if len(sys.argv) < 7:
        fail("usage: stream_block.py DEF GDS PNG TECH_LEF CELL_LEF CELL_GDS...")
    def_path, gds_path, png_path, tech_lef, cell_lef, *cells = sys.argv[1:]
    stream(def_path, gds_path, tech_lef, cell_lef, cells)
    draw(gds_path, png_path)
