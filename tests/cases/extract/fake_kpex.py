#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fake_kpex.py   stands in for kpex, writing a given netlist
# ----------------------------------------------------------------------------
# Writes the file named by FAKE_KPEX_NETLIST where kpex 2.5D writes its RC
# netlist, or nothing when the variable is empty, and exits 0.

import os
import shutil
import sys
from pathlib import Path

# arguments
arguments = sys.argv[1:]
value = {key: arguments[index + 1] for index, key in enumerate(arguments)
         if key.startswith("--") and index + 1 < len(arguments)}
run = Path(value["--out-dir"]) / f"{Path(value['--gds']).stem}__{value['--cell']}"
run.mkdir(parents=True, exist_ok=True)

# netlist
source = os.environ.get("FAKE_KPEX_NETLIST", "")
if source:
    shutil.copy(source, run / f"{value['--cell']}_k25d_pex_netlist.spice")
