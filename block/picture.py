# Renders the routed mesa_clk_block to a small PNG for doc/block.rst (make block-picture).
# KLayout in batch mode: klayout -zz -r block/picture.py -rd gds=GDS -rd lyp=LYP -rd out=PNG
# The picture shows the layers of the platform's layer properties at all levels of hierarchy, without
# text labels, cell frames, the prBoundary (235/4) and the standard-cell marker (81/4), whose outlines
# hide the wiring at this size.
import pya

for name in ("gds", "lyp", "out"):
    if name not in globals():
        raise SystemExit(f"block/picture.py: -rd {name}=... is not given")

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821 (given by -rd)
view.load_layer_props(lyp)  # noqa: F821
view.max_hier()
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in {(235, 4), (81, 4)}:
        layer.visible = False
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("cell-box-visible", "false")
view.save_image(out, 900, 740)  # noqa: F821
print(f"block/picture.py: wrote {out}")  # noqa: F821
