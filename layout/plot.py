# ----------------------------------------------------------------------
# plot.py  PNG of the drawn core for the datasheet
# ----------------------------------------------------------------------
import sys

try:
    import klayout.lay as lay
except ImportError:
    sys.exit("plot.py: run under KLayout's Python ($PYTHON_EXE), which has klayout.lay")

# Layers shown, from the bottom up, with their fill colours
SHOWN = [
    ((1, 0),   0x40a040, "Activ"),
    ((5, 0),   0xd04040, "GatPoly"),
    ((8, 0),   0x4060e0, "Metal1"),
    ((10, 0),  0xa0a0ff, "Metal2"),
    ((30, 0),  0xe0a040, "Metal3"),
    ((50, 0),  0x40c0c0, "Metal4"),
    ((67, 0),  0xc060c0, "Metal5"),
    ((126, 0), 0x909090, "TopMetal1"),
    ((134, 0), 0x606060, "TopMetal2"),
]


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: $PYTHON_EXE layout/plot.py LAYOUT.gds OUT.png")
    view = lay.LayoutView()
    view.load_layout(argv[1], True)
    view.clear_layers()
    for (layer, datatype), colour, name in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(argv[2], 900, 760)


if __name__ == "__main__":
    main(sys.argv)
