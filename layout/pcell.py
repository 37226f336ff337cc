# ------------------------------------------------------------------
# pcell.py  one IHP SG13G2 PCell written to GDS
# ------------------------------------------------------------------

import os
import sys

import pya

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path.insert(0, KIT)
sys.path.insert(0, os.path.join(KIT, "pycell4klayout-api", "source", "python"))

import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: pcell.py DEVICE OUT.gds CELLNAME [key=value ...]")
    device, out, name = sys.argv[1:4]
    params = dict(item.split("=", 1) for item in sys.argv[4:])

    library = pya.Library.library_by_name("SG13_dev")
    if library is None or device not in library.layout().pcell_names():
        sys.exit(f"pcell.py: no PCell {device} in SG13_dev")

    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    variant = layout.create_cell(device, "SG13_dev", params)
    if variant is None:
        sys.exit(f"pcell.py: {device} refused {params}")
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        sys.exit(f"pcell.py: {device} {params} drew nothing")
    layout.write(out)


if __name__ == "__main__":
    main()
