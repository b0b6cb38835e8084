"""Renders build/layout/kaods_core.gds to doc/kaods_core_layout.png with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
LAYER_PROPERTIES = os.path.join(TECH, "libs.tech/klayout/tech/sg13g2.lyp")
GDS = "build/layout/kaods_core.gds"
PNG = "doc/kaods_core_layout.png"
WIDTH, HEIGHT = 1800, 340
LIMIT = 300_000

# fill and text layers that only clutter a small picture
HIDDEN = {(63, 0), (51, 0), (52, 0), (26, 0), (40, 0), (24, 0), (128, 0)}


def main():
    source = sys.argv[1] if len(sys.argv) > 1 else GDS
    target = sys.argv[2] if len(sys.argv) > 2 else PNG
    if not os.path.isfile(source):
        raise SystemExit(f"no layout at {source}; run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(source, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        key = (properties.source_layer, properties.source_datatype)
        if key in HIDDEN or properties.source_datatype not in (0, 25):
            properties.visible = False
            view.set_layer_properties(layer, properties)
        layer.next()

    view.zoom_fit()
    view.save_image(target, WIDTH, HEIGHT)

    size = os.path.getsize(target)
    if size > LIMIT:
        raise SystemExit(f"{target} is {size} bytes, over {LIMIT}")
    print(f"wrote {target} ({size} bytes)")


if __name__ == "__main__":
    main()
