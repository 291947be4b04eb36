"""Layout picture of a drawn cell, from its GDS in build/gds."""
import sys

import klayout.lay as lay

cell = sys.argv[1] if len(sys.argv) > 1 else "taps"
gds = f"build/gds/{cell}.gds"
png = f"doc/plots/{cell}_layout.png"

# Show every layer of the flattened top cell on a white background
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()

# Save the picture
print(f"writing {png} from {gds}")
view.save_image(png, 500, 1350)
