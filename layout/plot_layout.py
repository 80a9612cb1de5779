"""Layout picture of a drawn cell."""

import os
import subprocess
import sys

import klayout.lay as lay

# implants and markers hide the wiring at this scale
HIDDEN = {(93, 44), (94, 20), (95, 20), (81, 4), (235, 4), (64, 16), (64, 5)}
SIZE = 900


def main():
    gds, png = sys.argv[1], sys.argv[2]
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    # draw every level of the hierarchy
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, SIZE, SIZE)

    # say which revision of the cell's layout script drew the picture
    cell = os.path.splitext(os.path.basename(gds))[0]
    script = f"layout/{cell}.tcl"
    revision = git("log", "-1", "--format=%h", "--", script) or "uncommitted"
    if git("status", "--porcelain", "--", script):
        revision += " with local changes"
    print(f"plot: {png} from {gds}, drawn by {script} at revision {revision}")


def git(*arguments):
    result = subprocess.run(["git", *arguments], capture_output=True, text=True)
    return result.stdout.strip()


if __name__ == "__main__":
    main()
