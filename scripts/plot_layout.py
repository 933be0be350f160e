# Layout picture of the drawn core
# Makes doc/core_layout.png from the GDS that `signoff extract signoff/core.toml` writes:
#   $PYTHON_EXE scripts/plot_layout.py doc/core_layout.png build/extracted/residue_array.gds build/extracted/comp_pre.gds
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ("64/20", "#2b6cb0", "nwell"),
    ("65/20", "#38a169", "diffusion"),
    ("66/20", "#e53e3e", "poly"),
    ("67/20", "#805ad5", "li"),
    ("68/20", "#3182ce", "metal1"),
    ("69/20", "#d69e2e", "metal2"),
    ("70/20", "#dd6b20", "metal3"),
    ("89/44", "#718096", "capm"),
    ("71/20", "#319795", "metal4"),
    ("72/20", "#b83280", "metal5"),
]


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plot_layout.py OUT.png CELL.gds [CELL.gds ...]")
    output, sources = sys.argv[1], sys.argv[2:]
    # Place every cell side by side in one layout
    combined = db.Layout()
    combined.dbu = 0.001
    top = combined.create_cell("core")
    offset = 0.0
    for source in sources:
        if not os.path.isfile(source):
            sys.exit(f"missing layout {source}")
        print(f"loading {source}")
        layout = db.Layout()
        layout.read(source)
        cell = combined.create_cell(layout.top_cell().name)
        cell.copy_tree(layout.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(offset - box.left, -box.bottom)))
        offset += box.width() + 20.0

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(combined, False)
    view.active_cellview().cell = top

    # Draw the main layers only
    for spec, color, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = spec
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = 0
        props.transparent = True
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.update_content()
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(output, 1200, 560, 0, 0, 0, db.DBox(), False)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
