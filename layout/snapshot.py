"""Draws build/layout/gomra_column.gds to doc/column_layout.png with KLayout's viewer.

    klayout -zz -r layout/snapshot.py -rd gds=build/layout/gomra_column.gds -rd png=doc/column_layout.png
"""
import klayout.db as db
import klayout.lay as lay

WIDTH, HEIGHT = 260, 1400

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)  # noqa: F821 (set by -rd)
view.max_hier()
view.add_missing_layers()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)  # noqa: F821
