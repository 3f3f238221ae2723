import json
import os
import sys

import klayout.db

# the kit's pcell library expects the pya module
sys.modules["pya"] = klayout.db
python = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [python, os.path.join(python, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401

wanted, out = sys.argv[1], sys.argv[2]
layout = klayout.db.Layout()
layout.dbu = 0.001
for name, kind, params in json.load(open(wanted)):
    # one pcell at a time: the kit's library is not safe to run in parallel
    variant = layout.create_cell(kind, "SG13_dev", params)
    if variant is None:
        sys.exit(f"the kit has no pcell {kind}")
    cell = layout.create_cell(name)
    cell.copy_tree(variant)
layout.write(out)
