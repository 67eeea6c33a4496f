# generates doc/integ_ni_layout.png from the GDS that 'signoff extract' writes
import os
import sys
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/integ_ni.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/integ_ni_layout.png"
lyp = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
# fill and text layers of the kit that only clutter a small picture
for it in view.each_layer():
    if it.source_layer in (63, 189, 235, 51, 128):
        it.visible = False
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
view.save_image(png, 1400, int(1400 * box.height() / box.width()) + 8)
