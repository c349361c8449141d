"""Picture of the drawn core for the documents."""

import os

import pya

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout("build/gds/vm_core.gds", "sg13g2")
view.load_layer_props(KIT)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Hide the marker layers that cover the devices
for layer in view.each_layer():
    if layer.source_layer in (26, 51, 63) or (layer.source_layer == 1 and layer.source_datatype == 20):
        layer.visible = False

view.zoom_fit()
view.save_image("doc/plots/vm_core_layout.png", 1400, 260)
print("vm_core: wrote doc/plots/vm_core_layout.png")
