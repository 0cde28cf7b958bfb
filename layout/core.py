"""Draws hs_core (M1/M5 array, R3 with M6/M7, M4) into build/gds/hs_core.gds."""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import box, cut_array, label  # noqa: E402
import pass_array  # noqa: E402
import reference  # noqa: E402
import shunt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# block origins in um; 3 um or more between blocks keeps the wells and thick-oxide markers apart
PASS_ORIGIN = (0.0, 17.0)
REFERENCE_ORIGIN = (130.0, 17.0)
SHUNT_ORIGIN = (60.0, 0.0)

# via3 cut, spacing and enclosure
VIA3 = (0.2, 0.3, 0.2)


def strap(cell, pads, path):
    """A met4 strap along rectangles in path, with via3 fields on every pad it covers."""
    for x1, y1, x2, y2 in path:
        metal = box(cell, "met4", x1, y1, x2, y2)
        for pad in pads:
            overlap = metal & pad
            if not overlap.empty() and overlap.width() >= 1 and overlap.height() >= 1:
                cut_array(cell, "via3", overlap.left, overlap.bottom, overlap.right, overlap.top, *VIA3)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("hs_core")

    array = pass_array.draw(top, *PASS_ORIGIN)
    branch = reference.draw(top, *REFERENCE_ORIGIN)
    device = shunt.draw(top, *SHUNT_ORIGIN)

    # vin from the array's right-hand pad over to R3's top
    array_vin, branch_vin = array["pins"]["vin"][0], branch["pins"]["vin"][0]
    strap(top, [array_vin, branch_vin], [
        (array_vin.left, array_vin.bottom, array_vin.right, branch_vin.top),
        (array_vin.left, branch_vin.bottom, branch_vin.right, branch_vin.top),
    ])

    # one vss for every ring: a rail under the array and the reference block, and a drop to M4's ring
    vss = [block["pins"]["vss"][0] for block in (array, branch, device)]
    rail_bottom = min(pad.bottom for pad in vss[:2])
    rail_top = max(pad.top for pad in vss[:2])
    drop = vss[2]
    strap(top, vss, [
        (vss[0].left, rail_bottom, vss[1].right, rail_top),
        (drop.left, drop.bottom, drop.right, rail_top),
    ])

    # ports on the met3 pads
    ports = {"vin": array_vin, "vss": vss[0]}
    for name in ("gp", "d1", "d5"):
        ports[name] = array["pins"][name][0]
    for name in ("Rtop", "Rfloor", "R", "S"):
        ports[name] = branch["pins"][name][0]
    for name in ("vout", "gs", "pgnd"):
        ports[name] = device["pins"][name][0]
    for name, pad in ports.items():
        centre = pad.center()
        label(top, "met3_label", name, centre.x, centre.y)
        box(top, "met3_pin", pad.left, pad.bottom, pad.right, pad.top)

    folder = os.path.join(ROOT, "build", "gds")
    os.makedirs(folder, exist_ok=True)
    layout.write(os.path.join(folder, "hs_core.gds"))
    outline = top.dbbox()
    print(f"hs_core {outline.width():.1f} x {outline.height():.1f} um, "
          f"vin drop M5 against M1's mean {pass_array.source_mismatch() * 1e3:.3f} mV at 4 mA")


if __name__ == "__main__":
    main()
