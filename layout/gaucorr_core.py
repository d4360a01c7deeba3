# ----------------------------------------------------------------------
# gaucorr_core.py  writes the drawn cells of the core as GDS
# ----------------------------------------------------------------------
import argparse
import importlib
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import devices

# the channel last: it is assembled from the GDS of the blocks before it
LEAVES = {
    "gaucorr_ota":     "ota",
    "gaucorr_cmfb":    "cmfb",
    "gaucorr_cds":     "cds",
    "gaucorr_bias":    "bias",
    "gaucorr_ctia":    "ctia",
    "gaucorr_array":   "array",
    "gaucorr_channel": "channel",
}


def build(cell, folder):
    module = importlib.import_module(LEAVES[cell])
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    kit = devices.Kit(layout, cell, folder / "devices")
    module.draw(devices.Canvas(layout, top), kit)
    path = folder / f"{cell}.gds"
    layout.write(str(path))
    return path, top.bbox()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="*", help="cells to draw; all that have a script by default")
    parser.add_argument("--out", default=str(devices.ROOT / "build" / "layout"))
    options = parser.parse_args()
    folder = pathlib.Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)
    here = pathlib.Path(__file__).resolve().parent
    cells = options.cells or [cell for cell, name in LEAVES.items() if (here / f"{name}.py").exists()]
    for cell in cells:
        path, box = build(cell, folder)
        print(f"{path}  {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")


if __name__ == "__main__":
    main()
