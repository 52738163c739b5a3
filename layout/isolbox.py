import os
import sys

kit = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # registers the SG13_dev library

# Magic cannot draw the isolbox (nBuLay, its NWell ring and the Recog.diode
# marker with its text), so the kit's KLayout PCell draws it and Magic reads
# the result read-only.
length, width, target = sys.argv[1], sys.argv[2], sys.argv[3]

layout = db.Layout()
layout.dbu = 0.001
pcell = layout.create_cell("isolbox", "SG13_dev", {"l": length, "w": width, "cont_ring": "O"})
top = layout.create_cell("sar_bootstrap_isolbox")
top.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
layout.write(target)
