# ============================================================================
# sensor_front_npn.py    kit npn13G2 PCell for QS and QD
# ============================================================================

import os
import sys

KLAYOUT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev library


def main(gds):
    layout = db.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 4})
    if variant is None:
        raise SystemExit("npn13G2 PCell not found in SG13_dev")

    # One static cell, so that Magic reads it as a plain read-only cell
    device = layout.create_cell("sensor_front_npn")
    device.copy_tree(variant)
    layout.cleanup()
    device.write(gds)
    print(f"sensor_front_npn: {device.dbbox()}")


if __name__ == "__main__":
    main(sys.argv[1])
